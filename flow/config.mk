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

# Detailed routing
# Global routing runs pin access, and route.tcl routes the design and repairs its antennas in the
# same step, where new diodes get their access points incrementally. The stock route step would
# run pin access again for the antenna round, so skip_route.tcl only lets it write the database.
export POST_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/route.tcl
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/skip_route.tcl

export OR_SEED = 1

# Stage reports
# The figures come from the final database alone (slack.tcl, design.tcl and the router's own
# report), so the stock timing reports of every stage and the IR drop analysis are left out.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
