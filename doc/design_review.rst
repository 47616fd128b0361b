Design review
=============

The plan was reviewed before any design work. Each finding is kept here with its
severity, what was changed, and the test or run that covers it. Run names are signoff
benches (``signoff sim signoff/polstep.toml BENCH --corner CORNER``) or make targets;
"CI" means the bench runs at every corner in ``signoff run``.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - The comparator ratio was written upside down (W_in/W_ref = 1/4), which puts the
       threshold at 4 Vref, so every MDAC decides d = 1.
     - Threshold = (W_ref/W_in) Vref, set by finger counts 4:1 and 2:1, reference
       fingers trimmed in width for the triode curvature.
     - ``comparator`` in CI (every variant's error at every corner); ``staircase`` at
       tt_1v20_27 (row codes_typical).
   * - 2
     - high
     - The pd synchroniser ran on the clock that pd stops, so outputs stayed unknown with
       pd = 1 from t = 0, and ``ready`` stayed high through a second PD.
     - Asynchronous set and clear from pd, ``ready`` gated by pd, logic clock through
       sg13g2_lgcp_1.
     - ``make logic-test``: reset_tb (pd = 1 from t = 0, clock running, stopped low and
       stopped high, fails on any unknown output bit) and dec_tb (two PD cycles, ``ready``
       checked on the exact edge); bench ``logic`` in CI (row logic_reset).
   * - 3
     - high
     - ``ready`` could come 5.0 µs after pd plus clock-to-output for a pd edge just after
       a rising clk edge.
     - Analog wake within 1.75 µs, ``ready`` 8 periods after the first rising edge after
       pd falls.
     - ``staircase`` in CI releases pd 2 ns before a rising edge and counts the wake time
       from the rising edge before the release (4.50 µs at tt_1v20_27 and ff_1v26_85).
       ``logic_cells`` releases pd 1 ns before the edge that must count as e1 on the
       standard cells (8 periods at every corner). The ``make wake`` runs at ±1 ns
       (``--at pd_lead=1n`` and ``pd_lead=-1n``) have not been run yet.
   * - 4
     - high
     - The CMFB capacitors lose their charge in PD, and the output CM starts about 0.25 V
       low.
     - CMFB preset: both refresh switch sets closed in PD and for two cycles after it.
     - ``staircase`` starts from the PD operating point and prints ``cm_error_mv``, the
       worst OTA output CM error at the first sample that ``ready`` vouches for (project
       row wake_common_mode, 10 mV, CI).
   * - 5
     - high
     - Output headroom was checked at ss_1v14_m40 only, while vdsat grows by half at 85 °C.
     - Headroom at all five corners from the operating point, output branches sized at
       85 °C.
     - ``headroom`` in CI (project rows ota_gain, 66 dB, and ota_headroom, 50 mV); ``make
       stage CORNER=ss_1v14_85``.
   * - 6
     - high
     - With an SC CMFB the AC deck solves an operating point with the outputs at a rail.
     - Every DC-floating node held through a large inductor to its value from a settled
       transient, holding currents printed.
     - ``loop`` in CI: ``hold_current_max_ua``, ``out_cm_error_mv`` (project row
       loop_output_cm) and ``step_overshoot_pct`` against the phase margin.
   * - 7
     - medium
     - Stability was benched at the SHA's load only.
     - The loop rows take the minimum over SHA hold, MDAC1 amplify, MDAC6 with the flash
       load and each idle phase for the CM loop.
     - ``loop`` in CI, bcs corners included.
   * - 8
     - medium
     - Settling had no sound reference.
     - The final value comes from the same step with the amplify phase held 1 µs.
     - tests/test_measure.py and tests/test_post.py (synthetic exponential with known τ
       and offset); ``stage`` in CI and ``make stage CORNER=ss_1v14_85``.
   * - 9
     - medium
     - The DNL budget was mis-weighted.
     - Flash thresholds within 10 mV, DNL from a noise-free ramp.
     - ``comparator`` prints the flash thresholds (project row flash_threshold, 30
       samples). The model tests are not written yet because the model is not built
       (listed in signoff/pending).
   * - 10
     - medium
     - The CPU time of the whole-ADC runs was not known.
     - Wake measured in the staircase deck; run times recorded.
     - README, "Run times".
   * - 11
     - not a fault
     - One reviewer took the Cs/Cf ratio of one half-circuit.
     - None.
     - Model DNL with mismatch, once the model exists (listed in signoff/pending).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - What we did
     - Covered by
   * - 1
     - Standard-cell leakage alone could pass the 2 µA power-down limit at ff_1v26_85,
       from about 50 flip-flops at a 0.16 V threshold.
     - The case held (1.46 µA for the logic alone). The sums and the code register, 43 of
       the 50 flip-flops, now sit on a switched rail (vdds) behind an 8 µm pMOS header
       that pd opens, with the code pins clamped low and preset forced high on the
       always-on rail. The synchroniser, preset and ready counter stay on vddd, so the
       wake count is unchanged.
     - ``powerdown`` in CI (row powerdown_current); ``logic_cells`` prints the logic's
       own power-down current.
   * - 2
     - The OTA offsets of the SHA and MDAC1 are not cancelled, because the top plates are
       sampled to vcmi, and shift every code.
     - The case held (about 1.3 LSB at 1 sigma). Each OTA now samples in unity feedback,
       with its top plates switched onto its own outputs, so the capacitors store its
       offset and the next phase cancels it. vcmi is retired and the OTA inputs sit at
       vcm.
     - ``offset`` in CI, 30 mismatch samples (row offset, ±1 LSB at 3 sigma).
   * - 3
     - One pd phase in the wake bench can hide the shortest settling time.
     - ``staircase`` releases pd 2 ns before a rising clk edge, so the first sample that
       ``ready`` vouches for comes 1.75 µs after release, the least time. The wake time
       is counted from the rising edge before the release, which is the latest release
       that leads to the same ``ready``.
     - ``staircase`` in CI (row wake); ``make wake`` with ``pd_lead`` at +1 ns and −1 ns.

Findings of the first circuit's review
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - The whole-ADC power-down operating point was NaN at both −40 °C corners, with top
       plates, summing nodes, bottom plates and comparator nodes held only by off switches
       and every comparator left in evaluate with equal inputs.
     - In power-down the clock generator holds both early phases high, so the top plates
       sit on the preset OTA outputs and every comparator is in reset. Pull-downs driven
       from the phases hold the SHA and MDAC bottom plates, preset is forced high by pd,
       and the switched logic rail is pulled low. The cause and the op results are in
       doc/notes/whole_adc_operating_point.rst. The drawn MDAC's dummy capacitors are tied to
       vssa (doc/notes/layout.rst). The OTA's tail and nMOS source nodes still sit
       between off devices in power-down; a clamp on preset slowed vcmref and was taken
       out (doc/notes/ota.rst).
     - A plain ``op`` of the staircase deck at ss_1v14_m40 and ff_1v26_m40, with
       standard-cell logic and with d_cosim; ``staircase`` and ``powerdown`` at every
       corner in CI, both starting from power-down. ``stage`` and ``offset`` also start
       from power-down.
   * - C2
     - high
     - The staircase took 30 minutes at tt and over 60 at ss_1v14_85.
     - ``.option klu`` in the whole-ADC decks and a short powerdown deck. ``set
       xtrtol=7`` made the staircase stop on clock edges with the defined power-down
       state, and no circuit or bench cause was found for those stops (the operating-point
       notes, "Run time of the staircase"). Breakpoints after each clk edge carried the
       four-level wake run with xtrtol 7, but the 32-level staircase then stopped on a
       clk edge at ff_1v26_85, so trtol stays at 1. The staircase takes 75 to 84 minutes
       a corner in CI and ``.ci/run`` 111 minutes (CI run of 5baa394), so the 12-minute
       target and the 30-minute CI are still missed. CI runs its two configurations side
       by side.
     - README, "Run times".
   * - C3
     - high
     - Each flash threshold was 34 mV off at 3 sigma.
     - The flash has its own cell, flash_comparator, with 16 times the input and
       reference area and a larger latch (doc/notes/comparator_reference_width.rst).
     - ``comparator`` in CI, 30 samples (row flash_threshold, 10 mV).
   * - C4
     - high
     - Power-down current was 2.51 µA at ff_1v26_85.
     - The logic's datapath on a switched rail (second review, case 1).
     - ``powerdown`` in CI (row powerdown_current).
   * - C5
     - high
     - bias_startup timed only the unit currents, while vcmref took 1.5 µs.
     - ``start_us`` is the last of vbn, vbp, vbnc, vbpc and vcmref to settle. The vcmref
       slew injector, which let go 145 mV high, is gone, the preset switches are wider,
       and vcmi is retired (doc/notes/bias.rst).
     - ``startup`` in CI (rows bias_startup and bias_vcmref_startup); ``staircase``
       (row wake_common_mode, met at all five corners in the CI run of 244e707).
   * - C6
     - high
     - The settling reference was a twin that shared every static fault, and the SHA's
       own hold was never seen.
     - The twin holds the SHA's hold and MDAC1's amplify phase long, and the held residue
       is compared with its ideal, 2 vin − d Vref.
     - ``stage`` in CI (rows settling and stage_residue, 1 LSB).
   * - C7
     - medium
     - The standard-cell race at e1 was judged by no row, the CM was read at fixed times,
       and the ±1 ns wake runs were not made.
     - Rows on ``logic_cells`` for ready at 8 periods, preset at 2 and the static code;
       the staircase reads each OTA's CM at times derived from e1; the ±1 ns runs were
       made (README).
     - ``logic_cells`` and ``staircase`` in CI; ``make wake PD_LEAD=1n`` and
       ``PD_LEAD=-1n`` at ss_1v14_m40 and ff_1v26_85.
   * - C8
     - medium
     - The loop deck printed −999 for three different cases.
     - The deck names the case. At ff_1v26_85 it was a loop gain under 10 at 100 Hz,
       caused by the 1e8 H holds resonating with the summing node; the holds are 1e10 H
       and the low-gain check reads 10 kHz.
     - ``loop`` in CI (rows cm_loop_phase_margin, loop_phase_margin, loop_output_cm).
   * - C9
     - medium
     - Some printed figures had no row.
     - Rows loop_hold_current, loop_step_overshoot, bias_powerdown_current,
       bias_vcmref_startup and bias_current.
     - ``loop`` and ``startup`` in CI.
   * - C10
     - medium
     - A pending key with a trailing * also covered the met row codes_typical.
     - Every pending key names exactly one row.
     - signoff/pending.
   * - C11
     - medium
     - The datasheet gave no power-up rule for pd, and settling at ff_1v26_85_wcs was the
       schematic stage's figure.
     - Datasheet: hold pd high at power-up. Crossings: extracted, that settling fails.
     - Documents only.
   * - C12
     - high
     - In the converter the flash's half-scale comparators decided at ±276 mV: their
       latch edge drew channel charge from MDAC6's outputs, and no bench drove the flash
       from MDAC6.
     - Triode sources on vssa, stacked switches to the latch, local latch buffers. The
       model takes the flash thresholds from the converter deck.
     - ``flash`` in CI (row flash_threshold_converter); ``model`` (dnl).

Departures from the plan
------------------------

* The OTA draws 25 µA, not 60 µA. The MDAC1 loop crosses over at 10 to 19 MHz (``loop``),
  which with β = 0.45 is an OTA bandwidth of at least 23 MHz, and the stage settles to
  a few thousandths of an LSB in 220 ns.
* The OTA's devices are weak-inversion units (pMOS 64u/1u and nMOS 4u/2u per 5 µA), not
  the plan's strong-inversion ones, because the plan's pMOS unit leaves no headroom at the
  top of the swing at ss_1v14_85. Each output carries a 300 fF cap_cmim, which brings the
  SHA hold and MDAC6 from 51° and 56° to 67° at ss_1v14_m40.
* The bias is threshold-referenced (Iu = Vgs/R), not a constant-gm reference. The
  constant-gm core reached 7.2 µA at ff_1v26_85, where the OTA's nMOS source and cascode
  then lack 8 mV of headroom at the bottom of the swing.
* The transmission-gate rule (one device with 150 mV of overdrive at every node voltage)
  cannot hold at mid-rail at ss_1v14_m40 with 1.14 V and the sg13_lv thresholds. The gates
  are sized for resistance instead (17 kΩ for 2u/4u at 0.6 V there), and the stage and
  loop benches carry that resistance.
* The plan sampled the top plates to vcmi, a buffered 0.65 V. Each SHA and MDAC OTA now
  samples in unity feedback, which cancels its offset, so the OTA inputs sit at vcm
  (0.6 V) and vcmi with its 5 pF decoupling is gone. The NMOS tail keeps 94 mV above its
  vdsat at ss_1v14_m40 (``headroom``). The MDAC's top-plate switches are T switches of two
  16u/32u halves, as wide as they are because they sit inside that unity-feedback loop,
  with the middle node pulled to vcm so that their drain-source capacitance does not
  couple a summing node to its own output (doc/notes/layout.rst).
* The flash comparators are a cell of their own, larger than the MDAC's, for the 10 mV
  threshold row.
