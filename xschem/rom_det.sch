v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rom_det: replica detector and the DONE latch, one NAND pair.
DONE = NAND(RBL, DONE_N): the RBL input is the detector (trip ~0.45 VDD with the series
pull-down), so DONE rises one gate after RBL crosses the trip; DONE_N = NAND(DONE, PRE_N)
holds it. PRE_N low (precharge) forces DONE_N high and, once RBL is restored, DONE low, so
DONE is low before every read (design review R1). RBL sees ~2.5 fF of gate.} -400 -900 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p0 lab=RBL}
C {devices/ipin.sym} -400 -570 0 0 {name=p1 lab=PRE_N}
C {devices/opin.sym} -400 -540 0 0 {name=p2 lab=DONE}
C {devices/opin.sym} -400 -510 0 0 {name=p3 lab=DONE_N}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -450 0 0 {name=p5 lab=VSS}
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
C {devices/lab_pin.sym} -20 0 0 0 {name=lMP1g lab=RBL}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMP1s lab=DONE}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMP1b lab=VDD}
T {detector pull-up (from RBL)} 60 -10 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 180 0 0 0 {name=lMP2g lab=DONE_N}
C {devices/lab_pin.sym} 220 30 0 1 {name=lMP2s lab=DONE}
C {devices/lab_pin.sym} 220 0 0 1 {name=lMP2b lab=VDD}
T {holds DONE high once set} 260 -10 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 20 170 0 1 {name=lMN1d lab=DONE}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMN1g lab=RBL}
C {devices/lab_pin.sym} 20 230 0 1 {name=lMN1s lab=N1}
C {devices/lab_pin.sym} 20 200 0 1 {name=lMN1b lab=VSS}
T {detector pull-down, next to the output} 60 190 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} -20 400 0 0 {name=lMN2g lab=DONE_N}
C {devices/lab_pin.sym} 20 430 0 1 {name=lMN2s lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=lMN2b lab=VSS}
T {series device, on until set} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP3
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
C {devices/lab_pin.sym} 520 -30 0 1 {name=lMP3d lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=lMP3g lab=DONE}
C {devices/lab_pin.sym} 520 30 0 1 {name=lMP3s lab=DONE_N}
C {devices/lab_pin.sym} 520 0 0 1 {name=lMP3b lab=VDD}
T {second NAND} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MP4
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
C {devices/lab_pin.sym} 720 -30 0 1 {name=lMP4d lab=VDD}
C {devices/lab_pin.sym} 680 0 0 0 {name=lMP4g lab=PRE_N}
C {devices/lab_pin.sym} 720 30 0 1 {name=lMP4s lab=DONE_N}
C {devices/lab_pin.sym} 720 0 0 1 {name=lMP4b lab=VDD}
T {reset in precharge} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MN3
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd="'0.29/0.84'" nrs="'0.29/0.84'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 170 0 1 {name=lMN3d lab=DONE_N}
C {devices/lab_pin.sym} 480 200 0 0 {name=lMN3g lab=DONE}
C {devices/lab_pin.sym} 520 230 0 1 {name=lMN3s lab=N2}
C {devices/lab_pin.sym} 520 200 0 1 {name=lMN3b lab=VSS}
T {second NAND} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MN4
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd="'0.29/0.84'" nrs="'0.29/0.84'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 370 0 1 {name=lMN4d lab=N2}
C {devices/lab_pin.sym} 480 400 0 0 {name=lMN4g lab=PRE_N}
C {devices/lab_pin.sym} 520 430 0 1 {name=lMN4s lab=VSS}
C {devices/lab_pin.sym} 520 400 0 1 {name=lMN4b lab=VSS}
T {second NAND} 560 390 0 0 0.2 0.2 {}
