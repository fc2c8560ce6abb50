# Pohdri receiver: build, lane run and checks

CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
CXXFLAGS += -isystem /usr/include/eigen3
LDLIBS += -lfftw3
BUILD := build
SETUP_STAMP := $(BUILD)/.setup

LIB_SRC := $(wildcard model/src/*.cpp)
LIB_OBJ := $(LIB_SRC:model/src/%.cpp=$(BUILD)/model/%.o)
TOOLS := $(patsubst model/tools/%.cpp,$(BUILD)/bin/%,$(wildcard model/tools/*.cpp))
TESTS := $(patsubst model/tests/%.cpp,$(BUILD)/tests/%,$(wildcard model/tests/test_*.cpp))

.PHONY: all lane check unit clean setup plots

all: $(SETUP_STAMP) $(TOOLS) $(TESTS)

setup: $(SETUP_STAMP)

$(SETUP_STAMP): tools/setup.sh
	bash tools/setup.sh
	mkdir -p $(BUILD) && touch $@

$(BUILD)/model/%.o: model/src/%.cpp $(wildcard model/src/*.hpp) | $(SETUP_STAMP)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel/src -c $< -o $@

$(BUILD)/bin/%: model/tools/%.cpp $(LIB_OBJ) $(wildcard model/src/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel/src $< $(LIB_OBJ) -o $@ $(LDLIBS)

$(BUILD)/tests/%: model/tests/%.cpp $(LIB_OBJ) $(wildcard model/src/*.hpp) model/tests/check.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel/src -Imodel/tests $< $(LIB_OBJ) -o $@ $(LDLIBS)

unit: $(TESTS)
	@status=0; for test in $(TESTS); do $$test || status=1; done; exit $$status

clean:
	rm -rf $(BUILD)

# lane at the typical corner
LANE_DIR := $(BUILD)/signoff/rx.sim.lane/spec/lane/tt

# signoff sim exits non-zero while a lane row has no figure yet (model agreement),
# so the lane's own figures decide here
lane: $(SETUP_STAMP) all
	-signoff sim signoff/rx.toml lane --corner tt
	@grep -q '^errors = ' $(LANE_DIR)/command.log || { echo "lane: no figures in $(LANE_DIR)/command.log"; exit 1; }
	@grep -E '^(bits|errors|eye_summer_mv|energy_pj_bit) = ' $(LANE_DIR)/command.log
	python3 doc/plots/eye.py $(LANE_DIR)/eye.csv $(BUILD)/lane_eye_tt.png
	@echo "eye plot: $(BUILD)/lane_eye_tt.png"

# unit tests, the whole signoff run, the pending list
check: $(SETUP_STAMP) all
	$(MAKE) --no-print-directory unit
	@status=0; signoff run signoff/rx.toml || status=$$?; \
	python3 tools/bench_times.py $(BUILD)/signoff/rx; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# committed plots
plots: $(SETUP_STAMP) all
	@mkdir -p $(BUILD)/plots
	$(BUILD)/bin/rxchannel --loss model/channels/cable.chan > $(BUILD)/plots/cable.loss
	$(BUILD)/bin/rxchannel --loss model/channels/board.chan > $(BUILD)/plots/board.loss
	python3 doc/plots/channel_loss.py

# parts with rules of their own
include $(wildcard mk/*.mk)
