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
