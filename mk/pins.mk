PINS_DIR     := $(BUILD)/macro_pins
PINS_CORNERS := tt ss_cold ff_hot
PINS_COMMA   := ,
PINS_EMPTY   :=
PINS_SPACE   := $(PINS_EMPTY) $(PINS_EMPTY)

.PHONY: macro-pins

# the macro pins' setup and hold at three corners on the sign-off netlists, then the flow's
# constraints from them; the bench's own check against the old constraints may fail here, so
# the run's status is left to the generator, which needs every figure
macro-pins: all
	rm -rf $(PINS_DIR)
	-signoff sim signoff/wander_rom.toml pin_timing --corner $(subst $(PINS_SPACE),$(PINS_COMMA),$(PINS_CORNERS)) \
	  -j 2 --out $(PINS_DIR)
	tclsh flow/macro_pins.tcl flow/macro_pins.sdc \
	  $(foreach c,$(PINS_CORNERS),$(PINS_DIR)/spec/pin_timing/$c/command.log)
