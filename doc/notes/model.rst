The real-number model
=====================

The model (``rtl/model/polstep_model.sv``) replaces the analog chain with one real value
per stage and drives the same ``polstep_dec`` as the macro. The SHA samples on the falling
clk edge and each MDAC computes its residue at the start of its amplify phase, following
equations (9) to (12) of "Design of an 8-bit Pipelined ADC with Lower than 0.5 LSB DNL and
INL without Calibration" (section III C). Every output starts from zero, slews while the
linear rate would exceed the slew rate and then settles exponentially until ``t_settle``.
The decisions reach ``polstep_dec`` 20 ns after the edge that starts their valid phase and
carry random bits outside it, in power-down and until ``analog_wake`` after pd falls.

The harness (``rtl/model/model_tb.sv``) releases pd 1 ns before a rising edge, the latest
release for that edge, and writes the code of every sample after ready. Its ramp runs over
1.04 of full scale in 69632 samples, so each code of ideal width gets 261 hits. The sine is
0.99 of full scale, which leaves 1.3 LSB for the SHA and MDAC1 offsets before it clips.

``python3 -m polstep.model PARAMS`` runs the noise-free ramp and the 4096-point sine and
prints the largest DNL and INL and the SNDR. On the nominal parameters it prints
0.0026 LSB, 0.0057 LSB and 49.97 dB, and one run takes about 17 s on one core.

Block runs
----------

The model bench (``python3 -m polstep.model_bench``) takes its parameters from decks in
``benches/model`` and from the flash bench's deck, all at the corner and mismatch sample of
the run. ``loops.sp`` freezes the SHA in hold and MDAC1 in amplify after a settled transient
and reads gain, Cs/Cf and noise from AC and noise analyses. ``step.sp`` runs the converter's
SHA, MDAC1 and MDAC2 through a zero sample and a 0.29 V step and gives the offsets, tau and
the slew rate. ``thresholds.sp`` finds the twelve MDAC comparator thresholds by a search in
the circuit, each comparator alone from an ideal 500 ohm source.

The flash thresholds come from ``benches/flash.sp``, the deck of the ``flash`` bench, in
which MDAC6 drives the flash and the clock generator latches it, because that is where the
flash decides. The flash of e0f45e9 put its half-scale thresholds near ±277 mV there
against ±150 mV alone (``doc/notes/flash_thresholds.rst``). The bench searches the three
flash comparators alone first (``flash_isolated.sp``, about 2 s), then runs its own copy of
the flash deck with each search starting on the isolated threshold and taking 5 decisions
from 20 mV down to 1.25 mV, from the first cycle after the CMFB preset. This reaches
±38.75 mV, reads each threshold within 2.5 mV and takes about 2 CPU minutes at tt_1v20_27.
A search that ends on the end of its reach (``at_end`` above 0) stops the bench. Every deck
draws its own mismatch, so the isolated thresholds follow the corner but not the sample's
flash.

On the flash of 39386d1 the nominal model at tt_1v20_27 took −148.2, −3.0 and +147.1 mV
from the converter deck, and printed dnl 0.049 LSB and sndr 48.9 dB; two mismatch samples
there gave dnl 0.120 and 0.127 LSB, and the nominal model at ss_1v14_m40 gave 0.093 LSB
and 48.7 dB (``signoff sim signoff/polstep.toml model``, 2026-12-25). These runs took 2.5 to
3.4 minutes each with other runs on the machine; in the CI run of 849422f, before the
flash deck was added, a model run took 1.1 to 2.7 minutes.

The loop deck's blocks are the project's ``sha`` and ``mdac`` (from the cell netlist if it
defines them, else from ``spice/``), copied under new names by ``polstep/model_params.py``.
The copies add zero sources in series with the switches that close the loop, wire d = +1 in
MDAC1 and d = 0 in the loads, hold the comparators in reset and leave out the decode. Every
rewired instance must exist in the block, so a renamed switch stops the bench instead of
giving a different circuit.

The loop deck starts as in power-down, with both early phases high and both main phases
low for 4 ns. Started in the first phase, the loads sat in amplify with summing nodes that
only off switches held, and the operating point failed gmin and source stepping and took
15 s of the deck's 46 s.

Settling fit
~~~~~~~~~~~~

tau is fitted to the late tail of the SHA hold and the MDAC1 amplify phase. The final
value is the mean of the last tenth of the phase, the tail runs from the later of the last
1 % error and the last turning point down to 0.1 % of the step, and a straight line through
the log of the error gives tau. The final value is then refitted with tau held and the tail
chosen again. The fit stops the bench if the phase has not settled, the tail has fewer than
8 points, crosses its final value or grows.

