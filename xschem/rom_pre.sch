v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rom_pre: line precharge. PMOS from VDD to its line, on while PRE_N is low.
rom_precharge puts one on each SL: the column mux is all-on in precharge, so it
restores SL and its four bitlines (no device on the bitlines: SL+BL and RL+dummy
line stay exact twins for the sense amplifier).} -200 -220 0 0 0.3 0.3 {}
T {W 0.84: at ss_cold (1.62 V, -40 C), all four bitlines 600 mV down and one of
them at 40 fF, every bitline is back within 1.2 mV of VDD 4 ns after PRE_N falls
(2 mV required), through the 1.0 um mux devices.
L 0.15: shortest, least gate charge kicked into SL when PRE_N rises.} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=0.84
nf=1
mult=1
ad="'0.84*0.29'" pd="'2*(0.84+0.29)'"
as="'0.84*0.29'" ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'" nrs="'0.29/0.84'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -150 -100 0 0 {name=p1 lab=BL}
C {devices/ipin.sym} -150 -70 0 0 {name=p2 lab=PRE_N}
C {devices/iopin.sym} -150 -40 0 0 {name=p3 lab=VDD}
