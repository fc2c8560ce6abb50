# Summer layout, its picture and its own sign-off

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SUMMER_GDS := $(BUILD)/layout/rx_summer.gds

.PHONY: layout layout_plot summer_signoff

layout: $(SUMMER_GDS)

$(SUMMER_GDS): layout/rx_summer.py
	@mkdir -p $(dir $@)
	$(KLAYOUT_PYTHON) layout/rx_summer.py $@

layout_plot: $(SUMMER_GDS)
	$(KLAYOUT_PYTHON) doc/plots/layout.py $(SUMMER_GDS) doc/plots/summer_layout.png

summer_signoff: $(SUMMER_GDS)
	signoff run signoff/summer.toml
