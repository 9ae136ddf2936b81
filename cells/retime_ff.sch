v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=d}
C {iopin.sym} -400 40 0 0 {name=p2 lab=ck}
C {iopin.sym} -400 80 0 0 {name=p3 lab=fb}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {devices/pmos_lvt.sym} 0 0 0 0 {name=N1 l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin: true single-phase flop, minimum load on the level shift} 120 -10 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 520 0 0 0 {name=N2 l=20n nfin=1}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=a}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vdd}
T {as N1} 640 -10 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 0 0 0 {name=N3 l=20n nfin=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {as N1} 1160 -10 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 0 0 0 {name=N4 l=20n nfin=1}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 1580 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vdd}
T {1 fin: precharges only two gates} 1680 -10 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 140 0 0 {name=N5 l=20n nfin=2}
C {lab_pin.sym} 20 110 0 0 {name=l17 lab=y}
C {lab_pin.sym} -20 140 0 0 {name=l18 lab=x}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=b}
C {lab_pin.sym} 20 140 0 0 {name=l20 lab=vss}
T {2 fins: two in series, evaluate as fast as the precharge} 120 130 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 140 0 0 {name=N6 l=20n nfin=2}
C {lab_pin.sym} 540 110 0 0 {name=l21 lab=b}
C {lab_pin.sym} 500 140 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 540 170 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 540 140 0 0 {name=l24 lab=vss}
T {as N5} 640 130 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 140 0 0 {name=N7 l=20n nfin=2}
C {lab_pin.sym} 1060 110 0 0 {name=l25 lab=fbn}
C {lab_pin.sym} 1020 140 0 0 {name=l26 lab=y}
C {lab_pin.sym} 1060 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1060 140 0 0 {name=l28 lab=vdd}
T {2 fins: drives the 5 gate fins of N10 and N11} 1160 130 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 140 0 0 {name=N8 l=20n nfin=2}
C {lab_pin.sym} 1580 110 0 0 {name=l29 lab=fbn}
C {lab_pin.sym} 1540 140 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 1580 170 0 0 {name=l31 lab=c}
C {lab_pin.sym} 1580 140 0 0 {name=l32 lab=vss}
T {as N7} 1680 130 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 280 0 0 {name=N9 l=20n nfin=2}
C {lab_pin.sym} 20 250 0 0 {name=l33 lab=c}
C {lab_pin.sym} -20 280 0 0 {name=l34 lab=y}
C {lab_pin.sym} 20 310 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l36 lab=vss}
T {as N7} 120 270 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 280 0 0 {name=N10 l=20n nfin=2}
C {lab_pin.sym} 540 250 0 0 {name=l37 lab=fb}
C {lab_pin.sym} 500 280 0 0 {name=l38 lab=fbn}
C {lab_pin.sym} 540 310 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 540 280 0 0 {name=l40 lab=vss}
T {2 fins: static output into the 1 fF route and the PFD} 640 270 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 280 0 0 {name=N11 l=20n nfin=3}
C {lab_pin.sym} 1060 250 0 0 {name=l41 lab=fb}
C {lab_pin.sym} 1020 280 0 0 {name=l42 lab=fbn}
C {lab_pin.sym} 1060 310 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 280 0 0 {name=l44 lab=vdd}
T {3 fins: as N10, pmos a third weaker a fin} 1160 270 0 0 0.2 0.2 {}
C {capa.sym} 1560 280 0 0 {name=C1 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 250 0 0 {name=l45 lab=a}
C {lab_pin.sym} 1560 310 0 0 {name=l46 lab=vss}
C {capa.sym} 0 420 0 0 {name=C2 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 390 0 0 {name=l47 lab=x}
C {lab_pin.sym} 0 450 0 0 {name=l48 lab=vss}
C {capa.sym} 520 420 0 0 {name=C3 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 390 0 0 {name=l49 lab=y}
C {lab_pin.sym} 520 450 0 0 {name=l50 lab=vss}
C {capa.sym} 1040 420 0 0 {name=C4 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 390 0 0 {name=l51 lab=b}
C {lab_pin.sym} 1040 450 0 0 {name=l52 lab=vss}
C {capa.sym} 1560 420 0 0 {name=C5 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 390 0 0 {name=l53 lab=fbn}
C {lab_pin.sym} 1560 450 0 0 {name=l54 lab=vss}
C {capa.sym} 0 560 0 0 {name=C6 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 530 0 0 {name=l55 lab=c}
C {lab_pin.sym} 0 590 0 0 {name=l56 lab=vss}
C {capa.sym} 520 560 0 0 {name=C7 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 530 0 0 {name=l57 lab=fb}
C {lab_pin.sym} 520 590 0 0 {name=l58 lab=vss}
