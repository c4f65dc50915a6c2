v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rom_rlpre: reference-line precharge. RL is sampled from VREF while PRE_N is low
and floats in the read. Four PMOS in parallel from VREF to RL, each the twin of a
device on SL, so that RL carries SL's load on its sense-amplifier side and gets
SL's kick when the read starts. Bulk at VDD like every PMOS.} -200 -260 0 0 0.3 0.3 {}
T {M1 W 0.84 L 0.15: twin of SL's own precharge device (rom_pre on SL):
the same junction and gate overlap on the line, the same turn-off kick.} 60 -60 0 0 0.2 0.2 {}
T {M2-M4 W 1.0 L 0.15: twins of the three unselected column-mux devices on SL
(rom_mux): on in precharge like them, off in the read with the gate at VDD;
their turn-off charge matches the unselected mux devices' kick on SL.} 360 -60 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=RL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=RL}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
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
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 sig_type=std_logic lab=RL}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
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
C {devices/lab_pin.sym} 720 -30 0 1 {name=l13 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 680 0 0 0 {name=l14 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 720 30 0 1 {name=l15 sig_type=std_logic lab=RL}
C {devices/lab_pin.sym} 720 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -150 -100 0 0 {name=p1 lab=RL}
C {devices/ipin.sym} -150 -70 0 0 {name=p2 lab=PRE_N}
C {devices/iopin.sym} -150 -40 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} -150 -10 0 0 {name=p4 lab=VDD}
