v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=a}
C {iopin.sym} -400 40 0 0 {name=p2 lab=y}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {devices/nmos_lvt.sym} 0 0 0 0 {name=N1 l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {drives one 2-fin CML input} 120 -10 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 520 0 0 0 {name=N2 l=20n nfin=1}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=y}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vdd}
T {as N1} 640 -10 0 0 0.2 0.2 {}
C {capa.sym} 1040 0 0 0 {name=C1 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 lab=y}
C {lab_pin.sym} 1040 30 0 0 {name=l10 lab=vss}
