# SAR logic flow configuration

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_ROOT)/rtl/sar_bit_clock.sv $(LOGIC_ROOT)/rtl/sar_logic.sv
export SDC_FILE = $(LOGIC_ROOT)/rtl/flow/sar_logic.sdc
export SYNTH_KEEP_MODULES = sar_bit_clock

# Decision counter behind a buffer on ready
export POST_SYNTH_TCL = $(LOGIC_ROOT)/rtl/flow/ready_buffer.tcl

# Repair both corners of the kit's Liberty
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.02
export HOLD_SLACK_MARGIN = 0.05

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Ports connect to the neighbouring blocks directly
export DONT_BUFFER_PORTS = 1

# Clock trees for clks and the load clock only
# ready and the bit clocks must reach the bit registers through exactly one
# NOR, so no tree is built on them. Leaf clusters stay within the Liberty
# fanout limit of 8.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size 8 -distance_between_buffers 100 -clk_nets {clks finish}

# Routing tracks on the cell grid
export MAKE_TRACKS = $(LOGIC_ROOT)/rtl/flow/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_ROOT)/rtl/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
