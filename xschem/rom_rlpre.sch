v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rl sampled from vref in precharge, floating in the read} -200 -260 0 0 0.2 0.2 {}
T {0.84/0.15: twin of sl's rom_pre} 60 -60 0 0 0.2 0.2 {}
T {1.0/0.15: exact twins of sl's three off mux devices, equal junctions on the sa side} 360 -60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -150 -100 0 0 {name=p1 lab=RL}
C {devices/ipin.sym} -150 -70 0 0 {name=p2 lab=PRE_N}
C {devices/iopin.sym} -150 -40 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} -150 -10 0 0 {name=p4 lab=VDD}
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=lM1t sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM1g sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 20 30 0 1 {name=lM1u sig_type=std_logic lab=RL}
C {devices/lab_pin.sym} 20 0 0 1 {name=lM1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2
L=0.15
W=1.0
nf=1
mult=1
ad="'1.0*0.29'" pd="'2*(1.0+0.29)'"
as="'1.0*0.29'" ps="'2*(1.0+0.29)'"
nrd="'0.29/1.0'" nrs="'0.29/1.0'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=lM2t sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 280 0 0 0 {name=lM2g sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 320 30 0 1 {name=lM2u sig_type=std_logic lab=RL}
C {devices/lab_pin.sym} 320 0 0 1 {name=lM2b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3
L=0.15
W=1.0
nf=1
mult=1
ad="'1.0*0.29'" pd="'2*(1.0+0.29)'"
as="'1.0*0.29'" ps="'2*(1.0+0.29)'"
nrd="'0.29/1.0'" nrs="'0.29/1.0'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 1 {name=lM3t sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 480 0 0 0 {name=lM3g sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 520 30 0 1 {name=lM3u sig_type=std_logic lab=RL}
C {devices/lab_pin.sym} 520 0 0 1 {name=lM3b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M4
L=0.15
W=1.0
nf=1
mult=1
ad="'1.0*0.29'" pd="'2*(1.0+0.29)'"
as="'1.0*0.29'" ps="'2*(1.0+0.29)'"
nrd="'0.29/1.0'" nrs="'0.29/1.0'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=lM4t sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 680 0 0 0 {name=lM4g sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 720 30 0 1 {name=lM4u sig_type=std_logic lab=RL}
C {devices/lab_pin.sym} 720 0 0 1 {name=lM4b sig_type=std_logic lab=VDD}
