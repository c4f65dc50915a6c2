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
xsae DONE START SAE VDD VSS rom_and2
xcopy WLEN WLEN_D VDD VSS rom_tcopy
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
