v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rom_res: one unit of the VREF divider (rom_vref uses 10, 1 over 9).
res_high_po, body terminal to VSS.} -200 -200 0 0 0.3 0.3 {}
T {W 0.69: a standard high-po width; at equal R it is twice as long as a 0.35 unit,
so its mismatch is half.
L 50: 325 Ohm/sq x 50.25/0.69 + head = ~24 kOhm a unit, ~240 kOhm for ten:
7.5 uA at tt; measured 6.2 (ss_cold) to 9.0 uA (ff_hot) for ten (5-10 uA).
One unit's sigma ~0.35% (2.06%/sqrt(WL)): VREF sigma ~0.04%, under 1 mV.} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=0.69
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -150 -100 0 0 {name=p1 lab=P}
C {devices/iopin.sym} -150 -70 0 0 {name=p2 lab=N}
C {devices/iopin.sym} -150 -40 0 0 {name=p3 lab=VSS}
