Flash thresholds in the converter
=================================

What we saw
-----------

The flash bench (``benches/flash.sp``) drives the flash from MDAC6 as the converter does,
latched by ``p2eb`` from the clock generator with MDAC1, MDAC3 and MDAC5's loads on that
line. On the flash of e0f45e9 it read the half thresholds at +276.3 and −278.8 mV and the
zero threshold at −1.6 mV at tt_1v20_27 (``signoff sim signoff/polstep.toml flash``,
2026-12-25), against ±150 mV. MDAC6's output common mode was 75 mV below vcm 1 ns after the
latch edge. The comparator bench, which drives each comparator alone from 500 Ω, read the
same cell within 1.7 mV of its targets.

Cause
-----

The triode input devices had their sources on a shared footer and their drains reset to
vdda, so their channels formed on every latch edge. The channel charge came from MDAC6's
outputs, whose OTA carries a 2.5 µA output branch and cannot follow within the decision.
The input common mode fell (by 75 mV at tt_1v20_27 in this bench) while the reference
gates stayed on the stiff reference pins, and the half-scale comparators lost their
overdrive against the reference devices.

Fix
---

The triode devices now have their sources on vssa, and a switch on each side joins their
drains to the latch. Between decisions the drains rest at 0 V, so the channels stay formed
and the latch edge moves no channel charge onto MDAC6. Each comparator has two local
buffers on its latch input: the reset devices let go first, then the switches close, both
on sharp edges.

Two things had to be found on the way, both with the comparator bench at tt_1v20_27:

- With one buffer for the whole flash, the half thresholds in the converter read 139 to
  149 mV at the five corners, while the comparator bench, with its slower latch edge, put
  the same cell within 0.3 mV of ±150 mV at tt_1v20_27: the threshold followed the edge
  rate. The local buffers give the same edge in both benches.
- With 8u/0.13u switches on the bench's edge, the spread over 30 samples was 4.8 to 9.9 mV
  at 1 sigma (flash row 24 mV at 3 sigma), because the side whose switch conducts first
  gets a head start. 16u/0.5u switches cut that, but 3 of 30 searches then stopped short
  of the post's resolution. 16u/0.25u behind the buffers gave 3.06, 2.55 and 2.73 mV
  (half positive, half negative, zero; 29 samples, one stopped as below), against 2.75,
  2.90 and 2.57 mV before.

Results of the fixed cell (4.44 µm reference finger):

=============  ==============  ==============  ==========  ============
Corner         +Vref/2 (mV)    −Vref/2 (mV)    zero (mV)   error (mV)
=============  ==============  ==============  ==========  ============
tt_1v20_27     148.91          −150.95         −1.57       1.57
ss_1v14_85     150.72          −153.21         −1.54       3.21
ss_1v14_m40    146.16          −146.14         −1.56       3.86
ff_1v26_m40    146.70          −146.61         −0.95       3.39
ff_1v26_85     151.20          −153.62         −1.02       3.62
=============  ==============  ==============  ==========  ============

Open
----

- One of the 30 comparator-bench samples at tt_1v20_27 (sample 13, zero comparator)
  stopped with a 0.104 mV bracket, over the post's 0.1 mV resolution, so the
  flash_threshold row would read "not measured" as the cell stands.
- The model does not yet take its flash thresholds from the flash bench (branch ``hm``),
  and the bench and the model's converter runs together add about 25 and over 100
  CPU-minutes to CI, which already took 7024 s of its 7200 s.
- Power-down current at ff_1v26_85 is 2.57 µA against 2 µA (1.67 µA before). An operating
  point of the three comparators alone in reset at ff_1v26_85 draws 958 nA against 60 nA
  for the old cell. 119 nA of it is the six buf_4, and most of the rest leaks through the
  16u/0.25u switches (sa at vdda, da at 0 V) into the triode pair: with 16u/0.13u ng=8
  switches the three comparators draw 346 nA, with 16u/0.25u ng=1 2049 nA, so the
  leakage follows the finger count and is lowest at the shortest length.
- The loop bench on the fixed cell met loop_output_cm at ss_1v14_m40 (3.64 mV) and
  ff_1v26_85 (4.23 mV), against 17.2 mV and 11.8 to 17.2 mV before, because the latch edge
  no longer kicks MDAC6's outputs. loop_step_overshoot stays at 9.9 % at ss_1v14_m40.
- The staircase on the fixed cell at tt_1v20_27 gave every code exact, wake 4.50 µs,
  0.256 mW and wake_common_mode 3.83 mV.
- The model's converter runs (branch ``hm``, merged here) were tried on an earlier form of
  the cell (8u/0.13u switches on the shared edge, 4.1 µm finger), not on this one. On the
  cell of e0f45e9 they stop as they should (half thresholds beyond +188 mV). On that
  earlier form they gave dnl 0.079 LSB at tt_1v20_27 and 0.049 LSB at ss_1v14_m40, but one
  of two mismatch samples put the zero threshold near −45 mV in the converter.
- Not run on the fixed cell: phases, the model, the crossings, the comparator bench at the
  other corners, and the loop, powerdown and staircase at the other corners.
