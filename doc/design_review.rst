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
     - ``staircase`` releases pd 2 ns before a rising edge and counts the wake time from
       the rising edge before the release; ``make wake`` at tt_1v20_27 with pd released 1
       ns before and 1 ns after an edge (see Wake runs below).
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
