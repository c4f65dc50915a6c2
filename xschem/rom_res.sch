v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VREF divider unit} -200 -200 0 0 0.3 0.3 {}
T {W 0.35: a quarter of the poly of a 0.69 unit at equal R, so a quarter of the charge
that its substrate capacitance takes from VREF at power-up
L 122.5 gives about 123 kOhm, so ten draw 1.46 uA at tt
a unit's sigma of 0.31% leaves VREF a sigma of about 0.5 mV} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=0.35
L=122.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -150 -100 0 0 {name=p1 lab=P}
C {devices/iopin.sym} -150 -70 0 0 {name=p2 lab=N}
C {devices/iopin.sym} -150 -40 0 0 {name=p3 lab=VSS}
