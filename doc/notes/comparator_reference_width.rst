Comparator thresholds sat high with equal fingers
=================================================

What we saw
-----------

The first comparator drew the reference fingers as wide as the input fingers, so the
threshold was set by the finger count alone (4:1 for the MDAC's Vref/4, 2:1 for the
flash's Vref/2). The comparator bench put every threshold high of its target:

========================  ======================================
Variant                   Error from target (tt, ss -40 C, ff 85 C)
========================  ======================================
quarter (+Vref/4)         +7.6 to +9.9 mV
half (+Vref/2)            +2.3 to +6.1 mV
========================  ======================================

Cause
-----

The reference devices sit at vrefp and vrefn, 150 mV either side of the common mode,
while the input devices move only a few tens of mV at the decision point. A triode
device's conductance is not linear in its gate voltage once the drain voltage and the
mobility's fall with field are counted, so the conductance difference of the two
reference devices is smaller than the width ratio predicts, and the input has to go
further to balance it.

Fix
---

The reference fingers are drawn narrower than the input fingers: 0.89 µm for the quarter
variant and 0.97 µm for the half variant, against 1 µm input fingers. The comparator
bench then gave, without mismatch, −0.35 and +0.13 mV at tt_1v20_27, within ±1.1 mV at
ss_1v14_m40 and within ±2.05 mV at ff_1v26_85. The zero threshold needs no correction,
because both its reference gates sit on one node.

Flash thresholds spread by mismatch
===================================

What we saw
-----------

With 30 mismatch samples at tt_1v20_27 each flash threshold of the first cut was about
34 mV off at 3 sigma, against 10 mV (project row flash_threshold). A code's width is the
difference of two thresholds at 150 mV per LSB, so the flash alone took 0.45 LSB of the
0.5 LSB DNL row.

Cause
-----

The flash used the MDAC's cell with 1 µm × 0.5 µm fingers and a 2u/0.13u latch. The
kit's threshold mismatch is 3.9 mV·µm for the nMOS, which gives about 5.5 mV at 1 sigma
for the input pair alone. A run of 12 samples per size with the latch made long
(10u/0.65u) and the inputs left alone cut the spread from 14 to 6 mV at 1 sigma, so the
latch pair was the larger part.

Fix
---

The flash has its own cell, ``flash_comparator``, and the MDAC's ``comparator`` takes no
parameters, since a drawn cell cannot. The flash cell keeps the circuit and the 2:1 finger
ratio with 16 times the input area at the same W/L (4 µm × 2 µm fingers), a 16u/1.3u nMOS
latch and 8u/1u pMOS latch devices. Its reset devices are four times larger, so that the
latch gates (about 0.3 pF) are reset within the bench's 4 ns.

At L = 2 µm the triode curvature differs from the 0.5 µm fingers, so the reference
finger had to be found again. Without mismatch at tt_1v20_27, a 3.3 µm finger put the
half threshold 6.5 mV low and 3.46 µm put it 1.2 mV high. It is 3.44 µm.

In runs of 12 and 16 samples with each comparator on its own drive, the spread came to
1.8 and 2.5 mV at 1 sigma. Larger inputs (5 µm × 2.5 µm and 6 µm × 3 µm fingers) gave no
lower spread in those runs, so the inputs stayed at 4 µm × 2 µm.

With 30 samples at tt_1v20_27 the comparator bench gives, at 1 sigma:

=================  ===========
Threshold          Spread (mV)
=================  ===========
+Vref/2            2.75
−Vref/2            2.90
0                  2.57
MDAC, +Vref/4      8.46
MDAC, −Vref/4      8.31
=================  ===========

The worst flash threshold (flash_error_max_mv) is 9.39 mV at mean plus 3 sigma against
the 10 mV row, and the MDAC variant's error_mv is 28.3 mV at 3 sigma (stretch row,
±37.5 mV). Without mismatch the worst flash threshold is 1.74 mV off at tt_1v20_27, 3.74
mV at ss_1v14_m40 and 1.24 mV at ff_1v26_85, so at ss_1v14_m40 the systematic part and
the tt spread together would pass 10 mV. A further halving of the spread needs four times
the area again.

Reference kick in the comparator bench
======================================

What we saw
-----------

With the flash cell in the comparator bench every threshold moved toward zero: the MDAC
variant by 15 mV and the flash's half variants by 9 mV, at tt_1v20_27 without mismatch.

Cause
-----

The bench fed vrefp and vrefn through 100 Ω with no decoupling, and five comparators'
reference gates share them. The flash cell's reference gates are about 14 times larger,
so each latch edge pulled the references together just as the decision was taken.

Fix
---

The references now come through 50 Ω with the board's 1 nF decoupling, as in the other
benches. The MDAC variant then reads +3.3 and −3.2 mV at tt_1v20_27 without mismatch.
Part of the 0.89 µm tuning above was made against the kicked references, so its
systematic error is now about 3 mV. That is far inside the ±75 mV that the redundancy
absorbs, and the finger was left as drawn.
