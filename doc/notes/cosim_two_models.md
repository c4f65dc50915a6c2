# Two d_cosim models in one ngspice run

Seen: tb/cosim_check.sp with macro_drv_cosim and rom_trim_cosim, each built by
`ngspice vlnggen` as shipped (ngspice 45, Verilator 5.046).

1. ngspice crashed (SIGSEGV) right after "Warning: Duplicate value 1 in
   cm_irreversible() for instance atrim".  Cause: both instances used the
   default irreversible=1.  Fix: every d_cosim instance gets its own value
   (irreversible=1 for the driver, 2 for rom_trim).

2. Then the run went on but rom_trim never became ready, with no message.
   Cause: vlnggen gives every model the class name Vlng, and d_cosim opens
   each library with RTLD_GLOBAL, so the second library's calls to Vlng bind
   to the first library's code (one model runs in both instances).  Fix:
   mk/logic.mk relinks each .so from vlnggen's objects with -Wl,-Bsymbolic,
   so each library calls its own code.  Shown by the same deck: without the
   relink ready stays 0; with it ready = 1, trim_code = 3, search_cycles = 60.
