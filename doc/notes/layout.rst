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
budget's share for the capacitor ratio.

The first floorplan put the OTA far to the right of the capacitor rows, and the summing
node tracks ran about 80 µm: tn carried 52.6 fF, 8 fF of it to voutp. Turning the OTA so
that its inputs face the rows and moving the top-plate switches to the OTA's end brought
tn to 41.2 fF and tp to 40.0 fF, but tn to voutp is still 4.5 fF and tp to voutn 3.9 fF.
Extracting the pieces alone showed where it comes from: the OTA's own input wiring gives
14.4 fF on inn (0.4 fF of it to outp), one capacitor array 11.9 fF, and one 8u/16u
top-plate switch 6.5 fF, of which 3.3 fF is its drain and source strips side by side.

This is not fixed. The switch was widened from 1u/2u to 8u/16u because it sits inside the
unity-feedback loop while the stage samples, and at 1u/2u that loop kept only 40° of phase
margin at ss_1v14_m40 (see the OTA notes). A wide switch and a small feedthrough pull in
opposite directions. The fix we intend is a T switch (two series halves whose middle node
is pulled to vcm while they are open), which turns the feedthrough into capacitance to a
quiet node, together with an OTA input drawn with shorter wires. Until then the whole-ADC
benches simulate the MDAC from its schematic, and only ``signoff/mdac.toml`` runs the
extracted stage.

Cs and Cf arrays on the p side
------------------------------

tn couples 2.83 fF to bfp and 2.62 fF to bsp. The 0.21 fF difference is about 0.1 % of
200 fF, the whole budget for the Cs/Cf ratio. The n side is balanced (2.83 and 2.82 fF).
The arrays must be routed the same on both plates before the stage is simulated extracted
in the converter.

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
of the powerdown deck with the extracted OTA at every corner.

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
