Logic and clock generator design failures
=========================================

Resets never acted in d_cosim
-----------------------------

With pd high from t = 0 in the staircase deck, ``ready`` never rose and ``preset``
stayed low. d_cosim hands the inputs to Icarus before its simulation starts, so a pd that
is high from the start makes no edge and the asynchronous resets never act. The Icarus
image's top is now a wrapper (logic/polstep_dec_cosim.sv) that holds pd low for the
first picosecond. Icarus also hands an unknown output over as 0, so unknowns are caught
by the Icarus reset test and not in d_cosim.

Clock gate hold race at ff_1v26_m40
-----------------------------------

sg13g2_lgcp_1 drove 30 flip-flops with a 0.53 ns edge, so the pd synchroniser shifted
two stages on one edge, ``preset`` fell at e1 and ``ready`` came after 7 periods. The
gated clock now goes through sg13g2_buf_4 and sg13g2_inv_4 drivers placed in the RTL.

A pd release 1 ns before e1 missed e1 at ss_1v14_m40
----------------------------------------------------

One inverter drove the clock gate's enable and 50 reset pins (about 80 fF), so ``preset``
fell at 3 periods and ``ready`` at 9. The enable and the resets now have inverters of
their own.

Clock generator operating point
-------------------------------

The first clock generator took feedback from its outputs, and its power-down operating
point did not converge at ss_1v14_m40 with any kit resistor inside that loop. The
generator is now open-loop: each phase starts one RC delay (rppd and cap_cmim) after its
clk edge, and each main phase falls one lead delay after its early phase.

Leakage of the synthesised logic
--------------------------------

The logic_cells bench gave 1.46 µA for the logic alone in power-down at ff_1v26_85
(about 18.5 nA a flip-flop), against 0.5 µA in the power budget, and the powerdown bench
gave 2.51 µA for the macro. The kit has no lower-leakage flip-flop and no power switch or
isolation cell.

The sums and the code register (43 of the 50 flip-flops) are now a module of their own,
polstep_dec_datapath, on a supply vdds that a pMOS header (8 µm, gate on pd) cuts in
power-down. The synchroniser, the ready counter and preset stay on vddd, so the wake-up
count is exactly what it was and does not wait for vdds. The datapath needs no reset
after its supply returns, because every register is reloaded from the stages within four
periods of e1 and ready rises at eight. The code pins pass through AND2 gates with pdb on
vddd, which hold them low while vdds is off, and preset passes through an OR2 with pd.
An nMOS on pd pulls vdds to vssd in power-down, since a rail left to leakage is a node
that the operating point cannot resolve at −40 °C. Since the reset and the wake-up timing
stay on the always-on supply, the staircase keeps the logic in d_cosim.

With this split logic_cells gives 369 nA at ff_1v26_85, with ready_periods = 8,
preset_periods = 2 and the static code 179, and the powerdown bench gives 1.47 µA for the
macro at ff_1v26_85.

Synthesis keeps the datapath's hierarchy (read_slang --keep-hierarchy, keep_hierarchy on
the module), and netlist_spice.py writes it as a subcircuit of its own whose VDD is the
top's extra port vdds.

d_cosim outputs are 0 in the operating point
--------------------------------------------

A plain ``op`` of the staircase deck with the logic in d_cosim failed at −40 °C after
the power-down clamps were in. d_cosim hands over no output before Icarus has run, so the
operating point saw preset low, and the OTA outputs and CMFB gates had no path. preset
now reaches the analog part through an OR2 with pd, so it is high in power-down whatever
the logic's state.
