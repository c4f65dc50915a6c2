v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rl or its dummy bitline sampled from vref in precharge, floating in the read} -200 -220 0 0 0.2 0.2 {}
T {0.6/0.15: twin of rom_pre, well at vdd} 60 -60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -150 -100 0 0 {name=p1 lab=RLB}
C {devices/ipin.sym} -150 -70 0 0 {name=p2 lab=PRE_N}
C {devices/iopin.sym} -150 -40 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} -150 -10 0 0 {name=p4 lab=VDD}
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=lM1t sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM1g sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 20 30 0 1 {name=lM1u sig_type=std_logic lab=RLB}
C {devices/lab_pin.sym} 20 0 0 1 {name=lM1b sig_type=std_logic lab=VDD}
