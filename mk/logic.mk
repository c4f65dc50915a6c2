LOGIC_IVERILOG  ?= iverilog
LOGIC_VVP       ?= vvp
LOGIC_NGSPICE   ?= ngspice
LOGIC_CXX       ?= g++
LOGIC_BUILD     := build/logic
LOGIC_COSIM     := build/cosim
LOGIC_RTL       := rtl/rom_trim.sv
LOGIC_SO        := $(LOGIC_COSIM)/rom_trim_cosim.so $(LOGIC_COSIM)/macro_drv_cosim.so
# cosim check figures, the search stopping at code 2
LOGIC_CHECK_EXP := meas_missing=0 ready=1 trim_code=3 trim_fail=0 train_done=1 \
                   search_cycles=60 train_cycles=67 first_read_cycles=2 m_a_end=63

.PHONY: logic logic-test logic-cosim logic-cosim-check logic-clean

# icarus benches
$(LOGIC_BUILD)/%.vvp: tb/%.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -g2012 -Wall -Wno-timescale -o $@ $(LOGIC_RTL) $<

# the reset test and the search bench around the model, as signoff runs them
logic-test: $(LOGIC_BUILD)/rom_trim_tb.vvp $(BUILD)/rom/expected.txt
	@p=0; f=0; \
	if $(LOGIC_VVP) -n $(LOGIC_BUILD)/rom_trim_tb.vvp; then p=$$((p+1)); else f=$$((f+1)); fi; \
	SIGNOFF_DIR=$(LOGIC_BUILD) bash benches/logic.sh > $(LOGIC_BUILD)/logic_sh.log; r=$$?; \
	cat $(LOGIC_BUILD)/logic_sh.log; \
	if [ $$r -ne 0 ]; then f=$$((f+1)); echo "benches/logic.sh exited $$r"; fi; \
	for e in 'reset_unknowns = 0' 'failures = 0'; do \
	  if grep -qx "$$e" $(LOGIC_BUILD)/logic_sh.log; then p=$$((p+1)); \
	  else f=$$((f+1)); echo "expected $$e"; fi; \
	done; \
	echo "$$p passed, $$f failed"; test $$f -eq 0

# d_cosim models
# vlnggen names every model's class Vlng and d_cosim loads each library RTLD_GLOBAL, so a second
# library would run the first one's code. Relink each one with -Bsymbolic to keep its own.
define LOGIC_VLNGGEN
	@mkdir -p $(@D)
	rm -rf $(@D)/$(1)_obj_dir $(@D)/$(1).so
	cd $(@D) && $(LOGIC_NGSPICE) vlnggen $(abspath $(2)) > $(1).vlnggen.log 2>&1
	@test -f $(@D)/$(1).so || { cat $(@D)/$(1).vlnggen.log; echo "vlnggen made no $(1).so"; exit 1; }
	cd $(@D) && $(LOGIC_CXX) -shared -Wl,-Bsymbolic \
	  $(addprefix $(1)_obj_dir/,verilator_shim.o verilated.o verilated_threads.o Vlng__ALL.a) \
	  -pthread -lpthread -o $(1).so
endef

$(LOGIC_COSIM)/rom_trim_cosim.so: tb/rom_trim_cosim.v $(LOGIC_RTL)
	$(call LOGIC_VLNGGEN,rom_trim_cosim,tb/rom_trim_cosim.v $(LOGIC_RTL))

$(LOGIC_COSIM)/macro_drv_cosim.so: tb/macro_drv_cosim.v tb/macro_drv.sv
	$(call LOGIC_VLNGGEN,macro_drv_cosim,tb/macro_drv_cosim.v tb/macro_drv.sv)

logic logic-cosim: $(LOGIC_SO)

logic-cosim-check: $(LOGIC_SO)
	@mkdir -p $(LOGIC_BUILD)
	$(LOGIC_NGSPICE) -b tb/cosim_check.sp > $(LOGIC_BUILD)/cosim_check.log 2>&1
	@grep -E '^[a-z_]+ = ' $(LOGIC_BUILD)/cosim_check.log
	@p=0; f=0; for e in $(LOGIC_CHECK_EXP); do \
	  n=$${e%%=*}; v=$${e#*=}; \
	  if grep -qx "$$n = $$v" $(LOGIC_BUILD)/cosim_check.log; then p=$$((p+1)); \
	  else f=$$((f+1)); echo "expected $$n = $$v"; fi; \
	done; echo "$$p passed, $$f failed"; test $$f -eq 0

logic-clean:
	rm -rf $(LOGIC_BUILD) $(LOGIC_COSIM)
