OTA offset cancellation in the SHA and MDACs
============================================

What we saw
-----------

In the first cut the top plates of the SHA's hold capacitors and of every MDAC's Cs and
Cf were sampled to vcmi, and each output was shorted to the other while sampling. The
OTA's input offset then went straight into the held sample and into the residue, and the
offsets of the SHA and MDAC1 reached every code. The ``offset`` bench (30 samples,
tt_1v20_27) gave about 1.3 LSB at 1 sigma, against the project row offset (±1 LSB at
3 sigma).

Fix
---

Each OTA now sits in unity feedback during its own sampling phase, so the capacitors store
its offset and the next phase subtracts it. The top-plate switches that went to vcmi now
join each OTA input to the opposite output (``tn`` to ``voutp`` and ``tp`` to ``voutn``).
The capacitor that samples vinp sits on the OTA's inn input, whose gain to outp is
negative, so the loop is a negative one. The switches are still opened first, by the
early phase (p1e in the SHA, pse in the MDAC), so that the charge they release does not
depend on the input.

The output reset switch across the outputs was removed, since it would short the stored
offset. It is no longer needed either, because the unity loop itself brings both outputs
to the common mode at every sample.

The OTA input common mode now equals the output common mode, vcm = 0.6 V, so the SHA and
the MDACs no longer use vcmi and it was dropped from their port lists:

=====  ==============================================================================
Cell   Ports
=====  ==============================================================================
sha    vinp vinn voutp voutn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb preset presetb vbn
       vbnc vbp vbpc vcmref vdda vssa
mdac   vinp vinn voutp voutn vrefp vrefn vcm ps psb pse pseb pa pab preset presetb vbn
       vbnc vbp vbpc vcmref dl dh vdda vssa
=====  ==============================================================================

Results
-------

The ``offset`` bench with 30 samples at tt_1v20_27 now gives 0.0165 LSB at 1 sigma, and
mean ± 3 sigma lies within −0.056 and +0.043 LSB (row ±1 LSB). Without mismatch it reads
−4e−7 LSB.

The ``stage`` bench, whose reference now holds both the SHA's hold and MDAC1's amplify
phase for 1 µs, gives at the five corners:

===============  =====================  ===========================
Corner           Settling error (LSB)   Residue from ideal (LSB)
===============  =====================  ===========================
tt_1v20_27       0.0004                 0.237
ss_1v14_85       0.0060                 0.185
ss_1v14_m40      0.0172                 0.208
ff_1v26_m40      0.0013                 0.270
ff_1v26_85       0.0005                 0.286
===============  =====================  ===========================

At ss_1v14_m40 the OTA inputs sit between 0.607 and 0.617 V in the SHA and between 0.624
and 0.639 V in MDAC1, read at the end of each phase. The tail node is at 0.233 to 0.260 V,
which leaves the tail device 102 to 129 mV above its saturation voltage of 0.13 V, and the
input devices keep about 0.2 V of margin. Right after the SHA enters its tracking phase the
tail margin dips to 44 mV for a few ns while the outputs swing to the common mode.

Notes
-----

* What remains of the offset comes from the charge that the top-plate switches inject
  when they open and from the OTA's finite gain (the stored offset is cancelled to
  within the offset divided by the loop gain). Both are small against the row.
* The input common mode moved from vcmi (0.65 V) down to vcm, so the tail lost about
  50 mV of drain voltage. The margins above show that this is still enough at the
  coldest and slowest corner.
* The unity loop of the sampling phase has a feedback factor of one against 0.85 in the
  SHA's hold and 0.45 in the MDAC's amplify phase, so its phase margin must be checked
  in the ``loop`` bench.
