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

The row settling_extracted allows 0.25 LSB. With the OTA's power-down clamps, since taken
out, the same bench at tt_1v20_27 gave 0.070 LSB of settling error and 0.043 LSB of residue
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
preset lasts. They slowed vcmref past its 1 µs row at ss_1v14_m40 and were taken out again
(see the OTA notes), so the figures below that mention them describe that interim cell.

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

Comparator threshold pulled by its wiring
-----------------------------------------

The MDAC comparator decides on the race between its two latch sides, and the extracted
cell showed how little it takes to tilt that race. Its threshold error at tt_1v20_27 was
about +3 mV from the schematic but -33.2 mV extracted (``error_mv``, and -32.7 mV for
``error_quarter_n_mv``), and the comparator_threshold row read -58 mV with 30 mismatch
samples. Both variants moved the same way, so the cell itself favoured side a.

The cause was the wiring, not the devices. The first drawing placed the b devices as
copies of the a devices rather than mirror images, and gave every net one M2 track in a
single channel in the order of the net list. Each node therefore had different
neighbours from its twin, and the b nets that run to the port comb at the left crossed
the whole cell. ``python3 layout/twins.py build/extracted/comparator.spice``, after
``signoff extract signoff/mdac.toml comparator``, sums the extracted capacitances and
puts each coupling beside its twin. The largest differences were these:

=================  ==========  =================  ==========
Coupling           fF          Twin               fF
=================  ==========  =================  ==========
sb to xa           1.07        sa to xb           0.08
sa to xa           2.11        sb to xb           2.83
outp to xb         1.40        outn to xa         0.13
outn to xb         1.44        outp to xa         0.60
latch to xb        1.01        latch to xa        0.64
latch to outn      3.00        latch to outp      0.37
=================  ==========  =================  ==========

A reduced deck with the quarter comparator alone on a short ramp, which read -33.1 mV
for this netlist and +4.5 mV for the schematic, located the shift. With every coupling
replaced by the mean of itself and its twin the threshold came to +1.0 mV. Restoring one
group at a time, the cross couplings between the sides (sa and sb to the other side's x
node) gave -18 mV, the outputs' couplings to the x nodes -28 mV, the x and s nodes'
couplings to the quiet nets +11 mV, the latch clock +2 mV, and the inputs and references
nothing. On the schematic, 0.5 fF added to sb alone moves the threshold by -13 mV, and
0.5 fF to xb alone by -10 mV. A latch side therefore has to match its twin to a few tens
of attofarads for each millivolt. The same deck showed that the inputs are not quiet.
They are driven through 500 ohm, and a femtofarad from an s node to an input gate
carries enough current during the decision to move that input by a few millivolts.

The cell is now drawn as two mirror images about the middle. The b devices are drawn
mirrored, the footer is split into two halves of 4/0.13 µm, and the p row is held on the
axis by a gap in its middle, which the drawing widens until no vertical meets another.
The drawing stops if any pin lacks its twin at the mirrored place. The tracks follow
three rules.

* sa and sb share one track, one at each end, and so do xa and xb. The gates of the
  cross-coupled pair have a second shared track, and the x nodes change tracks where the
  two cross in the middle, xa on M3 and xb over it on M4. No track then lies between an
  a node and its twin, so no wire couples to one more than to the other.
* The inputs, the references and the outputs each lie on two neighbouring tracks that
  run the whole length of the rows, so that both twins have verticals of nearly the same
  length.
* Every pair lies between quiet tracks (vssa, vdda or a reference). Magic couples M2
  tracks up to 8 µm apart, to the nearest facing edge, so a pair next to a switching
  net would see it from one side only. The latch clock has the top track, under the p
  row, with vdda between it and the x nodes.

The track order, from the n row up, is ssrc, sa and sb, vssa, inp, inn, refn, outp,
outn, refp, xa and xb, the cross gates, vdda and latch. The twins now differ by less
than 0.08 fF on the s and x nodes:

=================  ==========  =================  ==========
Coupling           fF          Twin               fF
=================  ==========  =================  ==========
sa total           6.49        sb total           6.55
xa total           16.77       xb total           16.70
sa to xa           1.18        sb to xb           1.18
outn to xa         0.73        outp to xb         0.65
latch to xa        0.88        latch to xb        0.89
=================  ==========  =================  ==========

The remaining difference from the schematic comes from load that both sides carry alike,
and it is not an offset. In the reduced deck the schematic's threshold sits 4.5 mV beyond
+Vref/4 and 3.9 mV beyond -Vref/4, and the extracted cell's 1.7 mV short of +Vref/4 and
1.5 mV short of -Vref/4. The +Vref/4 variant reads the same with every coupling averaged with
its twin. About 6.5 fF of wiring on each s node slows the discharge through the triode
devices, which shrinks the threshold by some 6 mV on both sides, while the 0.89 µm
reference finger was set for the schematic's trajectory. The extracted thresholds are now
the closer of the two to their targets, so the sizes were left as they are.

The comparator bench (``signoff sim signoff/polstep.toml comparator --corner CORNER
--samples 0 -j 1``) reads the extracted cell as follows:

=============  ======================  =============  ==================  =============
Corner         ``error_mv`` before     after          quarter n before    after
=============  ======================  =============  ==================  =============
tt_1v20_27     -33.2 mV                -1.7 mV        -32.7 mV            +1.8 mV
ss_1v14_m40    not run                 -2.7 mV        not run             +2.8 mV
=============  ======================  =============  ==================  =============

With 10 mismatch samples at tt_1v20_27 (``--samples 10 -j 2``) ``error_mv`` spreads with a
sigma of 7.0 mV and ``error_quarter_n_mv`` with 6.4 mV, and the comparator_threshold row
reads -21.5 mV (mean and 3 sigma) against its ±37.5 mV limit. The row's own 30 samples
have not been run on this layout yet. The flash variants, which are still simulated from
their schematic, moved by 0.5 mV at most, one step of the ramp. DRC, LVS and extraction of all three cells pass
(``signoff run signoff/mdac.toml --only drc,lvs,pex``). The comparator grew from 38.6 by
14.9 µm to 43.1 by 15.5 µm, and the MDAC stage by 9 µm to the left.
