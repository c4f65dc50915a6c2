Design review of wander-rom
===========================

The plan (architecture, "Top level" to "Corners") was reviewed before design work by reviewers
who had only the specification and the plan; a second reading of the plan found three more
cases (S1-S3). The first cut was then reviewed on its own runs (F1-F6), and the re-planned read
window by one more reviewer (D1-D5). What the extracted runs of the drawn rom_sa and rom_timing
found is listed the same way (L1-L4), and so is the review of the drawn core's energy and read
margin (E1-E11) with the budgets that followed it (G1-G5). Each row gives the failing case, its severity, the fix
taken, and the run or test that covers it. A row whose covering figure is not met yet is also on
signoff/pending.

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
     - DONE latch in ``rom_timing`` reset by PRE_N low in every precharge; the replica
       enables are START.!DONE and SAE needs DONE_N low (DONE latched while START is high) and
       a quarter-size copy of the wordline-off path low; a disabled cycle has no START, so
       precharge stays on and no SAE fires. PRE_N is START buffered.
     - macro bench: ``benches/macro_post.tcl`` counts an SAE edge before the replica enable
       (RWE0), a missing SAE,
       an SAE in a disabled cycle and a DOUT that moves in a disabled cycle as bit errors; the
       train has two disabled cycles (``tb/macro_drv.sv``); tests in
       ``tests/test_macro_post.tcl``.
   * - R2
     - Trim ladder against read margin and swing spread: steps of 1.40-1.45 leave 20-28 mV
       of margin; the example ladder had 7 values for 8 codes.
     - serious
     - Seven replica lines in ``rom_timing`` (cells, and cells under always-on cells), shared
       by the codes through ``spice/rom_trimdec.spice``; three sets were tried
       (doc/notes/ladder_steps.md).
     - ``benches/ladder.sp`` prints every swing step k(c) at each corner; the project rows
       ``ladder_k_min`` / ``ladder_k_max`` hold the landing codes 2-5 to [1.50, 1.56]. Not
       met at every corner: see signoff/pending.
   * - R3
     - Bitline load set by the code: a column of 16 stored 0s carries more drain than the light
       columns the reference row tests.
     - serious
     - ``rom/gen_array.tcl`` pads every bitline with contacted off devices to 17 drains and
       gives each bitline the same capacitor; RBL's capacitance is set by its own capacitor.
     - ``tests/test_gen_array.tcl`` counts drains on every bitline for three codes; the
       test code holds an all-0 column (column 0) read by the macro bench.
   * - R4
     - rom_trim and the macro on the same clock edge: negative hold at the macro's flops.
     - serious
     - ``rtl/rom_trim.sv`` launches every macro input from falling-edge flops and samples
       DOUT on a rising edge.
     - ``tb/rom_trim_tb.sv`` (fails on a rising-edge launch); the macro bench at ss_cold and
       ff_hot (search ends without trim_fail); ``flow/rom_trim.tcl`` times rom_trim routed at
       the slow and fast corners with a 5 % derate against the macro's DOUT delay from the
       macro bench (rows ``flow_setup_slack`` and ``flow_hold_slack``). The setup and hold it
       states at the macro's pins come from the macro itself: ``benches/pin_timing.tcl`` at tt,
       ss_cold and ff_hot, written into ``flow/macro_pins.sdc`` by ``make macro-pins`` and held
       to it by rows ``pin_setup_a`` to ``pin_setup_trim``.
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
     - Seven flops (A x6 and the START toggle flop), latches for REF/TRIM/START. The cell is now
       L 1.5 um (slope budget), so energy is again over: see F4.
     - macro bench energy_pj at tt (row energy_tt).
   * - R8
     - Replica wordline lighter than a data wordline: it rises early by a code-dependent time.
     - moderate
     - Each replica line has its own quarter-size driver into four cell gates and a quarter
       of the wordline's wire, behind a copy of the row gate loaded like one; its enable is a
       copy of the PA gate (``rom_timing``).
     - ``benches/ladder.sp`` prints the start skew (start_skew_ps_c*), the intended delay of
       the data wordline behind the replica lines, at every code and corner; what a code- or
       corner-dependent skew does to the window is held by the rows ``ladder_residual_min``
       and ``ladder_residual_max`` (data window less replica window, 0 to 12 %).
   * - R9
     - VREF at power-up low by 65-110 mV during the first codes.
     - moderate
     - Decap split 9:1 between VDD and VSS (``rom_vref``); rom_trim waits 32 cycles.
     - the macro bench ramps the supply from 0 V; the same bench with settled = 1 starts from a
       settled supply, and the two trim codes are compared in doc/notes/r9_settled_start.md.
   * - S1
     - Detector-to-SAE delay is a third of the bitline discharge, not 5 %: a 1.58 pulse step
       raises the swing only 1.28 times.
     - serious
     - The data rows start through WDC, a quarter-size copy of every stage from the detector
       to the wordline driver, so the fixed part of the trip-to-wordline-off path drops out.
     - ``benches/ladder.sp`` prints the residual (residual_c*) at each code; rows
       ``ladder_residual_min`` and ``ladder_residual_max``.
   * - S2
     - trim_force held through reset makes the search pass every code and store code 1.
     - serious
     - TRIM follows the search's code while ready = 0 whatever trim_force is; trim_force acts
       only once ready = 1.
     - ``tb/rom_trim_tb.sv`` case "trim_force held through reset".
   * - S3
     - The swing-step window leaves no room for the offset mean and kick.
     - serious
     - Lower step bound raised to 1.50 in the project's own ladder rows; the SA budget is now
       sigma <= 5 mV, abs(mean) <= 2 mV (see D4).
     - ``benches/ladder.sp`` (k at every code and corner), ``benches/sa_offset.sp``.
   * - F1
     - The read window was set by gate paths, not by the replica: at tt, code 3, the data
       wordline was on for 416 ps while the replica ran 96 ps, and one code gave 50 mV at
       ss_cold and 450 mV at ff_hot.
     - serious
     - Cell 0.42/1.5 um with a bitline capacitor, so a stored 0 falls at most 0.75 mV/ps at
       ff_hot; the detector, PB gate, row gate and driver in the wordline-off path, each
       copied at quarter size in the delayed start (WDC); replica lines of cells and cells
       under always-on cells (doc/notes/replica_stack_dead_time.md).
     - ``benches/ladder.sp`` at every corner: rows ``ladder_slope``,
       ``ladder_replica_window``, ``ladder_trip_to_fall``, ``ladder_residual_min``,
       ``ladder_residual_max``, ``ladder_k_min``, ``ladder_k_max``; macro rows signal_min,
       swing0_largest, swing0_smallest and the swing_spread goal.
   * - F2
     - Lines were driven to VSS and below every read: BL0 -55 mV, RBL -180 mV at tt, code 3.
     - serious
     - Replica lines end with DONE; an RBL restore device on DONE_N; a capacitor on every
       bitline, so an unselected bitline falls no faster than the selected one
       (doc/notes/line_undershoot.md).
     - ``benches/ladder.sp`` rows ``ladder_bl_lowest`` and ``ladder_rbl_lowest`` at every
       corner; the planted fault ``tests/faults/rbl_restore_on_precharge.patch``.
   * - F3
     - The sense amplifier's pair (12/0.4 um, about 40 fF of gate) was larger than the line it
       read: a large kick and 0.8 pJ for four.
     - serious
     - Pair 3.0/1.0 um (``rom_sa``); the line capacitance is on the bitlines.
     - ``benches/sa_offset.sp``, 30 samples at each of the five corners (rows
       sa_offset_sigma, sa_offset_mean, project rows ``sa_sigma_budget``,
       ``sa_mean_budget``); ``make energy-split`` (doc/notes/energy_split.md).
   * - F4
     - Energy 3.56 pJ against 1.5 pJ, with 0.86 pJ unplaced.
     - serious
     - A split by supply branch (``make energy-split``, ``benches/energy_split.sp``) places
       all of it; the parts that are over are in doc/notes/energy_split.md and
       doc/notes/energy.md, with the attempts made.
     - macro row energy_tt; the split run.
   * - F5
     - CI took 65-71 minutes: each macro run took about 15 minutes, and the planted fault
       reran the 64-word train twice.
     - moderate
     - The macro bench's time step is bounded (100 ps under gear, then 1 ns under the
       trapezoidal rule, L4); both circuit faults are aimed at the ladder bench, and the
       bitline capacitor fault also at the model bench at ff_hot alone.
     - the time of ``.ci/run``, stated in the README.
   * - F6
     - ``make regen-array`` on a fresh clone stopped with "cannot write build/rom/expected.txt".
     - moderate
     - The target makes its folder.
     - run on a fresh clone with an empty HOME (``make regen-array``); the planted fault
       ``tests/faults/bitline_capacitor_dropped.patch`` is built with it.
   * - D1
     - Unequal swing steps break the spread: steps of 1.61 and 1.51 give a spread of 2.09.
     - serious
     - Replica line set chosen by simulation of the whole path; three sets tried
       (doc/notes/ladder_steps.md).
     - rows ``ladder_k_min`` and ``ladder_k_max`` (codes 2-5, every corner) and the
       swing_spread goal over the macro runs.
   * - D2
     - A 2 mV/ps stored-0 slope lands ff_hot on code 2 and ss_cold on code 1.
     - serious
     - Cell 0.42/1.5 um, about 47 fF on SL and the selected bitline.
     - row ``ladder_slope``; trim_code printed by the macro bench at every corner and sample.
   * - D3
     - The energy budget left out the longer cell and the replica lines' loads.
     - serious
     - Quarter-size drivers into quarter loads for the replica lines and the copies; the split
       run shows where the energy is.
     - row energy_tt; ``make energy-split``.
   * - D4
     - The offset budget was too loose for the mean: a 7 mV mean costs 14 mV of margin.
     - serious
     - sigma <= 5 mV and abs(mean) <= 2 mV as project rows; RL built as a twin of SL and its
       bitline, capacitor included.
     - ``benches/sa_offset.sp`` rows ``sa_sigma_budget`` and ``sa_mean_budget`` at every
       corner, on the extracted rom_sa; the read_margin_mv goal; row ``rl_sl_cin_match`` of
       ``signoff/rom_sa.toml`` (RL's input capacitance within 1 % of SL's on the drawn cell).
   * - D5
     - The delayed start copied only part of the path it cancels, leaving about 70 ps at
       ss_cold.
     - serious
     - The copy (``rom_timing``) holds the detector, the PB gate, the row gate and the driver,
       each at its load or a quarter-size copy into a quarter load.
     - ``benches/ladder.sp`` rows ``ladder_residual_min`` and ``ladder_residual_max`` at every
       corner.
   * - L1
     - The first drawing of rom_timing put 510 fF of wire on the block, 8 to 29 fF on each
       matched net: at tt the residual was 0.20 to 0.41, SAE came 130 to 203 ps after the
       wordline was off and the steps fell to 1.12-1.35.
     - serious
     - Line drivers beside the column at their own line's height, detector at the column's
       foot, long nets on metal4 (376 fF); enables, STARTB, the SAE path and the copy chain
       resized against the extracted loads; RBL capacitor 1.2 um square
       (doc/notes/layout_timing_wire_load.md).
     - ``benches/ladder.sp`` on the extracted block at every corner (every ladder row); row
       ``replica_window_c2`` of ``signoff/rom_timing.toml``.
   * - L2
     - The drawn rom_sa's crossings (OUTP/OUTN, DP/DN, SL/RL) added -4.4 mV, then +1 to
       +2 mV, of systematic offset; the mean at fs was 2.06 mV.
     - serious
     - Grounded metal3 shields round the output crossing; each pair's tracks mirrored about
       the cell's axis (doc/notes/sa_layout_out_crossing.md, sa_layout_crossings.md).
     - ``benches/sa_offset.sp`` on the extracted cell at every corner (rows
       ``sa_offset_mean``, ``sa_mean_budget``); row ``rl_sl_cin_match``.
   * - L3
     - With both blocks drawn the access time at tt grew from 2.31 to 2.83 ns: START, the
       replica window and the SA's output path each carried their drawn wire.
     - serious
     - START from a dfxtp_4 and an xor2_4; the SA's output inverters, latch and DOUT drivers
       resized on the drawn cell (doc/notes/access_extracted.md, sa_output_delay.md).
     - macro rows ``access_tt`` and ``access_ss_cold`` on the extracted core.
   * - L4
     - One macro run took 15 to 19 minutes on one thread, and CI came near its 40 minutes.
     - moderate
     - The macro bench integrates with the trapezoidal rule under a 1 ns step bound: a third
       fewer iterations for the same figures (doc/notes/macro_bench_runtime.md).
     - the time of ``.ci/run``, stated in the README.
   * - E1
     - The four SAs take 1.31 pJ a read: DP and DN (28 and 22 fF) fall to 0 and are reset every
       read, and the losing output node carries 25 fF.
     - serious
     - Open: rom_sa is rebuilt against its 0.65 pJ budget in its next drawing (pair area kept,
       narrow and long; latch nodes at most 10 fF; small output latch and driver).
     - row ``energy_sa`` (energy split, tt, extracted): 1.31 pJ, on signoff/pending.
   * - E2
     - rom_timing takes 2.25 pJ, 0.76 of it drawn wire: the replica enable drives all seven
       groups, the two copy chains take 0.65 pJ, DONE carries 81 fF, SAE 52 fF, PRE_N 47 fF.
     - serious
     - Open for rom_timing's rebuild (budget 0.60 pJ). PRE_N now carries 19.9 fF of precharge
       and dummy gates (23.2 fF before), and DONE and WDC smaller pb and pa gates.
     - row ``energy_timing`` (energy split, tt, extracted): 2.18 pJ, on signoff/pending.
   * - E3
     - The RBL restore fights the replica cells for about 0.45 ns after the trip.
     - serious
     - Open for rom_timing's rebuild: the replica lines end at the trip and the restore acts
       only once they are off.
     - row ``energy_timing``; row ``ladder_rbl_lowest`` (ladder, every corner).
   * - E4
     - Decode lines swing more than once a read: PB rises again in precharge, PA0 pulses in
       reference reads, PAR swings in data reads.
     - moderate
     - START gates every pa decode, so no pa line rises in precharge; A5 and the pb decode take
       REF, so a reference read moves only PAR and PBREF (doc/notes/predec_lines_in_precharge.md).
     - rows ``predec_line_swings`` and ``predec_line_rises`` (energy split, tt: 2 and 2, from
       falling clock edge to falling clock edge); row ``energy_predec`` (0.22 pJ against 0.10,
       on signoff/pending, doc/notes/decode_energy.md).
   * - E5
     - Kit flops cost energy and access: six dfxtp_1 address flops, a toggle flop and an xor2_4
       for START; clock pin to START 399 ps at tt.
     - serious
     - dlxtn latches open while CLK is low for A, CEN_N and REF, so the row and column decode in
       precharge; START = CLK and the latched enable, from one and2b_2 (``spice/rom_regs.spice``).
     - rows ``access_clk_start_tt`` and ``access_clk_start_ss_cold`` (model bench: 179 and
       279 ps against 200 and 400); row ``energy_latches`` (0.28 pJ against 0.13, on
       signoff/pending); rows ``pin_setup_a`` to ``pin_hold_cen`` (pin timing bench).
   * - E6
     - Static work: the TRIM latches re-latch a static code every read, and the divider draws
       7.5 uA.
     - minor
     - TRIM goes straight to the trim decoder (it changes only in precharge, launched by
       rom_trim on the falling edge); the divider draws 1.47 uA through ten res_high_po units
       0.35 um wide and 122.5 um long.
     - row ``energy_divider`` (0.027 pJ against 0.03); row ``pin_setup_trim`` (the trim
       decoder's delay within the SDC's setup); rows ``vref_noise`` and ``vref_power_up``
       (``benches/vref.sp``).
   * - E7
     - Stacked replica cells make the ladder uneven: a stack counts 0.24 to 0.68 of a cell
       with the window and the corner.
     - serious
     - Open for rom_timing's rebuild: unit cells only on the codes where the first pass falls.
     - rows ``ladder_k_min`` and ``ladder_k_max`` (ladder, every corner), on signoff/pending.
   * - E8
     - The PMOS mux stops passing large swings at 1.62 V, -40 C: codes 4 and 5 flatten.
     - serious
     - MUX_N now switches only when the column changes, so the mux device could grow to
       2.75/0.15 um, whose gates cost energy only then (doc/notes/line_mux_overdrive.md).
     - row ``ladder_sl_swing`` (ladder, every corner): SL's swing at least 0.95 of its bitline's
       at codes 1-4.
   * - E9
     - The effective threshold is 13 % below a tenth of the supply: VREF 170 mV below VDD and RL
       kicked up as PRE_N rises; the read margin was 47.1 mV.
     - serious
     - Precharge devices on every line and on the SA side, a dummy of half their width on PRE
       that takes back their charge, RL's twins of every SL device, decap all to VDD
       (doc/notes/line_sa_reset_restore.md, line_vref_power_up.md).
     - rows ``ladder_threshold`` (VDD less RL at SAE at least 0.097 VDD), ``ladder_vref``
       (VREF within 0.3 % of 0.9 VDD), ``ladder_restore`` (ladder, every corner); goal
       ``read_margin_mv``.
   * - E10
     - SAE late at ss_cold: up to 170 ps after the wordline is off.
     - moderate
     - Open for rom_timing's rebuild (a faster SAE stage within its 25 fF).
     - row ``ladder_sae_after_max``, on signoff/pending.
   * - E11
     - The model lands one code above the macro: it took the replica's settled current and a
       wordline edge loss from a probe on a held line.
     - moderate
     - Replica windows from free discharges at every code, shifted to the path bench's code 3;
       the edge loss from a read of a stored 0 on the macro's own column in the path bench
       (doc/notes/model_landing.md).
     - row ``model_landing`` (model bench, every corner: the macro's eight reference reads at
       the model's first pass and the code below); row ``model_agreement``.
   * - G1
     - A residual budget in per cent cannot hold the wordline's falling edge: steps of
       1.67-1.95.
     - serious
     - Open for rom_timing's rebuild: the residual budgeted in ps as the falling-edge loss
       within +-5 ps. The decode rebuild brought the present residual back to 0.015-0.059.
     - rows ``ladder_residual_min`` and ``ladder_residual_max`` (ladder, every corner).
   * - G2
     - The spread bound fails at the plan's tolerances: steps of 5/3 give a spread of 2.15.
     - serious
     - Open for rom_timing's rebuild: steps of 1.50-1.55 on unit cells.
     - rows ``ladder_k_min`` and ``ladder_k_max``; goal ``swing_spread`` (macro, every corner).
   * - G3
     - Four SAs cannot take 0.40 pJ with a 4 um2 pair: the pair's channel charge alone is
       0.38-0.57 pJ.
     - serious
     - Budget 0.65 pJ; open for rom_sa's rebuild.
     - row ``energy_sa``.
   * - G4
     - rom_timing cannot take 0.40 pJ: the replica's charge to the trip, its cells on until the
       group line falls, and DONE, SAE, PRE_N and the copies.
     - serious
     - Budget 0.60 pJ; open for rom_timing's rebuild.
     - row ``energy_timing``.
   * - G5
     - A shorter cell on a 33 fF line breaks the slope budget; each stored-0 cell draws its
       charge whatever the line's capacitance, so the lines take about 0.21 pJ.
     - moderate
     - Cell 0.42/1.5 um on about 60 fF kept; lines and wordline budgeted at 0.21 and 0.25 pJ.
       Both stay above (0.27 and 0.34 pJ, doc/notes/line_energy.md, decode_energy.md).
     - rows ``energy_precharge`` and ``energy_rowdec`` (on signoff/pending); rows
       ``model_line_slope`` and ``ladder_slope``; row ``energy_tt``.
