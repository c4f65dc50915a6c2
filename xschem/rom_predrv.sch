v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rom_predrv: precharge-enable driver, Y = A (two inverters). PRE_N drives 16 bitline and
4 reference-line precharge gates, the replica precharge, the column select and the REF/TRIM
latch gates: ~60 fF with wire; the output stage (n 2, p 4) gives ~60 ps edges at tt.} -400 -900 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p0 lab=A}
C {devices/opin.sym} -400 -570 0 0 {name=p1 lab=Y}
C {devices/iopin.sym} -400 -540 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -400 -510 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
L=0.15
W=1
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd="'0.29/1'" nrs="'0.29/1'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMP1d lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMP1g lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMP1s lab=YN}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMP1b lab=VDD}
T {first stage, fan-out ~4} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 pd=1.58
as=0.145 ps=1.58
nrd="'0.29/0.5'" nrs="'0.29/0.5'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=lMN1d lab=YN}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMN1g lab=A}
C {devices/lab_pin.sym} 20 230 0 1 {name=lMN1s lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=lMN1b lab=VSS}
T {first stage} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=lMP2d lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=lMP2g lab=YN}
C {devices/lab_pin.sym} 320 30 0 1 {name=lMP2s lab=Y}
C {devices/lab_pin.sym} 320 0 0 1 {name=lMP2b lab=VDD}
T {output stage} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN2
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
C {devices/lab_pin.sym} 320 170 0 1 {name=lMN2d lab=Y}
C {devices/lab_pin.sym} 280 200 0 0 {name=lMN2g lab=YN}
C {devices/lab_pin.sym} 320 230 0 1 {name=lMN2s lab=VSS}
C {devices/lab_pin.sym} 320 200 0 1 {name=lMN2b lab=VSS}
T {output stage} 360 190 0 0 0.2 0.2 {}
