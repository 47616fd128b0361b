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

Not fixed. The logic_cells bench gives 1.46 µA for the logic alone in power-down at
ff_1v26_85 (about 18.5 nA a flip-flop), against 0.5 µA in the power budget, and the
powerdown bench gives 2.51 µA for the macro. The likely cure is a pMOS header that opens
in PD, with the outputs clamped on the always-on supply and the reset held until the
header has restored the core supply. It must restore the supply well within 1 ns at ss,
or a pd release just before e1 loses that edge.
