Crossings of the ranges
=======================

The five sign-off corners pair slow silicon with the low supply and fast with the high
one, and the passives with the transistors. ``make crossings`` runs each block's shortest
bench at the six crossings that they leave out (benches/crossings.toml): ss at −40 °C and
1.26 V, ff at 85 °C and 1.14 V, tt with wcs and with bcs passives, ss_1v14_85 with bcs and
ff_1v26_85 with wcs.

First run
---------

The first run started at 16:03 on 2026-12-23 from a working tree that still simulated the
OTA from its extracted layout and still had the old comparator parameters in the phases
deck. It was stopped at 17:48, before stage had finished, so this record is partial and
the next run must repeat it on the current design.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it gave
   * - comparator
     - MDAC +Vref/4 threshold (extracted comparator) −22.7 to −39.7 mV from its target,
       inside the ±75 mV redundancy; flash thresholds within 1.7 mV. Not run at
       ff_1v26_85_wcs and ss_1v14_85_bcs.
   * - startup
     - bias_startup 0.59 to 0.90 µs at all six crossings (row 1 µs).
   * - logic_cells
     - ready at 8 periods and preset at 2 at four crossings. At ss_1v26_m40 and
       tt_1v20_27_bcs the transient stopped on a clock edge ("timestep too small"), the
       same failure that CI showed at tt_1v20_27 and ff_1v26_m40. The deck now sets
       tighter charge and current tolerances, which carried it at tt_1v20_27; the
       crossings have not been run again.
   * - phases
     - Failed at every crossing (the comparator loads carried the old parameters). Mended
       since, not run again.
   * - loop, headroom
     - No valid figure: with the OTA extracted, the CM loop (−999) and the headroom margin
       cannot be read, so these runs say nothing of the crossings.
   * - stage
     - settle error 0.167 LSB and residue error 0.22 LSB at ff_1v26_85_wcs, 0.033 and
       0.35 LSB at ss_1v14_85_bcs (extracted OTA); the other four did not finish.

Apart from the logic_cells stops, no bench that ran showed a block failing at a crossing,
but loop, headroom, phases and stage are not covered yet, so the crossings stay open.
