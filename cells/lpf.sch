v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vctrl1}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {capa.sym} 0 0 0 0 {name=C2 value=\{0.8p*cap_scale\} m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {shunt pole capacitor} 120 -10 0 0 0.2 0.2 {}
C {res.sym} 520 0 0 0 {name=R1 value=\{2k*res_scale\} m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=vctrl1}
C {lab_pin.sym} 520 30 0 0 {name=l4 lab=nz}
T {zero resistor: 2 k puts the table's codes inside 4 to 15 for a 10 MHz loop} 640 -10 0 0 0.2 0.2 {}
C {capa.sym} 1040 0 0 0 {name=C1 value=\{80p*cap_scale\} m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l5 lab=nz}
C {lab_pin.sym} 1040 30 0 0 {name=l6 lab=vss}
T {integrating capacitor, zero at 1 MHz with R1} 1160 -10 0 0 0.2 0.2 {}
C {res.sym} 1560 0 0 0 {name=R3 value=\{12k*res_scale\} m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l7 lab=vctrl1}
C {lab_pin.sym} 1560 30 0 0 {name=l8 lab=vctrl}
T {third-order section, pole near 64 MHz with C3} 1680 -10 0 0 0.2 0.2 {}
C {capa.sym} 0 140 0 0 {name=C3 value=\{0.2p*cap_scale\} m=1}
C {lab_pin.sym} 0 110 0 0 {name=l9 lab=vctrl}
C {lab_pin.sym} 0 170 0 0 {name=l10 lab=vss}
T {third-order pole capacitor} 120 130 0 0 0.2 0.2 {}
C {capa.sym} 520 140 0 0 {name=Cw1 value=\{1f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 110 0 0 {name=l11 lab=vctrl1}
C {lab_pin.sym} 520 170 0 0 {name=l12 lab=vss}
C {capa.sym} 1040 140 0 0 {name=Cw2 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 110 0 0 {name=l13 lab=nz}
C {lab_pin.sym} 1040 170 0 0 {name=l14 lab=vss}
C {capa.sym} 1560 140 0 0 {name=Cw3 value=\{1f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 110 0 0 {name=l15 lab=vctrl}
C {lab_pin.sym} 1560 170 0 0 {name=l16 lab=vss}
