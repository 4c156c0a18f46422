# Stock ORFS flow on one logic block, with BLOCK, POWER_NET and PROJECT set by benches/flow.py
export DESIGN_NAME = $(BLOCK)
export DESIGN_NICKNAME = $(BLOCK)
export PLATFORM = ihp-sg13g2

# The flow places and routes the netlist that the transistor runs simulate
export SYNTH_NETLIST_FILES = $(PROJECT)/build/logic/$(BLOCK).v
export SDC_FILE = $(PROJECT)/scripts/flow/$(BLOCK).sdc

# Fixed utilization, so that the area and the decap count follow the logic alone
export CORE_UTILIZATION = 40
export CORE_MARGIN = 3
export PLACE_DENSITY = 0.6

# Own grid without a core ring, on the block's own supply net
export PDN_TCL = $(PROJECT)/scripts/flow/pdn.tcl
export PWR_NETS_VOLTAGES = $(POWER_NET) 1.2
export GND_NETS_VOLTAGES = VSS 0.0

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $(PROJECT)/scripts/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/scripts/flow/fastroute.tcl

# Decap cells break rule M1.b before detailed routing, so fill only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export OR_SEED = 1
export NUM_CORES = 1
