v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {p 2.0: twice n for mobility} 60 -70 0 0 0.2 0.2 {}
T {n 1.0: address and reference complements, a few gate loads} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1
L=0.15
W=2.0
nf=1
mult=1
ad="'2.0*0.29'" pd="'2*(2.0+0.29)'"
as="'2.0*0.29'" ps="'2*(2.0+0.29)'"
nrd="'0.29/2.0'" nrs="'0.29/2.0'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2
L=0.15
W=1.0
nf=1
mult=1
ad="'1.0*0.29'" pd="'2*(1.0+0.29)'"
as="'1.0*0.29'" ps="'2*(1.0+0.29)'"
nrd="'0.29/1.0'" nrs="'0.29/1.0'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l4 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -200 -130 0 0 {name=p1 lab=A}
C {devices/opin.sym} -200 -100 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -200 -70 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 -40 0 0 {name=p4 lab=VSS}
