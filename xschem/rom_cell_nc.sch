v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stored 1: drain drawn, not contacted} -200 -220 0 0 0.3 0.3 {}
T {W 0.42 L 1.5: rom_cell's device, so every WL
carries the same gates whatever the code} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=1.5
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=DF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -150 -100 0 0 {name=p1 lab=BL}
C {devices/ipin.sym} -150 -70 0 0 {name=p2 lab=WL}
C {devices/iopin.sym} -150 -40 0 0 {name=p3 lab=VSS}
