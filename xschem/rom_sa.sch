v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inputs near VDD: nmos pair} -400 -700 0 0 0.2 0.2 {}
T {tail 1.0/0.15: 0.5 fF on SAE, low pair overdrive for gain} -60 470 0 0 0.2 0.2 {}
T {pair 4.0/1.0 (4 um2): 2.6 mV sigma a pair} -420 320 0 0 0.2 0.2 {}
T {cross nmos 3.0/0.5: half its offset reaches the input, short l mismatches worst} 260 70 0 0 0.2 0.2 {}
T {cross pmos 1.0/0.3: a tenth of its offset reaches the input} 260 -110 0 0 0.2 0.2 {}
T {reset 0.42: back within the precharge} -700 -130 0 0 0.2 0.2 {}
T {equal inverters p 2.5 n 0.42: fast rise of sn/rn, trip 0.53 vdd still below the loser's dip (0.65 vdd), same load on outn and outp} 760 -150 0 0 0.2 0.2 {}
T {nor latch: dout stack 2.5, pull-downs on rn and sn 1.0, for a dfxtp d pin + 5 fF; sn's pmos 2.5 as rn's: equal loads on sn and rn} 1260 -300 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=SL}
C {devices/ipin.sym} -400 -570 0 0 {name=p2 lab=RL}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} -400 -510 0 0 {name=p4 lab=DOUT}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M0
L=0.15
W=1.0
nf=1
mult=1
ad="'1.0*0.29'" pd="'2*(1.0+0.29)'"
as="'1.0*0.29'" ps="'2*(1.0+0.29)'"
nrd="'0.29/1.0'" nrs="'0.29/1.0'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=lM0t sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 400 0 0 {name=lM0g sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 20 430 0 1 {name=lM0u sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=lM0b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 250 0 0 {name=M1
L=1.0
W=4.0
nf=1
mult=1
ad="'4.0*0.29'" pd="'2*(4.0+0.29)'"
as="'4.0*0.29'" ps="'2*(4.0+0.29)'"
nrd="'0.29/4.0'" nrs="'0.29/4.0'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 220 0 1 {name=lM1t sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -220 250 0 0 {name=lM1g sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} -180 280 0 1 {name=lM1u sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -180 250 0 1 {name=lM1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=M2
L=1.0
W=4.0
nf=1
mult=1
ad="'4.0*0.29'" pd="'2*(4.0+0.29)'"
as="'4.0*0.29'" ps="'2*(4.0+0.29)'"
nrd="'0.29/4.0'" nrs="'0.29/4.0'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 220 0 1 {name=lM2t sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 180 250 0 0 {name=lM2g sig_type=std_logic lab=RL}
C {devices/lab_pin.sym} 220 280 0 1 {name=lM2u sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 220 250 0 1 {name=lM2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=M3
L=0.5
W=3.0
nf=1
mult=1
ad="'3.0*0.29'" pd="'2*(3.0+0.29)'"
as="'3.0*0.29'" ps="'2*(3.0+0.29)'"
nrd="'0.29/3.0'" nrs="'0.29/3.0'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 70 0 1 {name=lM3t sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -220 100 0 0 {name=lM3g sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -180 130 0 1 {name=lM3u sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -180 100 0 1 {name=lM3b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4
L=0.5
W=3.0
nf=1
mult=1
ad="'3.0*0.29'" pd="'2*(3.0+0.29)'"
as="'3.0*0.29'" ps="'2*(3.0+0.29)'"
nrd="'0.29/3.0'" nrs="'0.29/3.0'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 70 0 1 {name=lM4t sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 180 100 0 0 {name=lM4g sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 220 130 0 1 {name=lM4u sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 220 100 0 1 {name=lM4b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -50 0 0 {name=M5
L=0.3
W=1.0
nf=1
mult=1
ad="'1.0*0.29'" pd="'2*(1.0+0.29)'"
as="'1.0*0.29'" ps="'2*(1.0+0.29)'"
nrd="'0.29/1.0'" nrs="'0.29/1.0'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -80 0 1 {name=lM5t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -220 -50 0 0 {name=lM5g sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -180 -20 0 1 {name=lM5u sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -180 -50 0 1 {name=lM5b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -50 0 0 {name=M6
L=0.3
W=1.0
nf=1
mult=1
ad="'1.0*0.29'" pd="'2*(1.0+0.29)'"
as="'1.0*0.29'" ps="'2*(1.0+0.29)'"
nrd="'0.29/1.0'" nrs="'0.29/1.0'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -80 0 1 {name=lM6t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -50 0 0 {name=lM6g sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 220 -20 0 1 {name=lM6u sig_type=std_logic lab=OUTP}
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
C {devices/lab_pin.sym} -380 -80 0 1 {name=lM7t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 -50 0 0 {name=lM7g sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} -380 -20 0 1 {name=lM7u sig_type=std_logic lab=OUTN}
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
C {devices/lab_pin.sym} 420 -80 0 1 {name=lM8t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -50 0 0 {name=lM8g sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 420 -20 0 1 {name=lM8u sig_type=std_logic lab=OUTP}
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
C {devices/lab_pin.sym} -380 120 0 1 {name=lM9t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 150 0 0 {name=lM9g sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} -380 180 0 1 {name=lM9u sig_type=std_logic lab=DP}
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
C {devices/lab_pin.sym} 420 120 0 1 {name=lM10t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 150 0 0 {name=lM10g sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 420 180 0 1 {name=lM10u sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 420 150 0 1 {name=lM10b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -50 0 0 {name=M11
L=0.15
W=2.5
nf=1
mult=1
ad="'2.5*0.29'" pd="'2*(2.5+0.29)'"
as="'2.5*0.29'" ps="'2*(2.5+0.29)'"
nrd="'0.29/2.5'" nrs="'0.29/2.5'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -80 0 1 {name=lM11t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -50 0 0 {name=lM11g sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 820 -20 0 1 {name=lM11u sig_type=std_logic lab=SN}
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
C {devices/lab_pin.sym} 820 70 0 1 {name=lM12t sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 780 100 0 0 {name=lM12g sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 820 130 0 1 {name=lM12u sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 100 0 1 {name=lM12b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -50 0 0 {name=M13
L=0.15
W=2.5
nf=1
mult=1
ad="'2.5*0.29'" pd="'2*(2.5+0.29)'"
as="'2.5*0.29'" ps="'2*(2.5+0.29)'"
nrd="'0.29/2.5'" nrs="'0.29/2.5'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=lM13t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -50 0 0 {name=lM13g sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=lM13u sig_type=std_logic lab=RN}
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
C {devices/lab_pin.sym} 1020 70 0 1 {name=lM14t sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 980 100 0 0 {name=lM14g sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1020 130 0 1 {name=lM14u sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 1 {name=lM14b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=M15
L=0.15
W=2.5
nf=1
mult=1
ad="'2.5*0.29'" pd="'2*(2.5+0.29)'"
as="'2.5*0.29'" ps="'2*(2.5+0.29)'"
nrd="'0.29/2.5'" nrs="'0.29/2.5'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=lM15t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=lM15g sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=lM15u sig_type=std_logic lab=XQ}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=lM15b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -50 0 0 {name=M16
L=0.15
W=2.5
nf=1
mult=1
ad="'2.5*0.29'" pd="'2*(2.5+0.29)'"
as="'2.5*0.29'" ps="'2*(2.5+0.29)'"
nrd="'0.29/2.5'" nrs="'0.29/2.5'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=lM16t sig_type=std_logic lab=XQ}
C {devices/lab_pin.sym} 1280 -50 0 0 {name=lM16g sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1320 -20 0 1 {name=lM16u sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=lM16b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M17
L=0.15
W=1.0
nf=1
mult=1
ad="'1.0*0.29'" pd="'2*(1.0+0.29)'"
as="'1.0*0.29'" ps="'2*(1.0+0.29)'"
nrd="'0.29/1.0'" nrs="'0.29/1.0'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 70 0 1 {name=lM17t sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 1280 100 0 0 {name=lM17g sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 1320 130 0 1 {name=lM17u sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 100 0 1 {name=lM17b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M18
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
C {devices/lab_pin.sym} 1520 70 0 1 {name=lM18t sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 1480 100 0 0 {name=lM18g sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1520 130 0 1 {name=lM18u sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 100 0 1 {name=lM18b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M19
L=0.15
W=2.5
nf=1
mult=1
ad="'2.5*0.29'" pd="'2*(2.5+0.29)'"
as="'2.5*0.29'" ps="'2*(2.5+0.29)'"
nrd="'0.29/2.5'" nrs="'0.29/2.5'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=lM19t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=lM19g sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=lM19u sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=lM19b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -50 0 0 {name=M20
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
C {devices/lab_pin.sym} 1820 -80 0 1 {name=lM20t sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1780 -50 0 0 {name=lM20g sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 1820 -20 0 1 {name=lM20u sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=lM20b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M21
L=0.15
W=1.0
nf=1
mult=1
ad="'1.0*0.29'" pd="'2*(1.0+0.29)'"
as="'1.0*0.29'" ps="'2*(1.0+0.29)'"
nrd="'0.29/1.0'" nrs="'0.29/1.0'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 70 0 1 {name=lM21t sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1780 100 0 0 {name=lM21g sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1820 130 0 1 {name=lM21u sig_type=std_logic lab=VSS}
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
C {devices/lab_pin.sym} 2020 70 0 1 {name=lM22t sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1980 100 0 0 {name=lM22g sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 2020 130 0 1 {name=lM22u sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 100 0 1 {name=lM22b sig_type=std_logic lab=VSS}
