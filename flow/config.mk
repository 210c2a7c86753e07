export DESIGN_NAME = goltick_gate
export DESIGN_NICKNAME = goltick_gate
export PLATFORM = ihp-sg13g2

# the project's own mapping (synth/goltick_gate.tcl), the netlist every transistor bench simulates
export SYNTH_NETLIST_FILES = $(GATE_FLOW_WORK)/synth/goltick_gate.v
export SDC_FILE = $(GATE_FLOW_ROOT)/flow/goltick_gate.sdc

# timeout cell, a macro of the project's own
export ADDITIONAL_LEFS = $(GATE_FLOW_WORK)/macro/goltick_gate_delay.lef
export ADDITIONAL_SLOW_LIBS = $(GATE_FLOW_WORK)/macro/goltick_gate_delay_slow.lib
export ADDITIONAL_FAST_LIBS = $(GATE_FLOW_WORK)/macro/goltick_gate_delay_fast.lib
export ADDITIONAL_TYP_LIBS = $(GATE_FLOW_WORK)/macro/goltick_gate_delay_slow.lib
export CORNERS = slow fast

export DIE_AREA = 0 0 112.32 94.5
export CORE_AREA = 17.76 18.9 94.56 75.6
export MAKE_TRACKS = $(GATE_FLOW_ROOT)/flow/make_tracks.tcl
export MACRO_PLACE_HALO = 0.48 0.42
export POST_MACRO_PLACE_TCL = $(GATE_FLOW_ROOT)/flow/place_delay.tcl
export TAPCELL_TCL = $(GATE_FLOW_ROOT)/flow/tapcell.tcl
export PLACE_DENSITY = 0.30

# the kit's fanout limit of 8 binds the tree too; no delay buffers balance the counter's gated branch, as
# CLK_EN is timed against CLK at the port
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -distance_between_buffers 60 -sink_clustering_size 8
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02

# no decap cells in the fill: placed before detailed routing, the fill is clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export FASTROUTE_TCL = $(GATE_FLOW_ROOT)/flow/fastroute.tcl

export SKIP_LAST_GASP = 1
export USE_FILL = 1
