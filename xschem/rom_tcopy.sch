v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rom_tcopy: a copy of the detector-to-sense-enable path in the data wordline's start path:
the detector NAND of rom_det, the NAND of rom_and2, a NAND in place of its driver and a
small inverter. The data wordline then rises this much later than the replica wordline, so
the time from detector trip to SAE drops out of the bitline swing, which then tracks the
replica time (the ladder bench measures the residual). The third NAND also takes A itself,
so when A (WLEN) falls the data wordline ends two gates later, not four: the bitlines stop
discharging soon after the sense enable.} -400 -900 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p0 lab=A}
C {devices/opin.sym} -400 -570 0 0 {name=p1 lab=Y}
C {devices/iopin.sym} -400 -540 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -400 -510 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMP1d lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMP1g lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMP1s lab=X1}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMP1b lab=VDD}
T {copy of the detector NAND} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd="'0.29/0.84'" nrs="'0.29/0.84'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lMP2d lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=lMP2g lab=VDD}
C {devices/lab_pin.sym} 220 30 0 1 {name=lMP2s lab=X1}
C {devices/lab_pin.sym} 220 0 0 1 {name=lMP2b lab=VDD}
T {copy of the hold device (off)} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1
L=0.15
W=1.5
nf=1
mult=1
ad=0.435 pd=3.58
as=0.435 ps=3.58
nrd="'0.29/1.5'" nrs="'0.29/1.5'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=lMN1d lab=X1}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMN1g lab=A}
C {devices/lab_pin.sym} 20 230 0 1 {name=lMN1s lab=N1}
C {devices/lab_pin.sym} 20 200 0 1 {name=lMN1b lab=VSS}
T {copy of the detector pull-down} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN2
L=0.15
W=1.5
nf=1
mult=1
ad=0.435 pd=3.58
as=0.435 ps=3.58
nrd="'0.29/1.5'" nrs="'0.29/1.5'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=lMN2d lab=N1}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMN2g lab=VDD}
C {devices/lab_pin.sym} 20 430 0 1 {name=lMN2s lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=lMN2b lab=VSS}
T {copy of the series device (on)} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP3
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=lMP3d lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=lMP3g lab=X1}
C {devices/lab_pin.sym} 420 30 0 1 {name=lMP3s lab=X2}
C {devices/lab_pin.sym} 420 0 0 1 {name=lMP3b lab=VDD}
T {copy of the AND2 NAND} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP4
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=lMP4d lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=lMP4g lab=VDD}
C {devices/lab_pin.sym} 620 30 0 1 {name=lMP4s lab=X2}
C {devices/lab_pin.sym} 620 0 0 1 {name=lMP4b lab=VDD}
T {copy of the AND2 NAND (input held)} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN3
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
C {devices/lab_pin.sym} 420 170 0 1 {name=lMN3d lab=X2}
C {devices/lab_pin.sym} 380 200 0 0 {name=lMN3g lab=X1}
C {devices/lab_pin.sym} 420 230 0 1 {name=lMN3s lab=N3}
C {devices/lab_pin.sym} 420 200 0 1 {name=lMN3b lab=VSS}
T {copy of the AND2 NAND} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN4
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
C {devices/lab_pin.sym} 420 370 0 1 {name=lMN4d lab=N3}
C {devices/lab_pin.sym} 380 400 0 0 {name=lMN4g lab=VDD}
C {devices/lab_pin.sym} 420 430 0 1 {name=lMN4s lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=lMN4b lab=VSS}
T {copy of the AND2 NAND} 460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP5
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=lMP5d lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=lMP5g lab=X2}
C {devices/lab_pin.sym} 820 30 0 1 {name=lMP5s lab=X3}
C {devices/lab_pin.sym} 820 0 0 1 {name=lMP5b lab=VDD}
T {NAND(X2, A): rise delayed, fall at once} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP6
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
C {devices/lab_pin.sym} 1020 -30 0 1 {name=lMP6d lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=lMP6g lab=A}
C {devices/lab_pin.sym} 1020 30 0 1 {name=lMP6s lab=X3}
C {devices/lab_pin.sym} 1020 0 0 1 {name=lMP6b lab=VDD}
T {fast path when A falls} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN5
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
C {devices/lab_pin.sym} 820 170 0 1 {name=lMN5d lab=X3}
C {devices/lab_pin.sym} 780 200 0 0 {name=lMN5g lab=X2}
C {devices/lab_pin.sym} 820 230 0 1 {name=lMN5s lab=N5}
C {devices/lab_pin.sym} 820 200 0 1 {name=lMN5b lab=VSS}
T {X2 next to the output} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN6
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
C {devices/lab_pin.sym} 820 370 0 1 {name=lMN6d lab=N5}
C {devices/lab_pin.sym} 780 400 0 0 {name=lMN6g lab=A}
C {devices/lab_pin.sym} 820 430 0 1 {name=lMN6s lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=lMN6b lab=VSS}
T {series device} 860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MP7
L=0.15
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd="'0.29/2'" nrs="'0.29/2'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=lMP7d lab=VDD}
C {devices/lab_pin.sym} 1280 0 0 0 {name=lMP7g lab=X3}
C {devices/lab_pin.sym} 1320 30 0 1 {name=lMP7s lab=Y}
C {devices/lab_pin.sym} 1320 0 0 1 {name=lMP7b lab=VDD}
T {output inverter, drives the PB predecode inputs} 1360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MN7
L=0.15
W=1
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd="'0.29/1'" nrs="'0.29/1'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 170 0 1 {name=lMN7d lab=Y}
C {devices/lab_pin.sym} 1280 200 0 0 {name=lMN7g lab=X3}
C {devices/lab_pin.sym} 1320 230 0 1 {name=lMN7s lab=VSS}
C {devices/lab_pin.sym} 1320 200 0 1 {name=lMN7b lab=VSS}
T {output inverter} 1360 190 0 0 0.2 0.2 {}