The old fit took its tail after the overshoot peak only. At ff_1v26_85 and ss_1v14_85 MDAC1
does not overshoot but rings 1 mV below its final value and then creeps up with a 20 ns
tail, so the ring went into the fit, the fitted final value fell under the trace, and the
bench stopped with "only 0 points in the settling tail". Because the log fit weighs the slow
part as much as the start, it reads a longer tau than the old fit at tt_1v20_27 (13.5 ns
against 10.7 ns for MDAC1, 8.2 ns against 7.7 ns for the SHA). The slew rate is the steepest
slope over 2 ns, as before. Both have no effect on the figures at 240 ns of settling.

Run time
~~~~~~~~

Most of a run is device evaluation in the two transients, so we cut time points:

* The step deck runs with a 2 ns step limit instead of 0.5 ns, and starts with half a
  preset cycle (in p2) instead of a whole one. On the tt_1v20_27 deck the step limit alone
  moved tau by under 1 % and the slew rate by 0.2 %, and the shorter start moved them by
  under 0.2 % and the offsets by 0.05 uV.
* The loop deck starts as in power-down (see above), runs two clock cycles instead of
  three with a 10 ns step limit, and integrates noise at five points a decade. The shorter
  transient ends with the output common mode 4 mV higher, which changes the gains by 2e-6.
  The coarser noise grid gives 0.6 % less OTA noise, or 0.2 % on sha_noise.

The threshold deck is unchanged. Its time points sit at the latch edges of the fifteen
comparators, and a search over 10 cycles took as long as 11.

=================  ============  ============
tt_1v20_27         before        after
=================  ============  ============
sha_gain           0.999526      0.999524
mdac1_gain         0.999217      0.999215
mdac1_ratio        1.000000      1.000000
sha_noise          287.83 uV     287.29 uV
mdac1_noise        187.60 uV     187.38 uV
sha_offset         -0.466 uV     -0.509 uV
mdac1_offset       0.015 uV      0.011 uV
sha_tau            7.72 ns       8.21 ns
mdac1_tau          10.72 ns      13.52 ns
sha_slew           12.63 V/us    12.60 V/us
mdac1_slew         9.29 V/us     9.28 V/us
thresholds         (same)        (same)
dnl_lsb            0.0562        0.0562
inl_lsb            0.0700        0.0700
sndr_db            48.8793       48.8877
=================  ============  ============

The tau change comes from the new fit, which reads 8.13 ns and 13.48 ns on the old 0.5 ns
waveform. Apart from tau, every parameter is within 0.3 % (gains within 3e-6) and the
offsets within 0.05 uV.

Run side by side with the old decks at tt_1v20_27, so that both saw the same machine load
(about five busy cores of eight), the loop deck took 33 s of CPU against 49 s and the step
deck 36 s against 63 s. The thresholds take 33 s and the model about 15 s, so a run still
takes about two CPU minutes.

Stage-1 Cs/Cf error at the stage-1 transition
--------------------------------------------

With Cs/Cf of stage 1 at 1.0037, the residue jumps by 1.0037 Vref where the code expects
Vref, so the codes at each stage-1 transition overlap by 64 × 0.0037 = 0.237 LSB. The
design review's 0.24 LSB puts this whole overlap into one code. With the stage-1
comparators at exactly ±Vref/4 the model gives 0.174 LSB on code 96 and 0.057 LSB on
code 95 (and the same on 160 and 159). The residue gain of 2.0037 moves stage 1's output at
the transition by 0.83 mV, which places the overlap across the edge between the two codes.
With both comparators 1 mV high, well inside their offset, the whole overlap falls into one
code and the model gives 0.234 LSB. The budget figure is therefore the worst case over the
comparator offsets. The test at exactly ±Vref/4 is kept as a listed miss.

Flash thresholds 15 mV apart
----------------------------

With ideal stage-6 comparators the residue at the flash spans exactly −Vref/2 to +Vref/2
inside the range, so only the middle flash threshold bounds codes there. Moving the low
and middle thresholds 15 mV apart gives 0.20 LSB on code 1, the only code that both bound,
and 0.10 LSB everywhere else. With stage 6's low comparator 10 mV low the residue reaches
past the low threshold and the 0.20 LSB code appears throughout the range.

In the CI run of f382faf one of the 55 model runs (ss_1v14_m40, sample 9) stopped before
simulating: its loop deck ran without the kit's device models. The bench had started the
loop and step decks and then copied ``.spiceinit`` into the same folder again for the
isolated flash search, and a plain copy empties the file before writing it, so a run that
is just starting can read it empty. ``polstep/thresholds.py`` now leaves an identical
``.spiceinit`` alone and swaps a changed one in whole.
