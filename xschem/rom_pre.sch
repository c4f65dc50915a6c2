v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rom_pre: bitline precharge. PMOS from VDD to BL, on while PRE_N is low.} -200 -200 0 0 0.3 0.3 {}
T {W 0.84: a full-read bitline (600 mV on 40 fF) is back within 2 mV in 4 ns at
ss_cold (1.62 V, -40 C); 0.42 needs ~3.8 ns there, so 2x for margin.
L 0.15: shortest, least gate charge kicked into BL when PRE_N rises.} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=0.84
nf=1
mult=1
ad="'0.84*0.29'" pd="'2*(0.84+0.29)'"
as="'0.84*0.29'" ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'" nrs="'0.29/0.84'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -150 -100 0 0 {name=p1 lab=BL}
C {devices/ipin.sym} -150 -70 0 0 {name=p2 lab=PRE_N}
C {devices/iopin.sym} -150 -40 0 0 {name=p3 lab=VDD}
