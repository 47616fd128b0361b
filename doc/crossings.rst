Crossings of the ranges
=======================

The five sign-off corners pair slow silicon with the low supply and fast with the high
one, and the passives with the transistors. ``make crossings`` runs each block's shortest
bench at the six crossings that they leave out (benches/crossings.toml): ss at −40 °C and
1.26 V, ff at 85 °C and 1.14 V, tt with wcs and with bcs passives, ss_1v14_85 with bcs and
ff_1v26_85 with wcs.

Second run, 2026-12-24
----------------------

Run on commit c55cc2a (clean tree) after ``make logic && make layout``, so the
comparator is simulated from its extracted layout (C only) and everything else from its
schematic, the OTA included. Started at 03:06:17 UTC, last run ended at 04:14:08 UTC, on a
shared machine (load 6 to 9 on 8 cores from other work) with at most three ngspice processes
from this run at once. ``--samples 0``, as in the ``crossings`` target.

How it was run. The target's own command with ``-j 3`` was started as one invocation per
bench, loop first::

    signoff sim benches/crossings.toml loop --corner ss_1v26_m40,ff_1v14_85,tt_1v20_27_wcs,tt_1v20_27_bcs,ss_1v14_85_bcs,ff_1v26_85_wcs --samples 0 -j 3 --out build/crossings/loop

Loop held the run for 16 minutes on one process (tt_1v20_27_bcs, below), so the remaining
benches were run as one invocation per bench and crossing, three at a time (two while loop
still ran), in this order: stage, headroom, phases, comparator, startup, logic_cells::

    signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0 -j 1 --out build/crossings/BENCH/CROSSING

Each run's figures, tables and run.log are under build/crossings (not committed).

