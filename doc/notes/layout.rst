Layout design failures
======================

The first MDAC stage is drawn by ``layout/draw.py`` (``make layout``) as three cells:
``comparator``, ``ota`` and ``mdac``. Each passes the kit's DRC deck and matches its
schematic in LVS (``signoff run signoff/mdac.toml --only drc,lvs,pex``). The entries below
are what went wrong on the way. Capacitances are the sums of the extracted ``Cw`` lines of
``signoff extract signoff/mdac.toml mdac``, C only.

Summing node coupled to the output
----------------------------------

With the top plates switched onto the OTA outputs for offset cancellation, any capacitance
from a summing node to its own output (tn to voutp, tp to voutn) carries no charge at the
end of sampling and sits in parallel with Cf in the amplify phase. The residue gain becomes
(Cs + Cf) / (Cf + Cx), so 4 fF against 200 fF is a 2 % gain error, twenty times the error
budget's share for the capacitor ratio. A summing node's capacitance to the other output
counts with the opposite sign, so each half sees its own coupling less its cross coupling,
and the differential gain sees the mean of the two halves.

The first floorplan put the OTA far to the right of the capacitor rows, and the summing
node tracks ran about 80 µm: tn carried 52.6 fF, 8 fF of it to voutp. Turning the OTA so
that its inputs face the rows and moving the top-plate switches to the OTA's end brought
tn to 41.2 fF and tp to 40.0 fF, but tn to voutp was still 4.5 fF and tp to voutn 3.9 fF.
Most of it was the top-plate switch itself. An 8u/16u transmission gate has its drain and
source strips side by side along its whole width, 3.3 fF, and the switch cannot be made
narrower because it sits inside the OTA's unity-feedback loop while the stage samples (at
1u/2u that loop kept only 40° of phase margin at ss_1v14_m40).

Each top-plate switch is now a T switch: two 16u/32u halves in series, which together have
the resistance of the old 8u/16u switch, and a 1u/2u pull from their middle node (tnm,
tpm) to vcm that closes while the halves are open. The strip capacitance of each half now
goes to the middle node, which is quiet in the amplify phase. In the rows the middle node
is the outer net of every device of the T, so its strips part the summing node from the
output. The OTA's tn and voutp pads are 3.6 µm apart and their verticals ran side by side
down to the channel; a vdda vertical now runs between them.

=================  ==========  ==========  ==========  ==========
Coupling (fF)      tn-voutp    tn-voutn    tp-voutn    tp-voutp
=================  ==========  ==========  ==========  ==========
Single switch      4.48        0.09        3.87        0.89
T switch           0.75        0.09        0.11        0.34
T switch, shield   0.54        0.09        0.11        0.34
=================  ==========  ==========  ==========  ==========

The extracted OTA alone gives 0.41 fF from inn to outp and 0.19 fF from inp to outp, so
most of what is left on tn is inside the OTA cell. Net of the cross couplings the tn half
sees 0.45 fF and the tp half −0.23 fF, a mean of 0.11 fF or 0.06 % of Cf (1.8 % before).
The wider halves add 4 fF of wiring to tn (45.5 fF in all) and more in their junctions.

The loop bench still draws the top-plate switch as one tgate of top_wn and top_wp. A copy
of it with the T switch in its MDAC stages gave at tt_1v20_27:

====================  ===============  ===============
Configuration         Single 8u/16u    T switch
====================  ===============  ===============
MDAC1 sampling        72.0° 0.76 %     72.9° 0.32 %
MDAC6 sampling        76.6° 0.00 %     76.9° 0.00 %
MDAC1 amplify (GBW)   12.2 MHz         11.5 MHz
====================  ===============  ===============

Each entry gives the phase margin and the step overshoot. At ss_1v14_m40 the copy with
the T switch did not reach an operating point (the plain, the gmin and source stepping and
the transient operating points all failed), so the sampling loop with the T switch is not
yet checked at the corner where it is weakest.

Cs and Cf arrays
----------------

tn coupled 2.83 fF to bfp and 2.62 fF to bsp. The 0.21 fF difference is about 0.1 % of
200 fF, the whole budget for the Cs/Cf ratio. Extracting one array alone showed that most
of it is in the array. A bottom plate couples to the top plates of its neighbours, and in
the order ``dabbaabbad`` both units beside the dummies were Cs, so Cs lost that coupling
at both ends (0.19 fF). The order is now ``dbaababbad``, still common centroid, with one
Cs and one Cf unit beside a dummy. Because each unit's bottom tab is on its left and its
top tab on its right, the two ends are not alike, and the top plate's tap over the first
real unit adds a little more. The n side had looked balanced only because its switch
wiring happened to make up the difference. The tp array is now the tn array's drawing
turned left to right, so both sides see the same array.

=========  ========  ========  ========  ========
(fF)       tn-bfp    tn-bsp    tp-bfn    tp-bsn
=========  ========  ========  ========  ========
Before     2.83      2.62      2.83      2.82
Now        2.72      2.74      2.72      2.78
=========  ========  ========  ========  ========

The remaining difference is at most 0.06 fF, 0.03 % of Cf.

Floating dummy units
--------------------

