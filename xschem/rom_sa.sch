v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rom_sa: StrongARM latch sense amplifier with an output SR latch.
SAE low (precharge, disabled cycle): M7-M10 hold OUTN, OUTP, DP, DN at VDD; the tail is off; DOUT holds.
SAE high: the NMOS pair compares SL with RL; the cross-coupled pair M3-M6 regenerates; the winner's
output falls (OUTN when SL > RL). Equal inverters M11-M14 buffer OUTN/OUTP, so both latch nodes see
the same load whatever DOUT holds (no history in the decision); the NOR latch M15-M22 sets DOUT = 1
on SN (SL > RL), resets it on RN, and holds it while SAE is low.
Inputs sit near VDD (SL at VDD or 100-400 mV below, RL at 0.9 VDD): an NMOS pair, gates near VDD.
Its kickback (~0.6 V common mode on the ~24 fF lines) is made common-mode by RL's dummy line, a twin
of SL + its bitline (rom_refline, rom_rlpre); the rest shows in the offset bench's mean.
benches/sa_offset.sp, 30 samples at each of the five corners: mean -1.05..-0.12 mV, sigma 3.08..3.33 mV.} -400 -1050 0 0 0.25 0.25 {}
T {M1, M2 input pair W 12 L 0.4 (4.8 um2 each): Vt sigma 3.36 mV um/sqrt(WL) a device,
2.2 mV for the pair; with the cross pair and the line devices 3.1-3.3 mV (target <= 4).
L 0.4, not 0.5: more gm for the area, so the resolve time stays at 0.25 ns at tt.} -420 330 0 0 0.2 0.2 {}
T {M0 tail W 12 L 0.15: pulls DP/DN down fast once SAE rises (4 um: +25 ps at tt).} 60 400 0 0 0.2 0.2 {}
T {M3, M4 W 5 L 0.25 (1.25 um2): the NMOS cross pair is the second offset source
(1 x 0.15 gave 10 mV sigma); L 0.25, not 0.3, for speed.} 260 70 0 0 0.2 0.2 {}
T {M5, M6 W 2 L 0.15: PMOS cross pair; its mismatch is second order (L 0.3 changed
nothing), so shortest for regeneration speed.} 260 -110 0 0 0.2 0.2 {}
T {M7-M10 W 0.42: reset within the 5 ns precharge; smallest load on the latch nodes.} -700 -130 0 0 0.2 0.2 {}
T {M11-M14 inverters P 1.26 / N 0.42: threshold ~0.5 VDD, below the loser's dip (~0.6 VDD
with 50 mV in), equal loads on OUTN and OUTP. Within ~1 mV of the flip at ss_cold both
outputs rest near 0.44 VDD (regeneration tau ~0.15 ns) and SN, RN may rise together
for a while: DOUT can move before it settles; not reachable with read signal.} 760 -150 0 0 0.2 0.2 {}
T {M15-M18 NOR driving DOUT (a kit dfxtp D pin + 5 fF): P stack 3.0 / N 0.84.
M19-M22 NOR driving QB only: P 1.26, N 0.84 (set) and 0.42 (feedback).
SAE 50% to DOUT 50%, +-50 mV in: 0.25/0.24 ns tt, 0.37/0.34 ns ss_cold, 0.19/0.20 ff_hot.} 1260 -300 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=SL}
C {devices/ipin.sym} -400 -570 0 0 {name=p2 lab=RL}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} -400 -510 0 0 {name=p4 lab=DOUT}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M0
L=0.15
W=12
nf=1
mult=1
ad="'12*0.29'" pd="'2*(12+0.29)'"
as="'12*0.29'" ps="'2*(12+0.29)'"
nrd="'0.29/12'" nrs="'0.29/12'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=lM0d sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 400 0 0 {name=lM0g sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 20 430 0 1 {name=lM0s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=lM0b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 250 0 0 {name=M1
L=0.4
W=12
nf=1
mult=1
ad="'12*0.29'" pd="'2*(12+0.29)'"
as="'12*0.29'" ps="'2*(12+0.29)'"
nrd="'0.29/12'" nrs="'0.29/12'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 220 0 1 {name=lM1d sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -220 250 0 0 {name=lM1g sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} -180 280 0 1 {name=lM1s sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -180 250 0 1 {name=lM1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=M2
L=0.4
W=12
nf=1
mult=1
ad="'12*0.29'" pd="'2*(12+0.29)'"
as="'12*0.29'" ps="'2*(12+0.29)'"
nrd="'0.29/12'" nrs="'0.29/12'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 220 0 1 {name=lM2d sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 180 250 0 0 {name=lM2g sig_type=std_logic lab=RL}
C {devices/lab_pin.sym} 220 280 0 1 {name=lM2s sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 220 250 0 1 {name=lM2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=M3
L=0.25
W=5
nf=1
mult=1
ad="'5*0.29'" pd="'2*(5+0.29)'"
as="'5*0.29'" ps="'2*(5+0.29)'"
nrd="'0.29/5'" nrs="'0.29/5'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 70 0 1 {name=lM3d sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -220 100 0 0 {name=lM3g sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -180 130 0 1 {name=lM3s sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -180 100 0 1 {name=lM3b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4
L=0.25
W=5
nf=1
mult=1
ad="'5*0.29'" pd="'2*(5+0.29)'"
as="'5*0.29'" ps="'2*(5+0.29)'"
nrd="'0.29/5'" nrs="'0.29/5'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 70 0 1 {name=lM4d sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 180 100 0 0 {name=lM4g sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 220 130 0 1 {name=lM4s sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 220 100 0 1 {name=lM4b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -50 0 0 {name=M5
L=0.15
W=2
nf=1
mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'"
as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -20 0 1 {name=lM5d sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -220 -50 0 0 {name=lM5g sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -180 -80 0 1 {name=lM5s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -50 0 1 {name=lM5b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -50 0 0 {name=M6
L=0.15
W=2
nf=1
mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'"
as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -20 0 1 {name=lM6d sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 180 -50 0 0 {name=lM6g sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 220 -80 0 1 {name=lM6s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -50 0 1 {name=lM6b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -400 -50 0 0 {name=M7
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
C {devices/lab_pin.sym} -380 -20 0 1 {name=lM7d sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -420 -50 0 0 {name=lM7g sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} -380 -80 0 1 {name=lM7s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -380 -50 0 1 {name=lM7b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -50 0 0 {name=M8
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
C {devices/lab_pin.sym} 420 -20 0 1 {name=lM8d sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 380 -50 0 0 {name=lM8g sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 420 -80 0 1 {name=lM8s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -50 0 1 {name=lM8b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -400 150 0 0 {name=M9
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
C {devices/lab_pin.sym} -380 180 0 1 {name=lM9d sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -420 150 0 0 {name=lM9g sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} -380 120 0 1 {name=lM9s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -380 150 0 1 {name=lM9b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=M10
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
C {devices/lab_pin.sym} 420 180 0 1 {name=lM10d sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 380 150 0 0 {name=lM10g sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 420 120 0 1 {name=lM10s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 150 0 1 {name=lM10b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -50 0 0 {name=M11
L=0.15
W=1.26
nf=1
mult=1
ad="'1.26*0.29'" pd="'2*(1.26+0.29)'"
as="'1.26*0.29'" ps="'2*(1.26+0.29)'"
nrd="'0.29/1.26'" nrs="'0.29/1.26'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -20 0 1 {name=lM11d sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 780 -50 0 0 {name=lM11g sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 820 -80 0 1 {name=lM11s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -50 0 1 {name=lM11b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M12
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
C {devices/lab_pin.sym} 820 70 0 1 {name=lM12d sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 780 100 0 0 {name=lM12g sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 820 130 0 1 {name=lM12s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 100 0 1 {name=lM12b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -50 0 0 {name=M13
L=0.15
W=1.26
nf=1
mult=1
ad="'1.26*0.29'" pd="'2*(1.26+0.29)'"
as="'1.26*0.29'" ps="'2*(1.26+0.29)'"
nrd="'0.29/1.26'" nrs="'0.29/1.26'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=lM13d sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 980 -50 0 0 {name=lM13g sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=lM13s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=lM13b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M14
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
C {devices/lab_pin.sym} 1020 70 0 1 {name=lM14d sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 980 100 0 0 {name=lM14g sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1020 130 0 1 {name=lM14s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 1 {name=lM14b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=M15
L=0.15
W=3
nf=1
mult=1
ad="'3*0.29'" pd="'2*(3+0.29)'"
as="'3*0.29'" ps="'2*(3+0.29)'"
nrd="'0.29/3'" nrs="'0.29/3'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=lM15d sig_type=std_logic lab=XQ}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=lM15g sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=lM15s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=lM15b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -50 0 0 {name=M16
L=0.15
W=3
nf=1
mult=1
ad="'3*0.29'" pd="'2*(3+0.29)'"
as="'3*0.29'" ps="'2*(3+0.29)'"
nrd="'0.29/3'" nrs="'0.29/3'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -20 0 1 {name=lM16d sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 1280 -50 0 0 {name=lM16g sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=lM16s sig_type=std_logic lab=XQ}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=lM16b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M17
L=0.15
W=0.84
nf=1
mult=1
ad="'0.84*0.29'" pd="'2*(0.84+0.29)'"
as="'0.84*0.29'" ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'" nrs="'0.29/0.84'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 70 0 1 {name=lM17d sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 1280 100 0 0 {name=lM17g sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 1320 130 0 1 {name=lM17s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 100 0 1 {name=lM17b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M18
L=0.15
W=0.84
nf=1
mult=1
ad="'0.84*0.29'" pd="'2*(0.84+0.29)'"
as="'0.84*0.29'" ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'" nrs="'0.29/0.84'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 70 0 1 {name=lM18d sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 1480 100 0 0 {name=lM18g sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1520 130 0 1 {name=lM18s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 100 0 1 {name=lM18b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M19
L=0.15
W=1.26
nf=1
mult=1
ad="'1.26*0.29'" pd="'2*(1.26+0.29)'"
as="'1.26*0.29'" ps="'2*(1.26+0.29)'"
nrd="'0.29/1.26'" nrs="'0.29/1.26'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=lM19d sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=lM19g sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=lM19s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=lM19b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -50 0 0 {name=M20
L=0.15
W=1.26
nf=1
mult=1
ad="'1.26*0.29'" pd="'2*(1.26+0.29)'"
as="'1.26*0.29'" ps="'2*(1.26+0.29)'"
nrd="'0.29/1.26'" nrs="'0.29/1.26'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -20 0 1 {name=lM20d sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1780 -50 0 0 {name=lM20g sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 1820 -80 0 1 {name=lM20s sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=lM20b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M21
L=0.15
W=0.84
nf=1
mult=1
ad="'0.84*0.29'" pd="'2*(0.84+0.29)'"
as="'0.84*0.29'" ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'" nrs="'0.29/0.84'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 70 0 1 {name=lM21d sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1780 100 0 0 {name=lM21g sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1820 130 0 1 {name=lM21s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 100 0 1 {name=lM21b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=M22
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
C {devices/lab_pin.sym} 2020 70 0 1 {name=lM22d sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1980 100 0 0 {name=lM22g sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 2020 130 0 1 {name=lM22s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 100 0 1 {name=lM22b sig_type=std_logic lab=VSS}
