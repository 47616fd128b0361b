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

Preset load on vcmref
---------------------

In preset the outputs are held at vcm and the CMFB gate at vcmref through 0.3 µm
switches. The OTA's CM gain across those switches multiplied the main CMFB capacitors, so
the seven OTAs loaded vcmref like 23 pF and it settled 1.6 µs after release at
ss_1v14_85. The preset switches are now 2.4 µm on the output side and 1.2 µm on the CMFB
side. Their charge at release stays on the outputs and the refresh plates, which the
refresh clears, apart from an estimated 1 mV on the CMFB gate.

CM loop at ff_1v26_85
---------------------

The loop bench printed −999 for the SHA hold's CM loop at ff_1v26_85. It was the first of
the three cases: the loop gain at 100 Hz (real part 9.3) was under 10, while the CM loop
crossed at about 6 MHz with some 80°. Two effects pulled the 100 Hz point down. The 1e8 H
holds resonated near 30 Hz with the 0.25 pF summing nodes, and the CMFB gate leaks through
its open switches at 85 °C, which cuts |T| below about 1 kHz (8.3 at 100 Hz against 12.5 at
1 kHz in an MDAC's sampling phase). In the converter the refresh restores that gate every
cycle, so the leak is an artefact of the frozen switches. The holds are now 1e10 H, and the
low-gain check reads T at 10 kHz. The bench names the case of every −999 in its summary.

In unity feedback the input CM follows the output CM, so the tail's own conductance works
against the CMFB and the CM loop gain is only about 12. A tail at L = 2 µm gave less (11.3
against 12.5), because its gate loads the CMFB divider more than its conductance drops, and
it was reverted.

Sampling phase in unity feedback
--------------------------------

With the top plates switched onto the OTA outputs, the 1u/2u top-plate switch and the
top-plate capacitors put a pole inside the OTA's unity-feedback loop. At ss_1v14_m40, where
the switch is slowest at mid-rail, the sampling loops have 40 to 43° and a 2 mV step
overshoots by 28 to 30 % (loop bench). Twice the output capacitance (600 fF) did not help
(42 to 43°). Wider switches do: 4u/8u gives 62.6° in the MDAC and 56.8° in the SHA, whose
single 200 fF capacitor lets the loop cross at 50 MHz. The switch belongs to the SHA and
MDAC, so this is still open. The loop bench takes the switch size as a parameter, and with
8u/16u its least margin and largest overshoot are:

=============  ==========  =========
Corner         margin      overshoot
=============  ==========  =========
tt_1v20_27     67.5°       2.9 %
ss_1v14_85     69.6°       1.6 %
ss_1v14_m40    62.1°       11.0 %
ff_1v26_m40    65.0°       4.6 %
ff_1v26_85     66.6°       2.7 %
=============  ==========  =========

In each case the SHA's sampling loop is the worst. 8u/16u with 450 fF outputs gives 65.5°
and 9.2 % at ss_1v14_m40.

The step check bounds the overshoot at 8.7 %, which is what a two-pole loop with the
60° minimum margin shows (ζ = 0.61). More overshoot means that the margin reading
overstates the damping, as it does in the sampling loops, where a third pole (the switch)
adds ringing at the same margin.

Overshoot with the T switches
-----------------------------

The MDAC's top-plate switch is now a T switch (two 16u/32u halves and a 1u/2u pull of the
middle node to vcm), while the loop bench still draws one 8u/16u switch in the MDAC. On a
branch, the loop bench was given the T switch as drawn. At ss_1v14_m40 the SHA's tracking
loop then overshot by 10.4 % at 62.6° and MDAC1's sampling loop by 8.8 % at 67.9°. The
switch resistance R and the top-plate node add a pole at 1 / (R Cser), where Cser is the
output load in series with the top-plate capacitance. These were tried at ss_1v14_m40 on
the sampling loops (reduced bench, runs of 2026-12-23 on that branch):

