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

The reference fingers are drawn narrower than the input fingers (``wr`` in the cell):
0.89 µm for the quarter variant and 0.97 µm for the half variant, against 1 µm input
fingers. The comparator bench then gave, without mismatch, −0.35 and +0.13 mV at
tt_1v20_27, within ±1.1 mV at ss_1v14_m40 and within ±2.05 mV at ff_1v26_85. The zero
threshold needs no correction, because both its reference gates sit on one node.
