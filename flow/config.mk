# ORFS configuration of ccia_ctrl on sky130hd

CTRL_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
CTRL_ROOT := $(patsubst %/,%,$(dir $(CTRL_FLOW)))
CTRL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ccia_ctrl
export DESIGN_NICKNAME = ccia_ctrl
export PLATFORM = sky130hd

# The analog benches simulate this block's transistors at the project's reltol of 1e-4, where
# ngspice switches dfstp_1 on the falling clock edge at ff, 85 C (right at 1e-5). Synthesis
# therefore builds the set flops from reset flops and inverters.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
  sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 sky130_fd_sc_hd__dfbbp_1 sky130_fd_sc_hd__dfbbn_1 \
  sky130_fd_sc_hd__dfbbn_2

export VERILOG_FILES = $(CTRL_ROOT)/rtl/ccia_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_FLOW)/constraint.sdc
export CTRL_SDC = $(CTRL_FLOW)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CTRL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 40 40
export CORE_AREA = 5 5 35 35
export PLACE_DENSITY = 0.5
export PDN_TCL = $(CTRL_FLOW)/pdn.tcl

# Every transistor here is simulated in every transient bench of the amplifier, so we keep the
# block small. Twelve flops need no clock tree of clkbuf_8s and no dummy loads to balance it.
# The ports get no buffers of their own: the inputs are static pins, and repair sizes the drivers
# of hi, lo, freeze and clear for the 50 fF of switch gates that the constraints give them.
export CTS_ARGS = -buf_list sky130_fd_sc_hd__clkbuf_2 -dont_use_dummy_load -repair_clock_nets
export DONT_BUFFER_PORTS = 1

# ABC maps for area, not speed: the 5 us clock leaves over 9 ns of setup slack either way
export ABC_AREA = 1

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_FLOW)/post_cts.tcl

# tie cell padding
export PRE_DETAIL_PLACE_TCL = $(CTRL_FLOW)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(CTRL_FLOW)/padding.tcl
export PRE_CTS_TCL = $(CTRL_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CTRL_FLOW)/padding.tcl

# per-corner report
export POST_FINAL_REPORT_TCL = $(CTRL_FLOW)/corner_report.tcl

export NUM_CORES = 2