======================================  ===============  ===============
Change                                  SHA tracking     MDAC1 sampling
======================================  ===============  ===============
none (SHA with one 8u/16u switch)       62.6°, 10.4 %    68.4°, 8.5 %
SHA with one 16u/32u switch             67.1°, 6.9 %     68.4°, 8.4 %
SHA T switch, 16u/32u halves            62.9°, 9.0 %     68.4°, 8.4 %
SHA T switch, 32u/64u halves            72.0°, 2.5 %     68.5°, 8.4 %
======================================  ===============  ===============

With the SHA's 32u/64u T switch in place, the OTA's output load was changed next (150 and
600 fF from the reduced bench, 300 fF from the whole bench):

=================  ===============  ===============  ===============
Output capacitor   MDAC1 sampling   MDAC6 amplify    SHA hold
=================  ===============  ===============  ===============
150 fF             65.7°, 9.7 %     63.7°, 5.3 %     75.8°, 5.1 %
300 fF             67.9°, 8.8 %     67.4°, 2.6 %     77.0°, 3.1 %
600 fF             70.0°, 5.6 %     72.6°, 0.0 %     78.7°, 0.0 %
=================  ===============  ===============  ===============

The SHA T switch with 32u/64u halves and 600 fF OTA outputs (20.1 µm plates) was run with
the whole loop bench at every corner on 2026-12-24, on the current OTA (no power-down
clamps). Its drawn OTA passed DRC, LVS and extraction (area 10230 µm², from 9275). At
ff_1v26_m40 the loop deck's final operating point first failed, with gmin and source
stepping, until the summing nodes and Cs bottom plates held for the first operating point
also took their end values (they had stayed at 0.6 V through 10 GΩ). The bench then gave
(``signoff sim`` of the loop bench at five corners, 2026-12-24, 04:10 to 04:27):

=============  ==========  =========  ==========  ===========
Corner         margin      CM margin  overshoot   output CM
=============  ==========  =========  ==========  ===========
tt_1v20_27     75.7°       85.6°      0.0 %       9.8 mV
ss_1v14_85     75.6°       86.1°      0.0 %       12.9 mV
ss_1v14_m40    66.5°       84.8°      7.6 %       16.2 mV
ff_1v26_m40    74.3°       85.3°      0.3 %       12.0 mV
ff_1v26_85     75.8°       85.0°      0.0 %       14.0 mV
=============  ==========  =========  ==========  ===========

The extracted stage (``signoff/mdac.toml``) then missed settling_extracted badly: 0.159 LSB
at tt_1v20_27, 0.668 at ss_1v14_85 and 0.765 at ff_1v26_85 against 0.25 (``signoff sim``
of the mdac configuration's stage bench, 2026-12-24, 04:10 to 04:36), where the current
design gives 0.078, 0.194 and 0.229 (CI run of 2026-12-23, 22:52). The cold corners were
stopped unfinished. The cause was not looked for. So the change was not taken into the
design, and loop_step_overshoot stays open. The loop bench also keeps its single 8u/16u
MDAC switch, because its T-switch version has been run only with the rejected SHA and
load.

Floating nodes in power-down
----------------------------

In power-down every bias line is at a rail, and the tail, the input pair's drains, the
folding nodes and the nMOS source nodes (sp, sn) were held by off devices only. The
converter's power-down operating point then rested on leakage, and it failed at
ss_1v14_m40 with the extracted OTA. A 0.15/10 µm nMOS on preset now pulls each of tail, sp
and sn to vssa. preset is also high for the first two periods after release, so the clamps
are kept near 350 kΩ (a hand estimate, not simulated). That takes under 1 µA from the 20
µA tail and about 0.6 µA from the 2.5 µA nMOS source while the preset lasts, which the
CMFB absorbs. In operation they are off and add only junction capacitance.

The clamps were taken out again. The startup bench holds preset high throughout, with
seven OTAs as vcmref's load, and with the clamps on every tail vcmref settled in 1.07 µs
at ss_1v14_m40 against the 1 µs row (CI run of 2026-12-23, 22:52), 0.79 µs without them.
The OTA stays schematic in the converter, where the power-down operating point converges
without them. A clamp on a pure power-down signal (the MDAC's pdl) would not act during the
preset, but it needs a pd port on the OTA and the cells that place it.
