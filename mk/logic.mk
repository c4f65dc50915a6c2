# mk/logic.mk: rom_trim, its Icarus benches and its d_cosim models.
# Included by the top Makefile; make runs in the project root.
#
#   logic-test         rom_trim_tb (self-checking) and rom_trim_reset_tb
#   logic, logic-cosim build/cosim/rom_trim_cosim.so, build/cosim/macro_drv_cosim.so
#   logic-cosim-check  tb/cosim_check.sp: both models in one ngspice run
#   logic-clean
#
# d_cosim vectors (one input, one output vector each; a bracket lists the
# most significant bit first):
#
#   rom_trim_cosim in  i[16:0]          rom_trim_cosim out o[15:0]
#     i[16]    clk                        o[15:10] m_a[5:0]    (macro A)
#     i[15]    rst_n                      o[9]     m_cen_n     (macro CEN_N)
#     i[14]    cen_n                      o[8]     m_ref       (macro REF)
#     i[13]    trim_force                 o[7:5]   m_trim[2:0] (macro TRIM)
#     i[12:7]  addr[5:0]                  o[4]     ready
#     i[6:4]   trim_in[2:0]               o[3:1]   trim_code[2:0]
#     i[3:0]   dout[3:0]  (macro DOUT)    o[0]     trim_fail
#
#   macro_drv_cosim in i[1:0]           macro_drv_cosim out o[12:0]
#     i[1]     clk                        o[12]    rst_n
#     i[0]     ready                      o[11]    cen_n
#                                         o[10:5]  addr[5:0]
#                                         o[4]     trim_force
#                                         o[3:1]   trim_in[2:0]
#                                         o[0]     train_done
#
# Two models in one ngspice run: vlnggen names every model's class Vlng, and
# d_cosim loads each library RTLD_GLOBAL, so the second library would run
# the first one's code; each .so is relinked here with -Bsymbolic.  Every
# d_cosim instance also needs its own irreversible= value (a shared value
# crashes ngspice 45).  See doc/notes/cosim_two_models.md.

LOGIC_IVERILOG  ?= iverilog
LOGIC_VVP       ?= vvp
LOGIC_NGSPICE   ?= ngspice
LOGIC_CXX       ?= g++
LOGIC_BUILD     := build/logic
LOGIC_COSIM     := build/cosim
LOGIC_RTL       := rtl/rom_trim.sv
LOGIC_SO        := $(LOGIC_COSIM)/rom_trim_cosim.so $(LOGIC_COSIM)/macro_drv_cosim.so
# figures tb/cosim_check.sp must print (search stops at code 2: trim_code 3)
LOGIC_CHECK_EXP := meas_missing=0 ready=1 trim_code=3 trim_fail=0 train_done=1 \
                   search_cycles=60 train_cycles=67 first_read_cycles=2 m_a_end=63

.PHONY: logic logic-test logic-cosim logic-cosim-check logic-clean

# ---- Icarus benches --------------------------------------------------
$(LOGIC_BUILD)/%.vvp: tb/%.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -g2012 -Wall -Wno-timescale -o $@ $(LOGIC_RTL) $<

logic-test: $(LOGIC_BUILD)/rom_trim_tb.vvp $(LOGIC_BUILD)/rom_trim_reset_tb.vvp
	@rc=0; \
	$(LOGIC_VVP) -n $(LOGIC_BUILD)/rom_trim_tb.vvp || rc=1; \
	$(LOGIC_VVP) -n $(LOGIC_BUILD)/rom_trim_reset_tb.vvp | tee $(LOGIC_BUILD)/rom_trim_reset_tb.log; \
	grep -qx 'reset_unknowns = 0' $(LOGIC_BUILD)/rom_trim_reset_tb.log || rc=1; \
	exit $$rc

# ---- d_cosim models (Verilator through ngspice vlnggen) ---------------
# $(1): wrapper name (its .v names the library); $(2): sources, wrapper first.
# vlnggen writes NAME_obj_dir and NAME.so into its working folder.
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
