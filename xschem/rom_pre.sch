v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {line precharge from VDD, one on each bitline and on SL} -200 -220 0 0 0.2 0.2 {}
T {0.6/0.15: a bitline back within 2 mV in 4 ns at ss_cold from 0.23 V (0.42: 7 mV)} 60 -60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -150 -100 0 0 {name=p1 lab=BL}
C {devices/ipin.sym} -150 -70 0 0 {name=p2 lab=PRE_N}
C {devices/iopin.sym} -150 -40 0 0 {name=p3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=0.6
nf=1
mult=1
ad="'0.6*0.29'" pd="'2*(0.6+0.29)'"
as="'0.6*0.29'" ps="'2*(0.6+0.29)'"
nrd="'0.29/0.6'" nrs="'0.29/0.6'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lM1t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM1g sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 20 30 0 1 {name=lM1u sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 20 0 0 1 {name=lM1b sig_type=std_logic lab=VDD}
