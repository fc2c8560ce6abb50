# rx_ctrl on sky130hd, stock flow, slow and fast Liberty
export DESIGN_NAME = rx_ctrl
export DESIGN_NICKNAME = rx_ctrl
export PLATFORM = sky130hd

# flow/run.sh copies flow/ and rtl/ into the run folder
export VERILOG_FILES = $(DESIGN_DIR)/rtl/rx_pkg.sv \
	$(filter-out $(DESIGN_DIR)/rtl/rx_pkg.sv,$(sort $(wildcard $(DESIGN_DIR)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/rx_ctrl.sdc

# Timing corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Adders go through ABC as gates. Mapped to the kit's full-adder cells, the PRBS checker's
# 16-bit popcount missed the period by 1.3 ns at the slow corner in the synthesised netlist,
# and with ABC's adders the worst register path there has 2.2 ns to spare.
export ADDER_MAP_FILE :=

# Floorplan, placement and routing
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.50
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export POST_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/antenna.tcl

# Detailed routing
# Pin access takes about eight CPU minutes here. Global routing runs it and stores the access
# points, and the router reuses them instead of running it again. The stock antenna round would
# reroute with the same arguments and fail on its new diodes, so antenna.tcl runs that round.
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 \
	-drc_report_iter_step 5 -no_pin_access
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/antenna.tcl

export OR_SEED = 1
