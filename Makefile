SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
CODE := tests/cases/test_code.txt

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
LEAF_NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(LEAVES))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all leaves array layout check test signoff clean
all: leaves array layout logic

# xschem wants a .xschem folder under HOME; runs that start together need undo in memory
leaves: $(LEAF_NETLISTS)
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(BUILD)/xhome/.xschem
	HOME=$(abspath $(BUILD)/xhome) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(BUILD)/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# array netlist and expected data
array: $(BUILD)/rom/expected.txt
$(BUILD)/rom/expected.txt: rom/gen_array.tcl $(CODE)
	@mkdir -p $(BUILD)/rom
	tclsh rom/gen_array.tcl $(CODE) $(BUILD)/rom/rom_array.spice $@
	@cmp -s $(BUILD)/rom/rom_array.spice spice/rom_array.spice || \
	  { echo "spice/rom_array.spice differs from the generator's output: run make regen-array"; rm -f $@; exit 1; }

.PHONY: regen-array
regen-array:
	@mkdir -p $(BUILD)/rom
	tclsh rom/gen_array.tcl $(CODE) spice/rom_array.spice $(BUILD)/rom/expected.txt

# drawn blocks: each layout/CELL.tcl is run by Magic in build/layout and writes CELL.gds there
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard layout/*.tcl))
layout: $(LAYOUTS)
$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && rm -f $*.gds && \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null > $*.magic.log 2>&1 || \
	  { tail -20 $*.magic.log; exit 1; }
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; tail -20 $(BUILD)/layout/$*.magic.log; exit 1; }

include mk/logic.mk
include mk/flow.mk
include mk/outside_ci.mk
include mk/pins.mk

# project tests
test: all
	tclsh tests/test_gen_array.tcl
	tclsh tests/test_macro_post.tcl
	tclsh tests/test_macro_measure.tcl
	tclsh tests/test_ladder_measure.tcl
	tclsh tests/test_rowdec_measure.tcl
	tclsh tests/test_line_swings.tcl
	tclsh tests/test_model_post.tcl
	tclsh tests/test_pin_timing.tcl
	$(MAKE) logic-test
	$(MAKE) logic-cosim-check

signoff: all
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

check: test signoff

clean:
	rm -rf $(BUILD)
