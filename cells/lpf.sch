v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 2 0 {name=p1 lab=vctrl1}
C {iopin.sym} 1900 -200 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -200 200 2 0 {name=p3 lab=vss}
N -200 -200 0 -200 {lab=vctrl1}
N 0 -200 300 -200 {lab=vctrl1}
N 300 -200 600 -200 {lab=vctrl1}
N 600 -200 1170 -200 {lab=vctrl1}
N 1230 -200 1400 -200 {lab=vctrl}
N 1400 -200 1700 -200 {lab=vctrl}
N 1700 -200 1900 -200 {lab=vctrl}
N -200 200 0 200 {lab=vss}
N 0 200 300 200 {lab=vss}
N 300 200 600 200 {lab=vss}
N 600 200 900 200 {lab=vss}
N 900 200 1400 200 {lab=vss}
N 1400 200 1700 200 {lab=vss}
C {capa.sym} 0 -100 0 0 {name=C2 value=\{0.8p*cap_scale\} m=1}
N 0 -200 0 -130 {lab=vctrl1}
N 0 -70 0 200 {lab=vss}
T {shunt pole capacitor} 20 -50 0 0 0.2 0.2 {}
C {capa.sym} 300 -100 0 0 {name=Cw1 value=\{1f*cap_scale*wire_scale\} m=1}
N 300 -200 300 -130 {lab=vctrl1}
N 300 -70 300 200 {lab=vss}
C {res.sym} 600 -140 0 0 {name=R1 value=\{2k*res_scale\} m=1}
N 600 -200 600 -170 {lab=vctrl1}
T {zero resistor: 2 k puts the table's codes
inside 4 to 15 for a 10 MHz loop} 620 -110 0 0 0.2 0.2 {}
N 600 -110 600 -20 {lab=nz}
C {lab_wire.sym} 600 -20 0 0 {name=l1 lab=nz}
N 600 -20 900 -20 {lab=nz}
C {capa.sym} 600 80 0 0 {name=C1 value=\{80p*cap_scale\} m=1}
N 600 -20 600 50 {lab=nz}
N 600 110 600 200 {lab=vss}
T {integrating capacitor, zero at 1 MHz with R1} 620 130 0 0 0.2 0.2 {}
C {capa.sym} 900 80 0 0 {name=Cw2 value=\{0.15f*cap_scale*wire_scale\} m=1}
N 900 -20 900 50 {lab=nz}
N 900 110 900 200 {lab=vss}
C {res.sym} 1200 -200 3 0 {name=R3 value=\{12k*res_scale\} m=1}
T {third-order section, pole near 64 MHz with C3} 1040 -170 0 0 0.2 0.2 {}
C {capa.sym} 1400 -100 0 0 {name=C3 value=\{0.2p*cap_scale\} m=1}
N 1400 -200 1400 -130 {lab=vctrl}
N 1400 -70 1400 200 {lab=vss}
T {third-order pole capacitor} 1420 -50 0 0 0.2 0.2 {}
C {capa.sym} 1700 -100 0 0 {name=Cw3 value=\{1f*cap_scale*wire_scale\} m=1}
N 1700 -200 1700 -130 {lab=vctrl}
N 1700 -70 1700 200 {lab=vss}
