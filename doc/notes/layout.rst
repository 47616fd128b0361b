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
every corner (gmin and source stepping and the transient operating point all failed). A
plain ``op`` of the same tt_1v20_27 deck converged in under a minute with the OTA's
schematic in its place and the comparator still extracted, so the extracted OTA is the
cause. We have not found which node it is. The same run showed two benches that cannot
read an extracted OTA at all: ``loop`` takes the CM loop gain from the gm of the tail
device xmtc and holds the CMFB gate by its schematic name, and ``headroom`` reads vds and
vdsat of each device by name. Extraction renames devices and unlabelled nets, so both
need labelled nets and a measurement without device names before the OTA can be simulated
extracted. Until then the OTA is drawn and checked in ``signoff/mdac.toml`` only, and the
headroom bench now prints a failing figure when a device cannot be read.