The dummy units had their plates shorted to each other and to nothing else. In the
extracted netlist each dummy was a node with capacitors only, so the stage deck's
operating point was a singular matrix (``check node`` named the dummy's net) and gmin and
source stepping failed. The schematic has no dummies, which is why only the extracted
stage failed. The dummies now go down to the vssa rail, which was extended over the whole
capacitor row, and a check of the extracted netlist finds no node without a DC path.
The extracted stage now reaches its operating point, and the ``stage`` bench of
``signoff/mdac.toml`` gives:

===============  =====================  ===========================
Corner           Settling error (LSB)   Residue from ideal (LSB)
===============  =====================  ===========================
tt_1v20_27       0.082                  0.052
ss_1v14_m40      0.090                  0.056
===============  =====================  ===========================

The row settling_extracted allows 0.25 LSB. After the OTA's power-down clamps were merged
in, the same bench at tt_1v20_27 gave 0.070 LSB of settling error and 0.043 LSB of residue
error (run of 2026-12-23, 22:10). The other three corners have not been run extracted
outside CI.

Pull switches in the rows
-------------------------

The rows are placed by sliding the p row until no two verticals of different nets meet.
In every other transmission gate the n device's gate goes to a low track and the p
device's to a high one, so both verticals stay short. The pull is gated the other way
round, pseb on the n device and pse on the p device, so its two gate verticals crossed the
whole channel at the same x and no position of the p row cleared them. The pull now has an
empty slot after it in the n row and before it in the p row.

The extracted OTA in the whole converter
----------------------------------------

With the OTA's extracted netlist in ``signoff/polstep.toml``, the CI run of 2026-12-23
(16:00, clean clone) failed the operating point of the staircase and powerdown decks at
every corner, and the extracted stage in ``signoff/mdac.toml`` failed its own the same way.

The extraction itself was sound. After parallel fingers are merged, the extracted OTA has
the schematic's devices on the schematic's nets, and no net is held by capacitors alone.
The fault was in the circuit. In power-down the bias holds vbp and vbpc at vdda and vbn,
vbnc and vcmref at vssa, and preset ties the CMFB gate to vcmref. The tail, the input
pair's drains and the folding nodes then form one group of nodes that only off devices
touch (the pMOS sources and cascodes above, the two tail devices below), and sp and sn sit
between two off nMOS each. Their voltages are set by leakage alone, which at -40 °C is far
below the simulator's gmin. The schematic happened to converge, but the extracted cell,
with its own junction areas, did not. A plain ``op`` of the powerdown deck at ss_1v14_m40
showed it: gmin stepping, source stepping and the transient operating point all failed with
the extracted OTA, and converged in 30 s with the schematic OTA in its place. A 1 GΩ
resistor from the tail alone, or from fn and fp alone, to vssa made the extracted case
converge, which located the node. The powerdown transient at tt_1v20_27, whose operating
point did converge, had not finished after 30 minutes (3 minutes with the schematic OTA).

The fix is in the OTA. Each of tail, sp and sn has a 0.15/10 µm nMOS to vssa on preset,
the only OTA pin that is high in power-down. With the tail at vssa the input pair and its
cascodes conduct, so the drains and folding nodes follow it down, and every node of the OTA
has a path through conducting devices. preset is also high for the first two periods after
release, so the clamps are long and weak and the CMFB takes up their current while the
preset lasts.

This is not yet enough for the extracted cell. With the clamps, the powerdown deck's
``op`` converges with the schematic OTA at tt_1v20_27 in 33 s (tail, dn and fn at 0.5 mV),
but with the extracted OTA it fails at tt_1v20_27, where it had converged without the
clamps. Gmin stepping also reports singular matrices on the switched-supply logic
(``xdec.xdatapath`` clkneg and net6 nodes), whose cells sit on vdds at 0 V in power-down, so
every one of their internal nodes rests on leakage too. The whole-converter operating point
is therefore still decided by leakage somewhere, and the extracted OTA, which differs from
the schematic only in its junction areas and its split fingers, tips it. The next step is
to give the switched-supply logic's nodes a path as well, and to repeat the operating point
of the powerdown deck with the extracted OTA at every corner. Until then
``signoff/polstep.toml`` simulates the OTA and the MDAC from their schematics, and only
``signoff/mdac.toml`` runs the extracted stage. The extracted stage is also slow: one
``stage`` run took 23 minutes at tt_1v20_27, against about 3 for the schematic, so six of
them in the staircase would not fit CI either.

The benches that read the OTA's devices by name (``loop`` for the CM loop gain, ``headroom``
for vds and vdsat) now read replica devices instead. Each replica copies the terminal
voltages of one OTA device through VCVSs, so it loads nothing and reads the same on the
schematic and on the extracted cell. The nets they need (tail, dn, dp, fn, fp, sp, sn and
cmfb) carry text labels on their Metal2 tracks, so their names survive extraction. The
headroom bench checks that the replica currents balance at each of those nodes within 1 %
and prints its failing figure when they do not, or when a replica cannot be read.

The drawing's p row slid left into the port comb once the n row grew, and shorted vbp to
phtb. The slide now counts the comb pads as verticals.

The loop bench at tt_1v20_27 reads the extracted OTA as follows, against its schematic
(both with the clamps and the replicas):

=====================  ==========  =========
Figure                 extracted   schematic
=====================  ==========  =========
phase margin           66.5°       67.7°
CM phase margin        89.9°       86.3°
CM loop gain           10.4        12.1
GBW in MDAC1           11.0 MHz    12.4 MHz
output CM error        33.8 mV     9.7 mV
step overshoot         3.2 %       2.7 %
=====================  ==========  =========

The output CM error misses its 10 mV limit with the extracted OTA. Its cause (wiring
capacitance on the CMFB gate or the outputs, or charge from the CMFB switches) has not been
looked for yet.
