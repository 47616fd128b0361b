The correction logic in the stock flow
======================================

``logic/flow.sh`` runs ``polstep_dec`` through the kit's OpenROAD flow in ``build/flow`` (or
the folder it is given) as one block on one supply, timed at the slow and fast corners. The
datapath stays a module of its own (hierarchical synthesis and database), so that
``logic/netlist_spice.py`` can put its cells on the switched supply. ``make logic`` turns the
routed netlist into ``build/logic/polstep_dec_routed.sp``, which the powerdown deck includes.
One run took 1 to 2.5 minutes with eight threads; the script now asks for two (FLOW_CORES).

The stage decisions are launched on both clk edges, so the SDC gives each input the edge
that starts its valid phase for setup (30 ns) and the edge that ends it for hold (10 ns).

Yosys's ``write_spice`` cannot replace ``netlist_spice.py`` here. It gives the cells no
supply pins, takes their pin order from the Liberty view instead of the kit's SPICE library,
cannot put one module on the switched supply and adds no wire loads. The flow's Verilog
writer also reorders the top's ports, so ``--ports-like`` restores the synthesis order that
the converter's netlist instantiates by position.

Results
-------

Runs of 2026-12-24: ``logic/flow.sh`` with ``logic/flow_figures.py``, and ``signoff sim`` of powerdown at ff_1v26_85.

========================================= =============================
Figure                                    Value
========================================= =============================
routing DRC and antenna violations        0
worst setup slack, slow and fast          18.48 ns (pd to ready)
worst hold slack, slow and fast           0.14 ns
powerdown current, synthesis netlist      1.50 uA
powerdown current, routed netlist         1.67 uA
========================================= =============================

Problems met
------------

``repair_clock_inverters`` crashed OpenROAD (signal 11 in cloneClkInverter) on the
hierarchical database, where fall_driver drives flip-flops inside the datapath. The CTS step
skips it (``logic/flow/pre_cts.tcl``) and builds the tree behind the one inverter.

The flow put output buffers on ``code`` in the top module, on the always-on supply, with
their inputs floating from the switched datapath in power-down. ``BUFFER_PORTS_ARGS = -inputs``
still gave output buffers, so port buffering is off.

With the stock buffer list the clock tree took 16 buf_4 and 6 buf_8 on the always-on supply
and 10 hold buffers, and the powerdown current at ff_1v26_85 rose to 2.14 uA against 2 uA.
A tree of buf_2 and a hold margin of 0.05 ns brought it to 1.67 uA.

A max delay to an output port has the port's output delay taken off, so the 20 ns budget
from pd to ready first read as -80 ns of slack. It is written as 120 ns.
