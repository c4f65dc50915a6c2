v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rom_and2: AND gate with a driver, Y = A.B: NAND2 (n 1.0 series, p 1.0; A is the input
next to the output, the late one) and an inverter (n 2, p 4) that drives the sense-enable
line: four sense-amplifier clocks (~7 fF each) and wire, ~35 fF, in ~40 ps at tt. Used for
SAE = DONE.START and WLEN = DONE_N.START, and copied in rom_tcopy.} -400 -900 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p0 lab=A}
C {devices/ipin.sym} -400 -570 0 0 {name=p1 lab=B}
C {devices/opin.sym} -400 -540 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -400 -510 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA
L=0.15
W=1.0
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd="'0.29/1.0'" nrs="'0.29/1.0'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMPAd lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMPAg lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMPAs lab=YN}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMPAb lab=VDD}
T {NAND pull-up} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPB
L=0.15
W=1.0
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd="'0.29/1.0'" nrs="'0.29/1.0'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lMPBd lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=lMPBg lab=B}
C {devices/lab_pin.sym} 220 30 0 1 {name=lMPBs lab=YN}
C {devices/lab_pin.sym} 220 0 0 1 {name=lMPBb lab=VDD}
T {NAND pull-up} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNA
L=0.15
W=1.0
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd="'0.29/1.0'" nrs="'0.29/1.0'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=lMNAd lab=YN}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMNAg lab=A}
C {devices/lab_pin.sym} 20 230 0 1 {name=lMNAs lab=N1}
C {devices/lab_pin.sym} 20 200 0 1 {name=lMNAb lab=VSS}
T {NAND series pull-down, A next to the output} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNB
L=0.15
W=1.0
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd="'0.29/1.0'" nrs="'0.29/1.0'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=lMNBd lab=N1}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMNBg lab=B}
C {devices/lab_pin.sym} 20 430 0 1 {name=lMNBs lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=lMNBb lab=VSS}
T {NAND series pull-down} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPY
L=0.15
W=4
nf=1
mult=1
ad=1.16 pd=8.58
as=1.16 ps=8.58
nrd="'0.29/4'" nrs="'0.29/4'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 1 {name=lMPYd lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=lMPYg lab=YN}
C {devices/lab_pin.sym} 520 30 0 1 {name=lMPYs lab=Y}
C {devices/lab_pin.sym} 520 0 0 1 {name=lMPYb lab=VDD}
T {driver pull-up} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MNY
L=0.15
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd="'0.29/2'" nrs="'0.29/2'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 170 0 1 {name=lMNYd lab=Y}
C {devices/lab_pin.sym} 480 200 0 0 {name=lMNYg lab=YN}
C {devices/lab_pin.sym} 520 230 0 1 {name=lMNYs lab=VSS}
C {devices/lab_pin.sym} 520 200 0 1 {name=lMNYb lab=VSS}
T {driver pull-down} 560 190 0 0 0.2 0.2 {}
