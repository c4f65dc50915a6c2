* rom_timing: the replica timing path (hand-written SPICE over leaf cells).
*
* START (rises once per enabled read, after the address flops and predecode have settled;
* falls when the clock falls) opens the read:
*   PRE_N = START, buffered: precharge off for the read, on again when START falls.
*   WLEN  = START.DONE_N  -> replica path: nand3, inv (a copy of the PB predecode stage),
*                            rom_rdrv x6 (copy of the row gate + scaled driver) -> RWLA..F
*                         -> rom_tcopy (copy of detector + latch + SAE gate) -> WLEN_D, which
*                            starts the data wordline through the real predecode and row gate.
*   The selected replica groups discharge RBL; the detector trips near VDD/2 and sets DONE:
*   WLEN falls (wordline ends) and SAE = START.DONE rises.
*   When the clock falls START falls: SAE falls, precharge restores RBL, PRE resets DONE.
* A disabled cycle has no START: no wordline, no SAE, precharge stays on (design review R1).
.subckt rom_timing START GA GB GC GD GE GF PRE_N WLEN_D SAE RBL VDD VSS
xpre START PRE_N VDD VSS rom_predrv
* replica bitline: precharge device as on a data bitline, detector and DONE latch
xrpc RBL PRE_N VDD rom_pre
xdet RBL PRE_N DONE DONE_N VDD VSS rom_det
xwlen DONE_N START WLEN VDD VSS rom_and2
* SAE waits for DONE through a copy of part of the wordline-off path (the PB predecode stage
* and the row gate with a wordline driver). It still fires before the data wordline is fully
* off (the ladder bench prints SAE less the wordline's fall, sae_after_wl_off_ps, negative in
* this cut), so the bitlines are still moving while the sense amplifiers resolve; a full copy
* of the wordline-off path freezes the swing but, with this array's fast bitlines, makes the
* swing too large for the ladder to matter (doc/notes/replica_window.md).
xdl1 DONE VDD DL1 VDD VSS rom_nand2
xdl2 DL1 DL2 VDD VSS rom_inv
xdl3 DL2 VDD VDD DL3 VDD VSS rom_nand3
xdl4 DL3 DL4 VDD VSS rom_inv
xdl5 DL4 VDD DL5 VDD VSS rom_nand2
xdl6 DL5 DONE_L VDD VSS rom_wldrv
xsae DONE_L START SAE VDD VSS rom_and2
* Data wordline enable WLEN_D = WLEN . (WLEN delayed). The delayed branch copies what the
* read path adds between the replica's trip and the end of the data wordline that is not in
* the data wordline's own start: the PB predecode stage and the row gate with its driver
* (they turn the wordline off after DONE), then rom_tcopy (detector NAND, AND gate). The AND
* with WLEN itself ends the data wordline two gates after WLEN falls.
xwd1 WLEN VDD VDD WD1 VDD VSS rom_nand3
xwd2 WD1 WD2 VDD VSS rom_inv
xwd3 WD2 VDD WD3 VDD VSS rom_nand2
xwd4 WD3 WD4 VDD VSS rom_wldrv
xcopy WD4 WD VDD VSS rom_tcopy
xwld WLEN WD WLEN_D VDD VSS rom_and2
* replica wordline path, matched in depth to WLEN_D -> PB -> row gate -> WL
xr1 WLEN VDD VDD RN1 VDD VSS rom_nand3
xr2 RN1 RWLEN VDD VSS rom_inv
xga RWLEN GA RWLA VDD VSS rom_rdrv
xgb RWLEN GB RWLB VDD VSS rom_rdrv
xgc RWLEN GC RWLC VDD VSS rom_rdrv
xgd RWLEN GD RWLD VDD VSS rom_rdrv
xge RWLEN GE RWLE VDD VSS rom_rdrv
xgf RWLEN GF RWLF VDD VSS rom_rdrv
xrep RBL RWLA RWLB RWLC RWLD RWLE RWLF VSS rom_replica
* wire estimates: RBL as a data bitline (17 cell pitches of met1 at 0.1 fF/um, ~1 um pitch,
* plus ~10 um to the detector); each group line ~6 um of poly/met1
Cw_RBL RBL VSS 2.7f
Cw_RWLA RWLA VSS 0.6f
Cw_RWLB RWLB VSS 0.6f
Cw_RWLC RWLC VSS 0.6f
Cw_RWLD RWLD VSS 0.6f
Cw_RWLE RWLE VSS 0.6f
Cw_RWLF RWLF VSS 0.6f
.ends rom_timing
