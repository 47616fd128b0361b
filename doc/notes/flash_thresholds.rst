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
The input common mode fell while the reference gates stayed on the stiff reference pins,
and the half-scale comparators lost their overdrive against the reference devices.

Fix
---

The triode devices now have their sources on vssa, and two stacked switches on each side
join their drains to the latch. Between decisions the drains rest at 0 V, so the channels
stay formed and the latch edge moves no channel charge onto MDAC6. Each comparator has two
local buffers on its latch input: the reset devices let go first, then the switches close,
both on sharp edges. The reference finger is 4.38 µm against the 4 µm input finger, set in
the flash bench.

Results on the cell of 39386d1, each from ``signoff sim`` on 2026-12-25:

=============  ==============  ==============  ==========  ============
Corner         +Vref/2 (mV)    −Vref/2 (mV)    zero (mV)   error (mV)
=============  ==============  ==============  ==========  ============
tt_1v20_27     148.91          −150.96         −1.57       1.57
ss_1v14_85     150.72          −153.21         −1.54       3.21
ss_1v14_m40    146.16          −148.64         −1.56       3.84
ff_1v26_m40    146.70          −146.61         −0.95       3.39
ff_1v26_85     151.20          −151.07         −0.95       1.20
=============  ==============  ==============  ==========  ============

- Comparator bench, 30 samples at tt_1v20_27: flash_threshold 8.86 mV (3 sigma, against
  10 mV and 8.92 mV for the old cell), 1 sigma 2.83, 3.06 and 3.61 mV for the +Vref/2,
  −Vref/2 and zero comparators; comparator_threshold −20.17 mV.
- Power-down current at ff_1v26_85: 1.80 µA against 2 µA (1.67 µA with the old cell).
- Staircase at ss_1v14_m40 and ff_1v26_85: every code exact, wake 4.50 µs, output common
  mode within 5.5 and 5.7 mV of vcm at the first sample that ``ready`` vouches for.
- Loop bench: loop_output_cm 2.55, 2.13, 3.70, 3.51 and 4.23 mV at tt_1v20_27,
  ss_1v14_85, ss_1v14_m40, ff_1v26_m40 and ff_1v26_85 (17.2 mV at worst before), because
  the latch edge no longer kicks MDAC6's outputs. loop_step_overshoot stays at 9.9 % at
  ss_1v14_m40. At ss_1v14_m40 the deck's first operating point failed until the stacked
  switches' middle nodes in the resetting flash got holds like the deck's other floating
  nodes. The tt_1v20_27, ss_1v14_m40 and ff_1v26_85 figures are with
  those holds (without them 2.58 mV at tt_1v20_27 and 4.25 mV at ff_1v26_85).
- Phases: every row met at the five corners, least gap 3.55 ns and least lead 2.73 ns.
- Model at tt_1v20_27: dnl 0.049 LSB nominal, 0.120 and 0.127 LSB in two mismatch samples,
  sndr 48.9 dB (``doc/notes/model.rst``).

What we tried on the way
------------------------

- One local buffer for the whole flash: the half thresholds in the converter read 139 to
  149 mV at the five corners, while the comparator bench, with its slower latch edge, put
  the same cell within 0.3 mV of ±150 mV at tt_1v20_27. The threshold followed the edge
  rate. The local buffers give the same edge in both benches.
- One 8u/0.13u switch a side: 4.8 to 9.9 mV at 1 sigma over 30 samples, because the side
  whose switch conducts first gets a head start. One 16u/0.5u switch cut that, but 3 of 30
  searches stopped short of the post's resolution.
- One 16u/0.25u switch a side (ng=8) with a 4.44 µm reference finger: converter errors 1.57
  to 3.86 mV and 1 sigma 3.06, 2.55 and 2.73 mV, but 2.57 µA in power-down at ff_1v26_85.
  In reset sa sits at vdda and da at 0 V, and an operating point of the three comparators
  there drew 958 nA against 60 nA for the old cell, 119 nA of it in the six buf_4. The
  16u/0.13u stack draws 188 nA in the same operating point.
- Stacks of 32u/0.13u (ng=16): 9.04 mV at 3 sigma in the comparator bench, but in the
  converter the half thresholds moved about 6 mV further in (+139.2 to +146.2 mV and
  −141.7 to −148.6 mV with the 4.38 µm finger, error 10.85 mV at ff_1v26_m40), so the
  bigger switches were not kept.
- Bigger latch devices (20u/1.6u, 32u/1.3u, 24u and 12u pMOS) were slower and no better.

The comparator bench
--------------------

The bench read every variant 5 ns after its latch edge, on a 10 ns cycle. Within 0.2 mV of
its threshold the flash's latch takes about 5 ns to decide, so a few of its decisions were
read half made and one search in 30 stopped at a 0.10 to 0.14 mV bracket, over the post's
0.1 mV resolution. In the converter the logic reads the flash about 240 ns after the edge.
The flash variants now latch for 14 ns and are read at 12 ns, on a 20 ns cycle that both
clocks share. With the flash on 20 ns and the MDAC comparators on 10 ns, one MDAC
comparator's search stalled by 0.12 mV instead. Each clock also gives one decision ahead
of the search, which the post skips, because the first decision after the operating
point's long reset fell 0.15 mV from the later ones in one sample.
