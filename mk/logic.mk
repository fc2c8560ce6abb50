# Logic: lint, Icarus tests and the bench that trains the model

LOGIC_RTL := rtl/rx_pkg.sv $(filter-out rtl/rx_pkg.sv,$(sort $(wildcard rtl/*.sv)))
LOGIC_BUILD := $(BUILD)/logic
LOGIC_BENCH := $(LOGIC_BUILD)/logic_bench
LOGIC_PARAMS ?= tests/cases/tt.params
LOGIC_TB_HEADERS := $(wildcard tb/*.hpp) $(wildcard model/src/*.hpp)

.PHONY: lint logic logic_reset logic_units logic_bench logic_synthetic

lint:
	@verilator --lint-only -Wall --quiet --top-module rx_ctrl $(LOGIC_RTL) || \
		{ echo "lint: FAILED, verilator -Wall finds the issues above in rtl/ (top rx_ctrl)"; exit 1; }
	@echo "lint: clean, verilator -Wall on $(words $(LOGIC_RTL)) files of rtl/ with top rx_ctrl"

logic_reset:
	@sh tb/reset_test.sh

logic_units:
	@sh tb/units.sh

# The bench links the model library and the Verilated rx_ctrl that the Makefile builds
$(LOGIC_BUILD)/%.o: tb/%.cpp $(LOGIC_TB_HEADERS) $(VERILATED_STAMP) | $(SETUP_STAMP)
	@test -n "$(VERILATED_STAMP)" || { echo "logic: the Makefile defines no Verilated rx_ctrl"; exit 1; }
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(VERILATED_FLAGS) -Imodel/src -Itb -c $< -o $@

$(LOGIC_BENCH): $(LOGIC_BUILD)/logic_bench.o $(LOGIC_BUILD)/synthetic_params.o $(LIB_OBJ) $(LOGIC_OBJ) $(VERILATED_STAMP)
	$(CXX) $(CXXFLAGS) $(filter %.o,$^) $(VERILATED_LIBS) -pthread -o $@ $(LDLIBS)

$(LOGIC_BUILD)/make_params: $(LOGIC_BUILD)/make_params.o $(LOGIC_BUILD)/synthetic_params.o $(LIB_OBJ)
	$(CXX) $(CXXFLAGS) $(filter %.o,$^) -o $@ $(LDLIBS)

logic_bench: $(LOGIC_BENCH)

# Bench, unit tests and reset test in one run, on the parameter file LOGIC_PARAMS
logic:
	@sh tb/logic.sh $(LOGIC_PARAMS)

# The same on synthetic parameters, for work on the logic before block-run files exist
logic_synthetic: $(LOGIC_BUILD)/make_params
	$(LOGIC_BUILD)/make_params $(LOGIC_BUILD)/synthetic.params
	@sh tb/logic.sh $(LOGIC_BUILD)/synthetic.params
