# Two d_cosim models in one ngspice run

tb/cosim_check.sp runs macro_drv_cosim and rom_trim_cosim, each built by `ngspice vlnggen` as
shipped with ngspice 45 and Verilator 5.046.

At first ngspice crashed with SIGSEGV right after the warning "Duplicate value 1 in
cm_irreversible() for instance atrim". Both instances used the default irreversible=1. Every
d_cosim instance now gets its own value, 1 for the driver and 2 for rom_trim.

The run then went on, but rom_trim never became ready and no message was printed. vlnggen gives
every model the class name Vlng, and d_cosim opens each library with RTLD_GLOBAL, so the second
library's calls to Vlng bind to the first library's code and one model runs in both instances.
mk/logic.mk now relinks each .so from vlnggen's objects with -Wl,-Bsymbolic, so that each
library calls its own code. The same deck shows the difference. Without the relink ready stays
0, and with it ready is 1, trim_code is 3 and search_cycles is 60.
