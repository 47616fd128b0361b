# polstep_dec in the stock flow, one block on one supply (logic/flow.sh sets LOGIC_ROOT and FLOW_BUILD)
export DESIGN_NAME = polstep_dec
export DESIGN_NICKNAME = polstep_dec
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_ROOT)/rtl/polstep_dec.sv
export SDC_FILE = $(LOGIC_ROOT)/logic/flow/polstep_dec.sdc

# The datapath stays a module of its own, because the SPICE netlist puts its cells on
# the switched supply.
export SYNTH_HIERARCHICAL = 1
export OPENROAD_HIERARCHICAL = 1

# No port buffers. An output buffer on code would sit on the always-on supply with its
# input floating from the switched datapath in power-down. (BUFFER_PORTS_ARGS = -inputs
# still gave output buffers.)
export DONT_BUFFER_PORTS = 1

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.2

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_BUILD)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_BUILD)/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Every cell on the always-on supply leaks in power-down, so the tree is built from
# small buffers. With the stock list it took 16 buf_4 and 6 buf_8, and the powerdown
# current at ff_1v26_85 rose from 1.50 to 2.14 uA.
export CTS_BUF_LIST = sg13g2_buf_2

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_CTS_TCL = $(LOGIC_ROOT)/logic/flow/pre_cts.tcl
