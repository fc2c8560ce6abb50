# Crossed corners: every block's shortest bench once at each crossing (not run in CI)

CORNERS_BUILD := $(BUILD)/corners
CORNERS_CONFIG := $(CORNERS_BUILD)/crossed.toml
CORNERS_NAMES := ss_cold,ff_hot,ss_passive_low,ff_passive_high
CORNERS_BENCHES := term ctle summer slicer stage_a dfe_loop dff_hold

.PHONY: corners

# The configuration includes the project's own and so the locked corners, rows and
# benches. It adds only its corners and any listed bench that rx.toml lacks, so every
# figure is still judged against its row.
$(CORNERS_CONFIG): signoff/rx.toml mk/corners.mk
	@mkdir -p $(CORNERS_BUILD)
	@{ \
	  echo 'include = "signoff/rx.toml"'; \
	  echo; \
	  echo '[[corner]]'; echo 'name = "ss_cold"'; echo 'process = "ss"'; \
	  echo 'vdd = 1.71'; echo 'temp = -40'; echo 'res = "high"'; echo 'cap = "high"'; echo; \
	  echo '[[corner]]'; echo 'name = "ff_hot"'; echo 'process = "ff"'; \
	  echo 'vdd = 1.71'; echo 'temp = 125'; echo 'res = "low"'; echo 'cap = "low"'; echo; \
	  echo '[[corner]]'; echo 'name = "ss_passive_low"'; echo 'process = "ss"'; \
	  echo 'vdd = 1.71'; echo 'temp = 125'; echo 'res = "low"'; echo 'cap = "low"'; echo; \
	  echo '[[corner]]'; echo 'name = "ff_passive_high"'; echo 'process = "ff"'; \
	  echo 'vdd = 1.89'; echo 'temp = -40'; echo 'res = "high"'; echo 'cap = "high"'; \
	  for bench in $(CORNERS_BENCHES); do \
	    grep -q "^name = \"$$bench\"" signoff/rx.toml || \
	      { echo; echo '[[bench]]'; echo "name = \"$$bench\""; echo "deck = \"benches/$$bench.sp\""; }; \
	  done; \
	} > $@
	@signoff validate $@ > /dev/null || { echo "corners: signoff can't read $@"; exit 1; }

# Two ngspice runs at a time, nominal devices only (the mismatch rows run at tt in CI)
corners: $(CORNERS_CONFIG)
	signoff sim $(CORNERS_CONFIG) $(CORNERS_BENCHES) --corner $(CORNERS_NAMES) --samples 0 -j 2 \
		--out $(CORNERS_BUILD)/run
	@echo "corners: figures in $(CORNERS_BUILD)/run/spec/table.md and values.csv"
