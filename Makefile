# wander-rom: build everything from source, run the project's tests and the sign-off.
#   make          netlist the leaf cells, generate the array, build the logic's co-simulation models
#   make check    the project's own tests, then `signoff run` on each configuration in signoff/
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
CODE := tests/cases/test_code.txt

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
LEAF_NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(LEAVES))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all leaves array check test signoff clean
all: leaves array logic

# xschem wants a .xschem folder under HOME; runs that start together need undo in memory
leaves: $(LEAF_NETLISTS)
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(BUILD)/xhome/.xschem
	HOME=$(abspath $(BUILD)/xhome) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(BUILD)/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# the array netlist is committed beside its generator; the expected data is built
array: $(BUILD)/rom/expected.txt
$(BUILD)/rom/expected.txt: rom/gen_array.tcl $(CODE)
	@mkdir -p $(BUILD)/rom
	tclsh rom/gen_array.tcl $(CODE) $(BUILD)/rom/rom_array.spice $@
	@# the committed netlist must be the generator's output (its header names its own path)
	@diff -q <(grep -v '^\*   tclsh' $(BUILD)/rom/rom_array.spice) <(grep -v '^\*   tclsh' spice/rom_array.spice) >/dev/null || \
	  { echo "spice/rom_array.spice differs from the generator's output: run make regen-array"; rm -f $@; exit 1; }

.PHONY: regen-array
regen-array:
	tclsh rom/gen_array.tcl $(CODE) spice/rom_array.spice $(BUILD)/rom/expected.txt

include mk/logic.mk

test: all
	tclsh tests/test_gen_array.tcl
	tclsh tests/test_macro_post.tcl
	tclsh tests/test_macro_measure.tcl
	tclsh tests/test_ladder_measure.tcl
	$(MAKE) logic-test
	$(MAKE) logic-cosim-check

signoff: all
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

check: test signoff

clean:
	rm -rf $(BUILD)
