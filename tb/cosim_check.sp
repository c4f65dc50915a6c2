* cosim check of the two d_cosim models

.param vdd=1.8 tper=10n

vclk clk_a 0 pulse(0 {vdd} 5n 100p 100p {tper/2-100p} {tper})
aclk [clk_a] [clk] adc_clk
.model adc_clk adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* tester and user
* Each d_cosim instance needs its own irreversible= value, because a shared one crashes ngspice 45.
adrv [clk ready]
+ [rst_n cen_n addr5 addr4 addr3 addr2 addr1 addr0 trim_force
+  trim_in2 trim_in1 trim_in0 train_done] drv_model
.model drv_model d_cosim simulation="build/cosim/macro_drv_cosim.so" delay=10p irreversible=1

* rom_trim
atrim [clk rst_n cen_n trim_force addr5 addr4 addr3 addr2 addr1 addr0
+  trim_in2 trim_in1 trim_in0 dout3 dout2 dout1 dout0]
+ [a5 a4 a3 a2 a1 a0 cen_n_m ref trim2 trim1 trim0
+  ready trim_code2 trim_code1 trim_code0 trim_fail] trim_model
.model trim_model d_cosim simulation="build/cosim/rom_trim_cosim.so" delay=10p irreversible=2

* stand-in macro
* It reads the reference word of A[0] when TRIM >= 2, so a reversed vector ends the search at
* another code.
aok [trim2 trim1] ok d_or1
.model d_or1 d_or rise_delay=10p fall_delay=10p
aq0 a0 clk nul nul q0 qb0 dff1
aqok ok clk nul nul qok nqok dff1
.model dff1 d_dff clk_delay=1.5n set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
anul nul d_zero
.model d_zero d_pulldown
ad3 [qb0 qok] dout3 and1
ad2 [q0 qok] dout2 and1
ad1 [qb0 qok] dout1 and1
ad0 [q0 qok] dout0 and1
.model and1 d_and rise_delay=10p fall_delay=10p

* to analog
abr [ready trim_code2 trim_code1 trim_code0 trim_fail train_done rst_n cen_n_m
+    a5 a4 a3 a2 a1 a0]
+   [v_ready v_tc2 v_tc1 v_tc0 v_fail v_done v_rst v_cen v_a5 v_a4 v_a3 v_a2 v_a1 v_a0] dac1
.model dac1 dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=20p t_fall=20p

.control
set num_threads=1
save v_ready v_tc2 v_tc1 v_tc0 v_fail v_done v_rst v_cen v_a5 v_a4 v_a3 v_a2 v_a1 v_a0
tran 20p 2u
let tper = 10n
let h = 0.9
* events, a failed meas keeping its -1
let t_rst = -1
let t_ready = -1
let t_done = -1
let t_cen0 = -1
meas tran t_rst when v(v_rst)=0.9 rise=1
meas tran t_ready when v(v_ready)=0.9 rise=1
if t_ready gt 0
  meas tran t_cen0 when v(v_cen)=0.9 fall=1 td=$&t_ready
end
meas tran t_done when v(v_done)=0.9 rise=1
let meas_missing = (t_rst lt 0) + (t_ready lt 0) + (t_done lt 0) + (t_cen0 lt 0)
* final state
* The figures are named f_ here, because a digital node of the same name would shadow them.
meas tran b_ready find v(v_ready) at=1.99u
meas tran b_tc2 find v(v_tc2) at=1.99u
meas tran b_tc1 find v(v_tc1) at=1.99u
meas tran b_tc0 find v(v_tc0) at=1.99u
meas tran b_fail find v(v_fail) at=1.99u
meas tran b_done find v(v_done) at=1.99u
meas tran b_a5 find v(v_a5) at=1.99u
meas tran b_a4 find v(v_a4) at=1.99u
meas tran b_a3 find v(v_a3) at=1.99u
meas tran b_a2 find v(v_a2) at=1.99u
meas tran b_a1 find v(v_a1) at=1.99u
meas tran b_a0 find v(v_a0) at=1.99u
let f_ready = b_ready gt h
let f_trim_code = 4 * (b_tc2 gt h) + 2 * (b_tc1 gt h) + (b_tc0 gt h)
let f_trim_fail = (b_fail gt h)
let f_train_done = (b_done gt h)
let m_a_end = 32 * (b_a5 gt h) + 16 * (b_a4 gt h) + 8 * (b_a3 gt h) + 4 * (b_a2 gt h) + 2 * (b_a1 gt h) + (b_a0 gt h)
* cycles of search, train and first read
let search_cycles = floor((t_ready - t_rst) / tper + 0.5)
let train_cycles = floor((t_done - t_ready) / tper + 0.5)
let first_read_cycles = floor((t_cen0 - t_ready) / tper + 0.5)
echo meas_missing = $&meas_missing
echo ready = $&f_ready
echo trim_code = $&f_trim_code
echo trim_fail = $&f_trim_fail
echo train_done = $&f_train_done
echo search_cycles = $&search_cycles
echo train_cycles = $&train_cycles
echo first_read_cycles = $&first_read_cycles
echo m_a_end = $&m_a_end
.endc
.end
