v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=a}
C {iopin.sym} -400 40 0 0 {name=p2 lab=ab}
C {iopin.sym} -400 80 0 0 {name=p3 lab=y}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vbn_cml}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {devices/nmos_lvt.sym} 0 0 0 0 {name=N1 l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=m}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ab}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=t}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {2 fins: converter pair, fully steered by the CML swing at every corner} 120 -10 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 0 0 0 {name=N2 l=20n nfin=2}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=t}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
T {as N1} 640 -10 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 0 0 0 {name=N3 l=20n nfin=2}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=m}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=m}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vdd}
T {mirror load, so that x swings near both rails} 1160 -10 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 0 0 0 {name=N4 l=20n nfin=2}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 lab=x}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=m}
C {lab_pin.sym} 1580 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vdd}
T {as N3} 1680 -10 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 140 0 0 {name=N5 l=40n nfin=8}
C {lab_pin.sym} 20 110 0 0 {name=l17 lab=t}
C {lab_pin.sym} -20 140 0 0 {name=l18 lab=vbn_cml}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 140 0 0 {name=l20 lab=vss}
T {tail: 8 fins at 40 nm, twice the diode in cell 1, enough for 4.5 GHz at ss} 120 130 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 140 0 0 {name=N6 l=20n nfin=2}
C {lab_pin.sym} 540 110 0 0 {name=l21 lab=y}
C {lab_pin.sym} 500 140 0 0 {name=l22 lab=x}
C {lab_pin.sym} 540 170 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 540 140 0 0 {name=l24 lab=vss}
T {output inverter, squares x} 640 130 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 140 0 0 {name=N7 l=20n nfin=3}
C {lab_pin.sym} 1060 110 0 0 {name=l25 lab=y}
C {lab_pin.sym} 1020 140 0 0 {name=l26 lab=x}
C {lab_pin.sym} 1060 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1060 140 0 0 {name=l28 lab=vdd}
T {as N6} 1160 130 0 0 0.2 0.2 {}
C {capa.sym} 1560 140 0 0 {name=C1 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 110 0 0 {name=l29 lab=y}
C {lab_pin.sym} 1560 170 0 0 {name=l30 lab=vss}
C {capa.sym} 0 280 0 0 {name=C2 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 250 0 0 {name=l31 lab=x}
C {lab_pin.sym} 0 310 0 0 {name=l32 lab=vss}
C {capa.sym} 520 280 0 0 {name=C3 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 250 0 0 {name=l33 lab=m}
C {lab_pin.sym} 520 310 0 0 {name=l34 lab=vss}
C {capa.sym} 1040 280 0 0 {name=C4 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 250 0 0 {name=l35 lab=t}
C {lab_pin.sym} 1040 310 0 0 {name=l36 lab=vss}
