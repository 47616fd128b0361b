OTA design failures
===================

Each entry gives what went wrong while the folded-cascode OTA and its benches were
designed, why, and what we changed. Figures come from the ``loop`` and ``headroom``
benches with a bench-level bias built of kit devices fed by ideal 5 µA sources.

Headroom at the top of the swing
--------------------------------

The first pMOS source unit (4u/1u at 5 µA) had a saturation voltage of 0.205 V at
ss_1v14_85, so the source and its cascode needed 0.46 V at the top of the swing where
0.39 V is left. The pMOS sources now run in deep weak inversion (64u/1u per 5 µA, 0.13 V
at ss_1v14_85).

Gain short of 66 dB
-------------------

With 0.25 µm nMOS cascodes (intrinsic gain 11 to 13) the OTA reached only 53 to 59 dB. The
output branches now carry a quarter of the input current, the nMOS side uses L = 2 µm,
the input pair is cascoded (7 dB) and the pMOS sources use L = 1 µm (1.9 dB).

Output common-mode error
------------------------

A tail biased from a copy of vbn gave 15 to 22 mV of output CM error, because the tail's
drain moves from 0.27 to 0.45 V over the corners. Half the tail now sits on vcmref, which
the bias takes from a replica tail under a replica input device. A 2 µm finger in the OTA
against a 4 µm finger in the bias unit cost another 8 mV, so every OTA device now uses
the finger width of its bias unit.

Switch charge and the flash's kick
----------------------------------

Charge from the CMFB switches put the idle-phase CM 17 mV off, and the flash's latch
edge put MDAC6's idle CM 52 mV high. Minimum switches with half-size dummies, larger CMFB
capacitors (100 fF main, 50 fF refresh) and half the tail on the CMFB gate fixed both.

CM loop crossover
-----------------

With the whole tail on the CMFB gate the CM loop crossed over at 87 MHz in the idle
phase with 58° of margin. Half the tail on the CMFB gate halves the crossover.

Phase margin at ss_1v14_m40
---------------------------

The SHA hold and MDAC6 had 51° and 56° at ss_1v14_m40, partly because the transmission
gates are 17 to 38 kΩ at mid-rail there. A 300 fF output capacitor per side (cap_cmim)
gives 67°.

Loop bench pitfalls
-------------------

* A loop gain taken as the input pair's gm return ratio read 60° at ss_1v14_m40 while a
  step overshot by 68 to 80 %. A summing-node charge step has a feed-forward path, and a
  28 mV step cut off the 2.5 µA output branch. The loop is now broken at the OTA's output
  pins (Middlebrook double injection) with a 2 mV step, which reads 51° where the step
  rang and agrees with the overshoot.
* ngspice takes a source's ``dc`` value for the transient's first operating point too, so
  the DC holds are set with ``alter`` after the settling transient.
* Holds of 1 TΩ made the first operating point go NaN at ss_1v14_m40. 10 GΩ works.
* The comparator latches went metastable in the operating point after the transient
  (14 µA through the holds), so their latch nodes are held too.
* 10 MΩ CM-sense resistors in the headroom bench loaded the outputs at AC and cost 3 to
  5 dB. Each now has an inductor in series.
* A mismatched bias once gave a false pass (157° and 183°). The bench now prints −999
  when the loop gain at 100 Hz is under 10 or there is no crossover above 100 kHz.
