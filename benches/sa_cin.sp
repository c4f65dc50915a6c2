sa_cin: rom_sa input capacitance of SL and RL in precharge
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vsae SAE 0 0
* both inputs at the level that RL samples; one input carries the ac test signal at a time
Vsl SL 0 dc {0.9*vdd} ac 1
Vrl RL 0 dc {0.9*vdd} ac 0
Xsa SL RL SAE DOUT VDD VSS rom_sa
Cw_DOUT DOUT VSS 5f  $ wire estimate: DOUT to the flop, the specification's 5 fF

.control
set num_threads=1
let w = 2*pi*100e6
ac lin 1 100meg 100meg
let c_sl = -imag(i(vsl))/w
alter vsl acmag=0
alter vrl acmag=1
ac lin 1 100meg 100meg
let c_rl = -imag(i(vrl))/w
let c_sl_ff = 1e15*ac1.c_sl
let c_rl_ff = 1e15*c_rl
let pct = 100*abs((c_rl_ff - c_sl_ff)/c_sl_ff)
echo c_sl_ff = $&c_sl_ff
echo c_rl_ff = $&c_rl_ff
echo cin_mismatch_pct = $&pct
.endc
.end
