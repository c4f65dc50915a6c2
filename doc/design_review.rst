Design review of wander-rom
===========================

The plan (architecture, "Top level" to "Corners") was reviewed before design work by reviewers
who had only the specification and the plan; a second reading of the plan found three more
cases (S1-S3). Each row: the failing case, its severity, the fix taken, and the run or test
that covers it. "Not yet run" means the covering run exists as a bench or row but has not
produced a passing figure yet; such rows are also on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Sense enable from one SR latch and the clock: on back-to-back reads SAE is high before
       the new read's set lands; in a disabled cycle SAE stays high and DOUT becomes 1111.
     - serious
     - DONE latch (``rom_det``) reset by PRE_N low in every precharge; SAE = START.DONE and
       WLEN = START.DONE_N (``rom_timing``); a disabled cycle has no START, so precharge stays
       on and no SAE fires. PRE_N is START buffered. SAE waits for DONE through a copy of the
       PB stage and row gate (DONE_L).
     - macro bench: ``benches/macro_post.tcl`` counts an SAE edge before WLEN, a missing SAE,
       an SAE in a disabled cycle and a DOUT that moves in a disabled cycle as bit errors; the
       train has two disabled cycles (``tb/macro_drv.sv``); tests in
       ``tests/test_macro_post.tcl``.
   * - R2
     - Trim ladder against read margin and swing spread: steps of 1.40-1.45 leave 20-28 mV
       of margin; the example ladder had 7 values for 8 codes.
     - serious
     - Replica groups in quarter-cell units (``rom_replica``: 16, 16, 8, 4, a 2-stack, a
       4-stack), eight sums 46.1 ... 2.1 with nominal steps 1.48-1.62
       (``spice/rom_trimdec.spice``).
     - ``benches/ladder.sp`` prints every swing step k(c) at each corner; the project rows
       ``ladder_k_min`` / ``ladder_k_max`` hold the landing codes 2-5 to [1.50, 1.64]. Not
       met yet: see signoff/pending.
   * - R3
     - Bitline load set by the code: a column of 16 stored 0s carries more drain than the light
       columns the reference row tests.
     - serious
     - ``rom/gen_array.tcl`` pads every bitline with contacted off devices to 17 drains;
       ``rom_replica`` gives RBL 17 drains too.
     - ``tests/test_gen_array.tcl`` counts drains on every bitline for three codes; the
       test code holds an all-0 column (column 0) read by the macro bench.
   * - R4
     - rom_trim and the macro on the same clock edge: negative hold at the macro's flops.
     - serious
     - ``rtl/rom_trim.sv`` launches every macro input from falling-edge flops and samples
       DOUT on a rising edge.
     - ``tb/rom_trim_tb.sv`` (fails on a rising-edge launch); the macro bench at ss_cold and
       ff_hot (search ends without trim_fail). The flow's SDC is not built yet.
   * - R5
     - WLEN and RWL did not wait for the address decode: on a row change the old row stays on.
     - serious
     - START = TQ xor TL: a kit toggle flop of the address flops' kind and a latch, so START
       rises one flop clock-to-Q plus a gate after the edge, like the addresses; the data
       wordline then goes through the predecoder and row gate.
     - macro bench: the train changes row every fourth word; swing0_min_mv and signal_mv
       over all 64 words at every corner.
   * - R6
     - Sense-amplifier kickback pulls a floating SL down 70-270 mV against a stiff VREF.
     - serious
     - Each SA compares SL with RL, a dummy line built like SL+BL (``rom_refline``), sampled
       from VREF in precharge and floating in the read. Departure: precharge sits on SL (the
       bitlines recharge through the all-on mux), and ``rom_rlpre`` holds twins of SL's
       precharge device and of the three unselected mux devices, so RL takes the same load
       and the same turn-off charge (doc/notes/sa_refline_twin.md).
     - ``benches/sa_offset.sp``: SL floating on its bitline load, RL on its dummy line; the
       kick shows in the mean (row sa_offset_mean). The read-start difference of SL and RL
       (3-27 mV, SL higher) is still open and on signoff/pending with signal_min.
   * - R7
     - Energy: 11 flops and long cells break 1.5 pJ.
     - serious
     - Seven flops (A x6 and the START toggle flop), latches for REF/TRIM/START, cells L 0.5 um.
     - macro bench energy_pj at tt (row energy_tt).
   * - R8
     - Replica wordline lighter than a data wordline: it rises early by a code-dependent time.
     - moderate
     - Departure from the plan: each replica group has its own line (selection by gate, no
       switch in the discharge path), padded to 4 gate-equivalents and driven by a driver
       scaled to that load (``rom_rdrv``); see doc/notes/replica_group_lines.md.
     - ``benches/ladder.sp`` prints the WL-to-RWL skew at every code (skew_ps_c*).
   * - R9
     - VREF at power-up low by 65-110 mV during the first codes.
     - moderate
     - Decap split 9:1 between VDD and VSS (``rom_vref``); rom_trim waits 32 cycles.
     - the macro bench ramps the supply from 0 V. The one-off comparison with a settled-supply
       start is not run yet.
   * - S1
     - Detector-to-SAE delay is a third of the bitline discharge, not 5 %: a 1.58 pulse step
       raises the swing only 1.28 times.
     - serious
     - The data wordline starts through WLEN . (WLEN delayed by copies of the PB stage, the
       row gate, the detector NAND and the AND gate: ``rom_tcopy``), so the detector-to-SAE
       delay drops out of the swing, and ends two gates after WLEN falls.
     - ``benches/ladder.sp`` prints the residual (resid_ps_c*) and tL (tl_ps_c*) at each code.
       The residual still moves with the replica slope: see doc/notes/replica_window.md.
   * - S2
     - trim_force held through reset makes the search pass every code and store code 1.
     - serious
     - TRIM follows the search's code while ready = 0 whatever trim_force is; trim_force acts
       only once ready = 1.
     - ``tb/rom_trim_tb.sv`` case "trim_force held through reset".
   * - S3
     - The swing-step window leaves no room for the offset mean and kick.
     - serious
     - Lower step bound raised to 1.50 in the project's own ladder rows; the SA budget is
       sigma <= 4 mV, abs(mean) <= 5 mV (``rom_sa``).
     - ``benches/ladder.sp`` (k at every code and corner), ``benches/sa_offset.sp``.
