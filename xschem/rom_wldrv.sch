v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {p 11.5: wordline 10-90 % rise within 150 ps at tt into 17 cell gates} 60 -110 0 0 0.2 0.2 {}
T {n 4.5: wordline fall, the last stage of the trip to fall path} 60 90 0 0 0.2 0.2 {}
N 20 -90 20 -120 {lab=VDD}
N 20 -30 20 0 {lab=Y}
N 20 0 20 30 {lab=Y}
N 20 0 80 0 {lab=Y}
N 20 90 20 120 {lab=VSS}
N -20 -60 -20 0 {lab=A}
N -20 0 -20 60 {lab=A}
N -80 0 -20 0 {lab=A}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1
L=0.15
W=11.5
nf=1
mult=1
ad="'11.5*0.29'" pd="'2*(11.5+0.29)'"
as="'11.5*0.29'" ps="'2*(11.5+0.29)'"
nrd="'0.29/11.5'" nrs="'0.29/11.5'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2
L=0.15
W=4.5
nf=1
mult=1
ad="'4.5*0.29'" pd="'2*(4.5+0.29)'"
as="'4.5*0.29'" ps="'2*(4.5+0.29)'"
nrd="'0.29/4.5'" nrs="'0.29/4.5'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 60 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -80 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 80 0 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 20 -120 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 20 120 0 0 {name=p4 lab=VSS}
