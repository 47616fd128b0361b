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
     - The logic is synthesised to the kit's cells and simulated as their SPICE netlists,
       so its leakage counts on transistors.
     - The case holds. ``logic_cells`` gives 1.46 µA for the logic alone at ff_1v26_85
       (55 nA at tt_1v20_27), and ``powerdown`` 2.51 µA for the macro there, so
       powerdown_current is listed in signoff/pending. The header and clamps are not
       built yet.
   * - 2
     - The OTA offsets of the SHA and MDAC1 are not cancelled, because the top plates are
       sampled to vcmi, and shift every code.
     - Not fixed yet. Cancelling it means sampling the top plates at each OTA's own
       virtual ground, which changes the SHA, the MDAC and the OTA's input common mode.
     - The case holds. ``offset`` prints the input-referred offset of SHA plus MDAC1
       with a zero input. Over 30 mismatch samples at tt_1v20_27 it is about 1.3 LSB at 1
       sigma, against the project row offset (±1 LSB at 3 sigma), which is listed in
       signoff/pending.
   * - 3
     - One pd phase in the wake bench can hide the shortest settling time.
     - ``staircase`` releases pd 2 ns before a rising clk edge, so the first sample that
       ``ready`` vouches for comes 1.75 µs after release, the least time. The wake time
       is counted from the rising edge before the release, which is the latest release
       that leads to the same ``ready``.
     - ``staircase`` in CI (row wake); ``make wake`` with ``pd_lead`` at +1 ns and −1 ns.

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
