v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column pass device, on while its column is selected} -200 -200 0 0 0.2 0.2 {}
T {2.75/0.15: sl follows bl to 0.96 of its swing at sae at code 4, sf (2.5: 0.948, 1.8: 0.91)} 60 -60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -150 -100 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -150 -70 0 0 {name=p2 lab=SL}
C {devices/ipin.sym} -150 -40 0 0 {name=p3 lab=SEL_N}
C {devices/iopin.sym} -150 -10 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=2.75
nf=1
mult=1
ad="'2.75*0.29'" pd="'2*(2.75+0.29)'"
as="'2.75*0.29'" ps="'2*(2.75+0.29)'"
nrd="'0.29/2.75'" nrs="'0.29/2.75'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lM1t sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM1g sig_type=std_logic lab=SEL_N}
C {devices/lab_pin.sym} 20 30 0 1 {name=lM1u sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 20 0 0 1 {name=lM1b sig_type=std_logic lab=VDD}
