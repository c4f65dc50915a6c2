v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {p 1.0 each} 160 -120 0 0 0.2 0.2 {}
T {n 1.5 each, 2-stack: predecode, one or two gate loads} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1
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
C {sky130_fd_pr/pfet_01v8.sym} 120 -60 0 0 {name=M2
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
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M3
L=0.15
W=1.5
nf=1
mult=1
ad="'1.5*0.29'" pd="'2*(1.5+0.29)'"
as="'1.5*0.29'" ps="'2*(1.5+0.29)'"
nrd="'0.29/1.5'" nrs="'0.29/1.5'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M4
L=0.15
W=1.5
nf=1
mult=1
ad="'1.5*0.29'" pd="'2*(1.5+0.29)'"
as="'1.5*0.29'" ps="'2*(1.5+0.29)'"
nrd="'0.29/1.5'" nrs="'0.29/1.5'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l4 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 140 -90 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 -60 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -60 0 0 {name=l7 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 140 -30 0 1 {name=l8 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -20 60 0 0 {name=l10 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 60 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 90 0 1 {name=l12 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 130 0 1 {name=l13 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 160 0 0 {name=l14 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 160 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 190 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -220 -160 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -220 -130 0 0 {name=p2 lab=B}
C {devices/opin.sym} -220 -100 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -220 -70 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -220 -40 0 0 {name=p5 lab=VSS}
