v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rom_replica: the replica column. Cells are the data cell (nfet 0.42/0.5) so the replica
current tracks the bitline current at every corner. Six groups, each on its own replica
wordline, strength in quarter-cell units: A 16 (4 cells), B 16 (4), C 8 (2), D 4 (1),
E 2 (2-stack, measured 0.52 cell), F 1 (4-stack, measured 0.25 cell). A trim code turns on a
set of groups (rom_trimdec). RBL carries 13 group drains + 4 contacted off dummies = 17
drains, the load of a data bitline. Every group line carries 4 gate-equivalents (padding
devices with drain and source at VSS) so one scaled driver serves each line.} -400 -900 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p0 lab=RBL}
C {devices/ipin.sym} -400 -570 0 0 {name=p1 lab=RWLA}
C {devices/ipin.sym} -400 -540 0 0 {name=p2 lab=RWLB}
C {devices/ipin.sym} -400 -510 0 0 {name=p3 lab=RWLC}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=RWLD}
C {devices/ipin.sym} -400 -450 0 0 {name=p5 lab=RWLE}
C {devices/ipin.sym} -400 -420 0 0 {name=p6 lab=RWLF}
C {devices/iopin.sym} -400 -390 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA1
L=0.5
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMA1d lab=RBL}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMA1g lab=RWLA}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMA1s lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMA1b lab=VSS}
T {group A cell} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MA2
L=0.5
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=lMA2d lab=RBL}
C {devices/lab_pin.sym} 180 0 0 0 {name=lMA2g lab=RWLA}
C {devices/lab_pin.sym} 220 30 0 1 {name=lMA2s lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=lMA2b lab=VSS}
T {group A cell} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MA3
L=0.5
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=lMA3d lab=RBL}
C {devices/lab_pin.sym} 380 0 0 0 {name=lMA3g lab=RWLA}
C {devices/lab_pin.sym} 420 30 0 1 {name=lMA3s lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=lMA3b lab=VSS}
T {group A cell} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MA4
L=0.5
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=lMA4d lab=RBL}
C {devices/lab_pin.sym} 580 0 0 0 {name=lMA4g lab=RWLA}
C {devices/lab_pin.sym} 620 30 0 1 {name=lMA4s lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=lMA4b lab=VSS}
T {group A cell} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MB1
L=0.5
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=lMB1d lab=RBL}
C {devices/lab_pin.sym} 780 0 0 0 {name=lMB1g lab=RWLB}
C {devices/lab_pin.sym} 820 30 0 1 {name=lMB1s lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=lMB1b lab=VSS}
T {group B cell} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MB2
L=0.5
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
C {devices/lab_pin.sym} 1020 -30 0 1 {name=lMB2d lab=RBL}
C {devices/lab_pin.sym} 980 0 0 0 {name=lMB2g lab=RWLB}
C {devices/lab_pin.sym} 1020 30 0 1 {name=lMB2s lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=lMB2b lab=VSS}
T {group B cell} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MB3
L=0.5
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=lMB3d lab=RBL}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lMB3g lab=RWLB}
C {devices/lab_pin.sym} 1220 30 0 1 {name=lMB3s lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=lMB3b lab=VSS}
T {group B cell} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MB4
L=0.5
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
C {devices/lab_pin.sym} 1420 -30 0 1 {name=lMB4d lab=RBL}
C {devices/lab_pin.sym} 1380 0 0 0 {name=lMB4g lab=RWLB}
C {devices/lab_pin.sym} 1420 30 0 1 {name=lMB4s lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=lMB4b lab=VSS}
T {group B cell} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MC1
L=0.5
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
C {devices/lab_pin.sym} 20 270 0 1 {name=lMC1d lab=RBL}
C {devices/lab_pin.sym} -20 300 0 0 {name=lMC1g lab=RWLC}
C {devices/lab_pin.sym} 20 330 0 1 {name=lMC1s lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=lMC1b lab=VSS}
T {group C cell} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MC2
L=0.5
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
C {devices/lab_pin.sym} 220 270 0 1 {name=lMC2d lab=RBL}
C {devices/lab_pin.sym} 180 300 0 0 {name=lMC2g lab=RWLC}
C {devices/lab_pin.sym} 220 330 0 1 {name=lMC2s lab=VSS}
C {devices/lab_pin.sym} 220 300 0 1 {name=lMC2b lab=VSS}
T {group C cell} 260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MCP1
L=0.5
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
C {devices/lab_pin.sym} 420 270 0 1 {name=lMCP1d lab=VSS}
C {devices/lab_pin.sym} 380 300 0 0 {name=lMCP1g lab=RWLC}
C {devices/lab_pin.sym} 420 330 0 1 {name=lMCP1s lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=lMCP1b lab=VSS}
T {C line padding to 4 gates} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MCP2
L=0.5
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
C {devices/lab_pin.sym} 620 270 0 1 {name=lMCP2d lab=VSS}
C {devices/lab_pin.sym} 580 300 0 0 {name=lMCP2g lab=RWLC}
C {devices/lab_pin.sym} 620 330 0 1 {name=lMCP2s lab=VSS}
C {devices/lab_pin.sym} 620 300 0 1 {name=lMCP2b lab=VSS}
T {C line padding to 4 gates} 660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MD1
L=0.5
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
C {devices/lab_pin.sym} 820 270 0 1 {name=lMD1d lab=RBL}
C {devices/lab_pin.sym} 780 300 0 0 {name=lMD1g lab=RWLD}
C {devices/lab_pin.sym} 820 330 0 1 {name=lMD1s lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=lMD1b lab=VSS}
T {group D cell} 860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MDP1
L=0.5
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
C {devices/lab_pin.sym} 1020 270 0 1 {name=lMDP1d lab=VSS}
C {devices/lab_pin.sym} 980 300 0 0 {name=lMDP1g lab=RWLD}
C {devices/lab_pin.sym} 1020 330 0 1 {name=lMDP1s lab=VSS}
C {devices/lab_pin.sym} 1020 300 0 1 {name=lMDP1b lab=VSS}
T {D line padding to 4 gates} 1060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MDP2
L=0.5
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
C {devices/lab_pin.sym} 1220 270 0 1 {name=lMDP2d lab=VSS}
C {devices/lab_pin.sym} 1180 300 0 0 {name=lMDP2g lab=RWLD}
C {devices/lab_pin.sym} 1220 330 0 1 {name=lMDP2s lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 1 {name=lMDP2b lab=VSS}
T {D line padding to 4 gates} 1260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MDP3
L=0.5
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
C {devices/lab_pin.sym} 1420 270 0 1 {name=lMDP3d lab=VSS}
C {devices/lab_pin.sym} 1380 300 0 0 {name=lMDP3g lab=RWLD}
C {devices/lab_pin.sym} 1420 330 0 1 {name=lMDP3s lab=VSS}
C {devices/lab_pin.sym} 1420 300 0 1 {name=lMDP3b lab=VSS}
T {D line padding to 4 gates} 1460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=ME1
L=0.5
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
C {devices/lab_pin.sym} 20 570 0 1 {name=lME1d lab=RBL}
C {devices/lab_pin.sym} -20 600 0 0 {name=lME1g lab=RWLE}
C {devices/lab_pin.sym} 20 630 0 1 {name=lME1s lab=E1}
C {devices/lab_pin.sym} 20 600 0 1 {name=lME1b lab=VSS}
T {group E: 2-stack, top} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=ME2
L=0.5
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
C {devices/lab_pin.sym} 220 570 0 1 {name=lME2d lab=E1}
C {devices/lab_pin.sym} 180 600 0 0 {name=lME2g lab=RWLE}
C {devices/lab_pin.sym} 220 630 0 1 {name=lME2s lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=lME2b lab=VSS}
T {group E: 2-stack, bottom} 260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MEP1
L=0.5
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
C {devices/lab_pin.sym} 420 570 0 1 {name=lMEP1d lab=VSS}
C {devices/lab_pin.sym} 380 600 0 0 {name=lMEP1g lab=RWLE}
C {devices/lab_pin.sym} 420 630 0 1 {name=lMEP1s lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=lMEP1b lab=VSS}
T {E line padding to 4 gates} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MEP2
L=0.5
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
C {devices/lab_pin.sym} 620 570 0 1 {name=lMEP2d lab=VSS}
C {devices/lab_pin.sym} 580 600 0 0 {name=lMEP2g lab=RWLE}
C {devices/lab_pin.sym} 620 630 0 1 {name=lMEP2s lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=lMEP2b lab=VSS}
T {E line padding to 4 gates} 660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MF1
L=0.5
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
C {devices/lab_pin.sym} 820 570 0 1 {name=lMF1d lab=RBL}
C {devices/lab_pin.sym} 780 600 0 0 {name=lMF1g lab=RWLF}
C {devices/lab_pin.sym} 820 630 0 1 {name=lMF1s lab=F1}
C {devices/lab_pin.sym} 820 600 0 1 {name=lMF1b lab=VSS}
T {group F: 4-stack} 860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MF2
L=0.5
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
C {devices/lab_pin.sym} 1020 570 0 1 {name=lMF2d lab=F1}
C {devices/lab_pin.sym} 980 600 0 0 {name=lMF2g lab=RWLF}
C {devices/lab_pin.sym} 1020 630 0 1 {name=lMF2s lab=F2}
C {devices/lab_pin.sym} 1020 600 0 1 {name=lMF2b lab=VSS}
T {group F: 4-stack} 1060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MF3
L=0.5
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
C {devices/lab_pin.sym} 1220 570 0 1 {name=lMF3d lab=F2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=lMF3g lab=RWLF}
C {devices/lab_pin.sym} 1220 630 0 1 {name=lMF3s lab=F3}
C {devices/lab_pin.sym} 1220 600 0 1 {name=lMF3b lab=VSS}
T {group F: 4-stack} 1260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MF4
L=0.5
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
C {devices/lab_pin.sym} 1420 570 0 1 {name=lMF4d lab=F3}
C {devices/lab_pin.sym} 1380 600 0 0 {name=lMF4g lab=RWLF}
C {devices/lab_pin.sym} 1420 630 0 1 {name=lMF4s lab=VSS}
C {devices/lab_pin.sym} 1420 600 0 1 {name=lMF4b lab=VSS}
T {group F: 4-stack, bottom} 1460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MX1
L=0.5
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
C {devices/lab_pin.sym} 20 870 0 1 {name=lMX1d lab=RBL}
C {devices/lab_pin.sym} -20 900 0 0 {name=lMX1g lab=VSS}
C {devices/lab_pin.sym} 20 930 0 1 {name=lMX1s lab=VSS}
C {devices/lab_pin.sym} 20 900 0 1 {name=lMX1b lab=VSS}
T {contacted off dummy: RBL carries 17 drains like a bitline} 60 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MX2
L=0.5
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
C {devices/lab_pin.sym} 220 870 0 1 {name=lMX2d lab=RBL}
C {devices/lab_pin.sym} 180 900 0 0 {name=lMX2g lab=VSS}
C {devices/lab_pin.sym} 220 930 0 1 {name=lMX2s lab=VSS}
C {devices/lab_pin.sym} 220 900 0 1 {name=lMX2b lab=VSS}
T {contacted off dummy: RBL carries 17 drains like a bitline} 260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MX3
L=0.5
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
C {devices/lab_pin.sym} 420 870 0 1 {name=lMX3d lab=RBL}
C {devices/lab_pin.sym} 380 900 0 0 {name=lMX3g lab=VSS}
C {devices/lab_pin.sym} 420 930 0 1 {name=lMX3s lab=VSS}
C {devices/lab_pin.sym} 420 900 0 1 {name=lMX3b lab=VSS}
T {contacted off dummy: RBL carries 17 drains like a bitline} 460 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MX4
L=0.5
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
C {devices/lab_pin.sym} 620 870 0 1 {name=lMX4d lab=RBL}
C {devices/lab_pin.sym} 580 900 0 0 {name=lMX4g lab=VSS}
C {devices/lab_pin.sym} 620 930 0 1 {name=lMX4s lab=VSS}
C {devices/lab_pin.sym} 620 900 0 1 {name=lMX4b lab=VSS}
T {contacted off dummy: RBL carries 17 drains like a bitline} 660 890 0 0 0.2 0.2 {}
