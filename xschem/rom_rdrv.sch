v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rom_rdrv: replica group wordline driver, Y = A.G. A group line carries 4 gate-equivalents,
about a quarter of a data wordline (16 cells + dummy + wire), so the inverter is scaled to
about a quarter of the wordline driver and the line rises like a data wordline (design
review R8 asks for matched rise; the ladder bench measures the skew).} -400 -900 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p0 lab=A}
C {devices/ipin.sym} -400 -570 0 0 {name=p1 lab=G}
C {devices/opin.sym} -400 -540 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -400 -510 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMPAd lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMPAg lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMPAs lab=YN}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMPAb lab=VDD}
T {NAND, as in the row gate} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPB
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=lMPBd lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=lMPBg lab=G}
C {devices/lab_pin.sym} 220 30 0 1 {name=lMPBs lab=YN}
C {devices/lab_pin.sym} 220 0 0 1 {name=lMPBb lab=VDD}
T {NAND, static group select} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNA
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
C {devices/lab_pin.sym} 20 170 0 1 {name=lMNAd lab=YN}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMNAg lab=A}
C {devices/lab_pin.sym} 20 230 0 1 {name=lMNAs lab=N1}
C {devices/lab_pin.sym} 20 200 0 1 {name=lMNAb lab=VSS}
T {NAND series pull-down} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNB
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
C {devices/lab_pin.sym} 20 370 0 1 {name=lMNBd lab=N1}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMNBg lab=G}
C {devices/lab_pin.sym} 20 430 0 1 {name=lMNBs lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=lMNBb lab=VSS}
T {NAND series pull-down} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPY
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
C {devices/lab_pin.sym} 520 -30 0 1 {name=lMPYd lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=lMPYg lab=YN}
C {devices/lab_pin.sym} 520 30 0 1 {name=lMPYs lab=Y}
C {devices/lab_pin.sym} 520 0 0 1 {name=lMPYb lab=VDD}
T {driver, ~1/4 of the wordline driver} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MNY
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd="'0.29/0.42'" nrs="'0.29/0.42'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 170 0 1 {name=lMNYd lab=Y}
C {devices/lab_pin.sym} 480 200 0 0 {name=lMNYg lab=YN}
C {devices/lab_pin.sym} 520 230 0 1 {name=lMNYs lab=VSS}
C {devices/lab_pin.sym} 520 200 0 1 {name=lMNYb lab=VSS}
T {driver} 560 190 0 0 0.2 0.2 {}
