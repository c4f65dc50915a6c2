v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {p 0.42, n 0.42: decode, settled in precharge or within 0.25 ns of START} 300 -110 0 0 0.2 0.2 {}
T {A next to the output: START, the last input in the pa decode} 60 20 0 0 0.2 0.2 {}
N 20 -90 20 -120 {lab=VDD}
N 20 -120 140 -120 {lab=VDD}
N 140 -120 260 -120 {lab=VDD}
N 140 -120 140 -90 {lab=VDD}
N 260 -120 260 -90 {lab=VDD}
N 20 -30 20 0 {lab=Y}
N 20 0 20 30 {lab=Y}
N 140 -30 140 0 {lab=Y}
N 260 -30 260 0 {lab=Y}
N 20 0 140 0 {lab=Y}
N 140 0 260 0 {lab=Y}
N 260 0 320 0 {lab=Y}
N 20 90 20 130 {lab=n1}
N 20 190 20 230 {lab=n2}
N 20 290 20 320 {lab=VSS}
N -20 -60 -20 0 {lab=A}
N -20 0 -20 60 {lab=A}
N -80 0 -20 0 {lab=A}
N -80 160 -20 160 {lab=B}
N -80 260 -20 260 {lab=C}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1
L=0.15
W=0.42
nf=1
mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'"
as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 120 -60 0 0 {name=M2
L=0.15
W=0.42
nf=1
mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'"
as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 240 -60 0 0 {name=M3
L=0.15
W=0.42
nf=1
mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'"
as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M4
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
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M5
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
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M6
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
C {devices/lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 -60 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -60 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -60 0 0 {name=l4 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l5 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 20 60 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 160 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 260 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -80 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -80 160 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -80 260 0 0 {name=p3 lab=C}
C {devices/opin.sym} 320 0 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} 20 -120 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 20 320 0 0 {name=p6 lab=VSS}
