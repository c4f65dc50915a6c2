CROSSINGS_DIR     ?= $(BUILD)/crossings
CROSSING_MINUTES  ?= 30
CROSSING_JOBS     ?= 3
ENERGY_DIR        := $(BUILD)/energy_split

# a setting is name:process:vdd:temp:res:cap, a bench deck:seed (seed 0: no mismatch)
CROSSING_SETTINGS ?= ss_cold_rclow:ss:1.62:-40:low:low \
                     ff_hot_1v62_rclow:ff:1.62:125:low:low \
                     ff_hot_rchigh:ff:1.98:125:high:high \
                     ss_cold_1v98_rchigh:ss:1.98:-40:high:high
CROSSING_BENCHES  ?= ladder:0 sa_offset:1 rowdec:0

field = $(word $(1),$(subst :, ,$(2)))
crossing_runs = $(foreach b,$(CROSSING_BENCHES),$(foreach s,$(CROSSING_SETTINGS),\
  benches/$(call field,1,$b).sp $(wordlist 2,6,$(subst :, ,$s)) $(call field,2,$b) \
  $(CROSSINGS_DIR)/$(call field,1,$b)/$(call field,1,$s) $(CROSSING_MINUTES);))
crossing_dirs = $(foreach b,$(CROSSING_BENCHES),$(foreach s,$(CROSSING_SETTINGS),\
  $(call field,1,$b)/$(call field,1,$s)))

.PHONY: crossings energy-split

# every run goes ahead when one fails; the target fails after the summary if any did
crossings: leaves array
	@rm -rf $(CROSSINGS_DIR); mkdir -p $(CROSSINGS_DIR)
	@{ git rev-parse HEAD; git status --short; } > $(CROSSINGS_DIR)/source.txt
	@start=$$(date +%s); \
	printf '%s\n' '$(crossing_runs)' | tr ';' '\n' | sed 's/^ *//;/^$$/d' | \
	  xargs -P $(CROSSING_JOBS) -L 1 tclsh benches/plain_run.tcl || true; \
	echo "wall $$(( $$(date +%s) - start )) s" > $(CROSSINGS_DIR)/wall.txt
	@cd $(CROSSINGS_DIR) && for d in $(crossing_dirs); do \
	  st=$$(cat $$d/status 2>/dev/null || echo 'failed: the driver wrote no status'); \
	  echo "$$d: $$st ($$(cat $$d/elapsed 2>/dev/null || echo '?') s)"; \
	  sed 's/^/    /' $$d/figures.txt 2>/dev/null; \
	done > summary.txt; cat summary.txt wall.txt
	@! grep -q ': failed' $(CROSSINGS_DIR)/summary.txt

energy-split: leaves array
	@rm -rf $(ENERGY_DIR)
	@start=$$(date +%s); \
	tclsh benches/plain_run.tcl benches/energy_split.sp tt 1.8 27 nom nom 0 $(ENERGY_DIR)/tt 60; \
	rc=$$?; echo "wall $$(( $$(date +%s) - start )) s"; \
	cat $(ENERGY_DIR)/tt/figures.txt; test $$rc -eq 0
	@grep -qx 'bit_errors = 0' $(ENERGY_DIR)/tt/figures.txt || \
	  { echo "energy-split: a measured read was wrong, so its energy is not a read's"; exit 1; }

# the logic bench's corner parameters: the model bench at each corner on the sign-off netlists,
# its parameter file copied to tests/cases/model/CORNER.txt; a row that misses does not stop the
# copy, a corner that wrote no parameter file does
MODEL_CASES_DIR := $(BUILD)/model_cases
MODEL_CORNERS   := tt ss_cold ff_hot sf fs
.PHONY: model-cases
model-cases: all
	rm -rf $(MODEL_CASES_DIR)
	-signoff sim signoff/wander_rom.toml model --corner tt,ss_cold,ff_hot,sf,fs -j 5 --out $(MODEL_CASES_DIR)
	@mkdir -p tests/cases/model
	@for c in $(MODEL_CORNERS); do \
	  cp $(MODEL_CASES_DIR)/spec/model/$$c/model_params.txt tests/cases/model/$$c.txt || exit 1; \
	done

# plot records: the macro bench on the schematic at every corner, and the energy split at tt on
# the sign-off netlists (rom_sa and rom_timing extracted); rows that miss do not stop them, a run
# that wrote no figures does
SCHEMATIC_DIR := $(BUILD)/macro_schematic
ENERGY_X_DIR  := $(BUILD)/energy_extracted
.PHONY: macro-schematic energy-split-extracted plots
macro-schematic: all
	rm -rf $(SCHEMATIC_DIR)
	-signoff sim signoff/wander_rom.toml macro --schematic --samples 0 --corner tt,ss_cold,ff_hot,sf,fs \
	  -j 3 --out $(SCHEMATIC_DIR)
	@for c in tt ss_cold ff_hot sf fs; do \
	  grep -q '^bit_errors = ' $(SCHEMATIC_DIR)/spec/macro/$$c/post.log || \
	    { echo "macro-schematic: no figures at $$c"; exit 1; }; \
	done

energy-split-extracted: all
	rm -rf $(ENERGY_X_DIR)
	-signoff sim signoff/wander_rom.toml energy_split --corner tt --out $(ENERGY_X_DIR)
	@grep -qx 'bit_errors = 0' $(ENERGY_X_DIR)/spec/energy_split/tt/run.log || \
	  { echo "energy-split-extracted: no run, or a measured read was wrong"; exit 1; }

# PLOT_RUN: a folder of signoff sim runs (BENCH/CORNER) to plot in place of the sign-off run's
plots:
	python3 doc/plots/plot_figures.py $(PLOT_RUN)

# the crossings again on the sign-off netlists (rom_sa and rom_timing extracted): the blocks that
# are drawn are judged by the ladder bench and the SA offset bench (two mismatch samples), the
# decode and the divider by the rowdec and vref benches
CROSS_X_DIR := $(BUILD)/crossings_extracted
CROSS_X_CFG := $(BUILD)/crossings_config/wander_rom_crossings.toml
.PHONY: crossings-extracted
crossings-extracted: all
	@mkdir -p $(dir $(CROSS_X_CFG))
	{ cat signoff/wander_rom.toml; \
	  for s in $(CROSSING_SETTINGS); do set -- $$(echo $$s | tr : ' '); \
	    printf '\n[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = %s\ntemp = %s\nres = "%s"\ncap = "%s"\n' $$@; \
	  done; } > $(CROSS_X_CFG)
	signoff sim $(CROSS_X_CFG) ladder sa_offset rowdec vref --samples 2 -j 8 --out $(CROSS_X_DIR) \
	  --corner $$(echo $(foreach s,$(CROSSING_SETTINGS),$(call field,1,$s)) | tr ' ' ,)
