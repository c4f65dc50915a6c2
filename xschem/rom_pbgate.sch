v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {p 2.0 and 1.0: pb up before the delayed start for a late address} 60 -120 0 0 0.2 0.2 {}
T {with p 1.0 and 0.42 the setup of A was 1.2 ns at ss_cold} 60 -90 0 0 0.2 0.2 {}
T {n 3.2 on A (DONE): pb line fall, the timed end of the wordline} -160 100 0 0 0.2 0.2 {}
T {n 0.42 on B: holds an unselected line low} 180 60 0 0 0.2 0.2 {}
N 20 -190 20 -220 {lab=VDD}
N 20 -130 20 -90 {lab=n1}
N 20 -30 20 0 {lab=Y}
N 20 0 20 30 {lab=Y}
N 20 0 140 0 {lab=Y}
N 140 0 140 30 {lab=Y}
N 140 0 200 0 {lab=Y}
N 20 90 20 120 {lab=VSS}
N 20 120 140 120 {lab=VSS}
N 140 120 140 90 {lab=VSS}
N -20 -60 -20 0 {lab=A}
N -20 0 -20 60 {lab=A}
N -80 0 -20 0 {lab=A}
N -80 -160 -20 -160 {lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M1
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
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M2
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
W=3.2
nf=1
mult=1
ad="'3.2*0.29'" pd="'2*(3.2+0.29)'"
as="'3.2*0.29'" ps="'2*(3.2+0.29)'"
nrd="'0.29/3.2'" nrs="'0.29/3.2'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 120 60 0 0 {name=M4
L=0.15
W=0.42
nf=1
mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'"
as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 60 0 0 {name=l5 sig_type=std_logic lab=B}
C {devices/ipin.sym} -80 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -80 -160 0 0 {name=p2 lab=B}
C {devices/opin.sym} 200 0 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} 20 -220 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 20 120 0 0 {name=p5 lab=VSS}
