v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rom_mux: column mux pass device. PMOS between BL and SL, on while SEL_N is low;
all four of a group are on in precharge (SL and its bitlines equalize).} -200 -200 0 0 0.3 0.3 {}
T {PMOS: passes levels near VDD with full gate drive (Vgs = -VDD).
W 1.0: carries the bitline precharge from SL's rom_pre (within 1.2 mV in 4 ns at
ss_cold, see rom_pre). W 2.0 was tried: it doubles the turn-off kick of the three
unselected devices on SL (SL - RL before SAE 56 mV against 14 mV at tt) and gave a
larger SA offset spread on the real loads (sigma 5.6 against 4.9 mV at tt, 30 samples).
L 0.15: shortest, least channel charge kicked into SL when SEL_N rises.} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SEL_N}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -150 -100 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -150 -70 0 0 {name=p2 lab=SL}
C {devices/ipin.sym} -150 -40 0 0 {name=p3 lab=SEL_N}
C {devices/iopin.sym} -150 -10 0 0 {name=p4 lab=VDD}