Wall time per bench (each crossing's run, on the loaded machine):

.. list-table::
   :header-rows: 1

   * - Bench
     - Per crossing
     - Span of the bench
   * - loop
     - 195 to 270 s; 976 s at tt_1v20_27_bcs
     - 03:06:17 to 03:25:50 (19.6 min, -j 3)
   * - stage
     - 371 to 547 s
     - 03:17:18 to 03:40:04
   * - headroom
     - 8 to 38 s
     - 03:33:20 to 03:34:20
   * - phases
     - 99 to 109 s
     - 03:34:17 to 03:39:32
   * - comparator
     - 254 to 278 s
     - 03:39:27 to 03:48:47
   * - startup
     - 17 to 37 s
     - 03:48:25 to 03:49:22
   * - logic_cells
     - 659 to 808 s
     - 03:49:13 to 04:14:08

Figures
-------

**Bold** marks a row missed; "void" a run that ngspice failed, which signoff
counts as no value.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_1v26_m40
     - ff_1v14_85
     - tt_1v20_27_wcs
     - tt_1v20_27_bcs
     - ss_1v14_85_bcs
     - ff_1v26_85_wcs
   * - loop_phase_margin (≥ 60 deg)
     - 69.2
     - 67.9
     - 69.6
     - 67.0
     - 67.6
     - 69.9
   * - cm_loop_phase_margin (≥ 45 deg)
     - 86.3
     - 86.2
     - 86.6
     - 86.2
     - 86.1
     - 86.0
   * - loop_output_cm (≤ 10 mV)
     - 7.92
     - **14.27**
     - **10.41**
     - **13.31**
     - **12.89**
     - **12.31**
   * - loop_hold_current (≤ 25 nA)
     - 0.23
     - 0.18
     - 0.26
     - 0.22
     - 0.35
     - 1.34
   * - loop_step_overshoot (≤ 8.7 %)
     - 3.60
     - 1.92
     - 1.66
     - 3.17
     - 2.88
     - 0.94
   * - ota_gain (≥ 66 dB)
     - void
     - 68.58
     - 70.68
     - void
     - 67.30
     - 70.37
   * - ota_headroom (≥ 50 mV)
     - void
     - 51.45
     - 67.07
     - void
     - **28.34**
     - 54.89
   * - phase_gap (≥ 3 ns)
     - 5.54
     - 3.61
     - 5.42
     - 3.64
     - 3.78
     - 5.48
   * - phase_gap_max (≤ 10 ns)
     - 5.99
     - 4.02
     - 5.85
     - 4.08
     - 4.38
     - 5.82
   * - phase_lead (≥ 2 ns)
     - 4.12
     - 2.78
     - 4.04
     - 2.81
     - 2.98
     - 3.92
   * - phase_lead_max (≤ 10 ns)
     - 4.28
     - 2.94
     - 4.22
     - 2.99
     - 3.22
     - 4.05
   * - phases_stopped (≤ 0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - settling (≤ 0.25 LSB)
     - 0.015
     - 0.002
     - 0.011
     - 0.006
     - 0.0004
     - **0.258**
   * - stage_residue (≤ 1 LSB)
     - 0.051
     - 0.492
     - 0.186
     - 0.205
     - 0.455
     - 0.073
   * - bias_startup (≤ 1 µs)
     - 0.591
     - 0.754
     - 0.644
     - 0.521
     - 0.673
     - 0.867
   * - bias_vcmref_startup (≤ 1 µs)
     - 0.591
     - 0.754
     - 0.644
     - 0.521
     - 0.673
     - 0.867
   * - bias_powerdown_current (≤ 200 nA)
     - 1.2
     - 79.4
     - 3.6
     - 3.6
     - 5.8
     - 83.9
   * - bias_current (≤ 25 µA)
     - 21.77
     - 16.18
     - 17.16
     - 21.98
     - 23.15
     - 12.35
   * - logic_ready_periods (= 8 periods)
     - 8
     - 8
     - 8
     - 8
     - 8
     - 8
   * - logic_preset_periods (= 2 periods)
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - logic_code (error ≤ 0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator.error_mv, no row here (stretch row ±37.5 mV, 3 sigma)
     - −3.24
     - −0.74
     - −1.74
     - −1.74
     - −3.74
     - −1.74
   * - comparator.flash_error_max_mv, no row here (row 10 mV, 3 sigma)
     - 0.26
     - 1.74
     - 1.24
     - 1.24
     - 9.24
     - 1.24

The comparator's two rows (flash_threshold and the stretch row comparator_threshold) take
30 samples of mismatch, and ``--samples 0`` leaves them out, so its figures are the nominal
ones, printed by the bench and judged by no row in this run.

Misses, failures and stops
--------------------------

- loop_output_cm is missed at five of the six crossings (7.9 to 14.3 mV against 10 mV),
  as it was then at the five sign-off corners. The worst stage is MDAC6 amplifying into
  the flash (``xm6s``, +10.4 to +14.3 mV) at four of them, but at ss_1v14_85_bcs it is
  MDAC6 in its other configuration (``xm6``, −12.9 mV). The flash comparator of 39386d1
  no longer kicks MDAC6's outputs, and the loop bench on it read 2.1 to 4.2 mV at the five
  sign-off corners (``doc/notes/flash_thresholds.rst``). The crossings were not rerun.
- ota_headroom is missed at ss_1v14_85_bcs: 28.3 mV against 50 mV, least on ``xmncp`` with
  the output at −0.15 V from vcm (gain 67.3 dB there, 1.3 dB above its row).
- settling is missed at ff_1v26_85_wcs: 0.2575 LSB against 0.25 LSB (the residue itself is
  0.073 LSB from ideal there). This is the schematic stage. With the drawn MDAC stage
  extracted, settling at this crossing fails by far more: the first-stage residue is
  still slewing when MDAC2 samples it. No run of ours has given that figure yet.
- headroom gave no value at two crossings. At ss_1v26_m40 the operating point of the output
  sweep at x = −0.05 V (the third of seven) failed (dynamic and true gmin stepping and source stepping failed, then "Transient
  op failed, timestep too small" and "The operating point could not be simulated
  successfully"), the deck's ``let`` on it failed ("RHS "abs( - ) / 2" invalid") and it
  printed −999 for gain and margin. At tt_1v20_27_bcs the first of the two operating
  points that set the vcmref level shift failed the same way ("RHS "0.6 - v(vcmref)"
  invalid", "no such vector shift"), so the shift rests on the second alone; the sweep then
  printed 70.2 dB and 73.8 mV, but the run holds an ngspice error, so signoff counts no
  value and neither does this record.
- loop at tt_1v20_27_bcs: the operating point before the step transient failed ("singular
  matrix: check nodes xm6.ap and v.xm6.vbrn#branch", gmin and source stepping failed) and
  the transient operating point carried it. The run gave every figure without an error,
  but took 976 s against 195 to 270 s at the other crossings.
- comparator: nominal flash threshold error 9.24 mV at ss_1v14_85_bcs (the half-scale
  positive threshold), against 0.26 to 1.74 mV at the other crossings; the flash_threshold
  row allows 10 mV for mean and 3 sigma of mismatch together and was not run here.
- logic_cells ran through at every crossing this time (no "timestep too small"): ready at
  8 periods, preset at 2 and code 179 everywhere.

So at the crossings: loop_output_cm is missed at five of six, ota_headroom at
ss_1v14_85_bcs and settling at ff_1v26_85_wcs (schematic 0.258 LSB, and far worse with the
MDAC extracted), headroom has no figure at two, and the crossings stay open. Every other row that was judged is met at all six.

Not run or not finished
-----------------------

Every bench finished at all six crossings; nothing was stopped. Not covered: the
comparator's mismatch rows (``--samples 0``), and the headroom figures at ss_1v26_m40 and
tt_1v20_27_bcs, whose runs failed.

First run, 2026-12-23
---------------------

The first run started at 16:03 on 2026-12-23 from a working tree that still simulated the
OTA from its extracted layout and still had the old comparator parameters in the phases
deck. It was stopped at 17:48, before stage had finished. It gave bias_startup 0.59 to
0.90 µs at all six crossings; logic_cells stopped on a clock edge ("timestep too small") at
ss_1v26_m40 and tt_1v20_27_bcs; phases failed at every crossing (old comparator loads);
loop and headroom gave no valid figure with the OTA extracted; stage finished at
ff_1v26_85_wcs and ss_1v14_85_bcs only. The second run above replaces it.
