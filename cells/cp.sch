v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=up}
C {iopin.sym} -400 40 0 0 {name=p2 lab=upb}
C {iopin.sym} -400 80 0 0 {name=p3 lab=dn}
C {iopin.sym} -400 120 0 0 {name=p4 lab=dnb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=icp0}
C {iopin.sym} -400 200 0 0 {name=p6 lab=icp1}
C {iopin.sym} -400 240 0 0 {name=p7 lab=icp2}
C {iopin.sym} -400 280 0 0 {name=p8 lab=icp3}
C {iopin.sym} -400 320 0 0 {name=p9 lab=en}
C {iopin.sym} -400 360 0 0 {name=p10 lab=park_sel0}
C {iopin.sym} -400 400 0 0 {name=p11 lab=park_sel1}
C {iopin.sym} -400 440 0 0 {name=p12 lab=ref_missing}
C {iopin.sym} -400 480 0 0 {name=p13 lab=iref}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vpark_lo}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vpark_mid}
C {iopin.sym} -400 600 0 0 {name=p16 lab=vpark_hi}
C {iopin.sym} -400 640 0 0 {name=p17 lab=vctrl1}
C {iopin.sym} -400 680 0 0 {name=p18 lab=vdd}
C {iopin.sym} -400 720 0 0 {name=p19 lab=vss}
C {devices/nmos_lvt.sym} 0 0 0 0 {name=N1 l=60n nfin=32}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode for the 12.5 uA unit, 60 nm and 0.4 uA per fin for a soft knee} 120 -10 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 0 0 0 {name=N2 l=60n nfin=8}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=b0}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
T {bit 0: quarter of the diode, 3.125 uA} 640 -10 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 0 0 0 {name=N3 l=60n nfin=16}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=pg}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=b1}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {bit 1: 6.25 uA} 1160 -10 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 0 0 0 {name=N4 l=60n nfin=32}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 lab=pg}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 1580 30 0 0 {name=l15 lab=b2}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vss}
T {bit 2: 12.5 uA} 1680 -10 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 140 0 0 {name=N5 l=60n nfin=64}
C {lab_pin.sym} 20 110 0 0 {name=l17 lab=pg}
C {lab_pin.sym} -20 140 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=b3}
C {lab_pin.sym} 20 140 0 0 {name=l20 lab=vss}
T {bit 3: 25 uA} 120 130 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 140 0 0 {name=N6 l=20n nfin=8}
C {lab_pin.sym} 540 110 0 0 {name=l21 lab=b0}
C {lab_pin.sym} 500 140 0 0 {name=l22 lab=icp0}
C {lab_pin.sym} 540 170 0 0 {name=l23 lab=bs}
C {lab_pin.sym} 540 140 0 0 {name=l24 lab=vss}
T {bit switch: 1 mV here is 3% of current in weak inversion} 640 130 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 140 0 0 {name=N7 l=20n nfin=16}
C {lab_pin.sym} 1060 110 0 0 {name=l25 lab=b1}
C {lab_pin.sym} 1020 140 0 0 {name=l26 lab=icp1}
C {lab_pin.sym} 1060 170 0 0 {name=l27 lab=bs}
C {lab_pin.sym} 1060 140 0 0 {name=l28 lab=vss}
T {bit switch: 1 mV here is 3% of current in weak inversion} 1160 130 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 140 0 0 {name=N8 l=20n nfin=32}
C {lab_pin.sym} 1580 110 0 0 {name=l29 lab=b2}
C {lab_pin.sym} 1540 140 0 0 {name=l30 lab=icp2}
C {lab_pin.sym} 1580 170 0 0 {name=l31 lab=bs}
C {lab_pin.sym} 1580 140 0 0 {name=l32 lab=vss}
T {bit switch: 1 mV here is 3% of current in weak inversion} 1680 130 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 280 0 0 {name=N9 l=20n nfin=64}
C {lab_pin.sym} 20 250 0 0 {name=l33 lab=b3}
C {lab_pin.sym} -20 280 0 0 {name=l34 lab=icp3}
C {lab_pin.sym} 20 310 0 0 {name=l35 lab=bs}
C {lab_pin.sym} 20 280 0 0 {name=l36 lab=vss}
T {bit switch: 1 mV here is 3% of current in weak inversion} 120 270 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 280 0 0 {name=N48 l=20n nfin=256}
C {lab_pin.sym} 540 250 0 0 {name=l37 lab=bs}
C {lab_pin.sym} 500 280 0 0 {name=l38 lab=en}
C {lab_pin.sym} 540 310 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 540 280 0 0 {name=l40 lab=vss}
T {disable: cuts the reference so the up mirror gate reaches vdd, under 1 mV drop} 640 270 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 280 0 0 {name=N10 l=60n nfin=128}
C {lab_pin.sym} 1060 250 0 0 {name=l41 lab=pg}
C {lab_pin.sym} 1020 280 0 0 {name=l42 lab=pg}
C {lab_pin.sym} 1060 310 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 280 0 0 {name=l44 lab=vdd}
T {reference diode for code x 3.125 uA, fins for matching} 1160 270 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 280 0 0 {name=N11 l=60n nfin=512}
C {lab_pin.sym} 1580 250 0 0 {name=l45 lab=ps}
C {lab_pin.sym} 1540 280 0 0 {name=l46 lab=pg}
C {lab_pin.sym} 1580 310 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1580 280 0 0 {name=l48 lab=vdd}
T {up source 4x the diode, 512 fins for 0.7 mV of mismatch} 1680 270 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 0 420 0 0 {name=N12 l=60n nfin=128}
C {lab_pin.sym} 20 390 0 0 {name=l49 lab=ng}
C {lab_pin.sym} -20 420 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 20 450 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 420 0 0 {name=l52 lab=vdd}
T {feed of the down mirror, equal to the diode} 120 410 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 420 0 0 {name=N13 l=60n nfin=128}
C {lab_pin.sym} 540 390 0 0 {name=l53 lab=ng}
C {lab_pin.sym} 500 420 0 0 {name=l54 lab=ng}
C {lab_pin.sym} 540 450 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 540 420 0 0 {name=l56 lab=vss}
T {down mirror diode, same density as the sink} 640 410 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 420 0 0 {name=N14 l=60n nfin=512}
C {lab_pin.sym} 1060 390 0 0 {name=l57 lab=ns}
C {lab_pin.sym} 1020 420 0 0 {name=l58 lab=ng}
C {lab_pin.sym} 1060 450 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1060 420 0 0 {name=l60 lab=vss}
T {down sink 4x the diode, trimmed to the up current by the servo} 1160 410 0 0 0.2 0.2 {}
C {devices/pmos_slvt.sym} 1560 420 0 0 {name=N15 l=20n nfin=24}
C {lab_pin.sym} 1580 390 0 0 {name=l61 lab=vctrl1}
C {lab_pin.sym} 1540 420 0 0 {name=l62 lab=upb}
C {lab_pin.sym} 1580 450 0 0 {name=l63 lab=ps}
C {lab_pin.sym} 1580 420 0 0 {name=l64 lab=vdd}
T {up switch, slvt for drive with only 0.35 V on its gate} 1680 410 0 0 0.2 0.2 {}
C {devices/pmos_slvt.sym} 0 560 0 0 {name=N16 l=20n nfin=24}
C {lab_pin.sym} 20 530 0 0 {name=l65 lab=dummy}
C {lab_pin.sym} -20 560 0 0 {name=l66 lab=upl}
C {lab_pin.sym} 20 590 0 0 {name=l67 lab=ps}
C {lab_pin.sym} 20 560 0 0 {name=l68 lab=vdd}
T {dummy twin of the up switch} 120 550 0 0 0.2 0.2 {}
C {devices/nmos_rvt.sym} 520 560 0 0 {name=N17 l=20n nfin=32}
C {lab_pin.sym} 540 530 0 0 {name=l69 lab=vctrl1}
C {lab_pin.sym} 500 560 0 0 {name=l70 lab=dn}
C {lab_pin.sym} 540 590 0 0 {name=l71 lab=ns}
C {lab_pin.sym} 540 560 0 0 {name=l72 lab=vss}
T {down switch, rvt so it turns on as late as the slower PMOS side} 640 550 0 0 0.2 0.2 {}
C {devices/nmos_rvt.sym} 1040 560 0 0 {name=N18 l=20n nfin=32}
C {lab_pin.sym} 1060 530 0 0 {name=l73 lab=dummy}
C {lab_pin.sym} 1020 560 0 0 {name=l74 lab=dnl}
C {lab_pin.sym} 1060 590 0 0 {name=l75 lab=ns}
C {lab_pin.sym} 1060 560 0 0 {name=l76 lab=vss}
T {dummy twin of the down switch} 1160 550 0 0 0.2 0.2 {}
C {capa.sym} 1560 560 0 0 {name=Cd value=\{1p*cap_scale\} m=1}
C {lab_pin.sym} 1560 530 0 0 {name=l77 lab=dummy}
C {lab_pin.sym} 1560 590 0 0 {name=l78 lab=vss}
T {dominant pole of the current servo} 1680 550 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 0 700 0 0 {name=N39 l=20n nfin=4}
C {lab_pin.sym} 20 670 0 0 {name=l79 lab=upl}
C {lab_pin.sym} -20 700 0 0 {name=l80 lab=upb}
C {lab_pin.sym} 20 730 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l82 lab=vdd}
T {late up for the dummy: the branch makes before it breaks} 120 690 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 700 0 0 {name=N40 l=20n nfin=4}
C {lab_pin.sym} 540 670 0 0 {name=l83 lab=upl}
C {lab_pin.sym} 500 700 0 0 {name=l84 lab=upb}
C {lab_pin.sym} 540 730 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 540 700 0 0 {name=l86 lab=vss}
T {late up for the dummy, 4 fins for about 10 ps into the switch gate} 640 690 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 700 0 0 {name=N41 l=20n nfin=4}
C {lab_pin.sym} 1060 670 0 0 {name=l87 lab=dnl}
C {lab_pin.sym} 1020 700 0 0 {name=l88 lab=dn}
C {lab_pin.sym} 1060 730 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1060 700 0 0 {name=l90 lab=vdd}
T {late dnb for the dummy, mirror of the up side} 1160 690 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 700 0 0 {name=N42 l=20n nfin=4}
C {lab_pin.sym} 1580 670 0 0 {name=l91 lab=dnl}
C {lab_pin.sym} 1540 700 0 0 {name=l92 lab=dn}
C {lab_pin.sym} 1580 730 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1580 700 0 0 {name=l94 lab=vss}
T {late dnb for the dummy, mirror of the up side} 1680 690 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 0 840 0 0 {name=N43 l=60n nfin=64}
C {lab_pin.sym} 20 810 0 0 {name=l95 lab=fa}
C {lab_pin.sym} -20 840 0 0 {name=l96 lab=dummy}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=ft}
C {lab_pin.sym} 20 840 0 0 {name=l98 lab=vdd}
T {servo input pair, PMOS so its output can sit at the down mirror gate} 120 830 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 520 840 0 0 {name=N44 l=60n nfin=64}
C {lab_pin.sym} 540 810 0 0 {name=l99 lab=ng}
C {lab_pin.sym} 500 840 0 0 {name=l100 lab=vctrl1}
C {lab_pin.sym} 540 870 0 0 {name=l101 lab=ft}
C {lab_pin.sym} 540 840 0 0 {name=l102 lab=vdd}
T {servo input pair, 64 fins for 2.7 mV of offset} 640 830 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 840 0 0 {name=N45 l=60n nfin=32}
C {lab_pin.sym} 1060 810 0 0 {name=l103 lab=fa}
C {lab_pin.sym} 1020 840 0 0 {name=l104 lab=fa}
C {lab_pin.sym} 1060 870 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1060 840 0 0 {name=l106 lab=vss}
T {servo load mirror} 1160 830 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 840 0 0 {name=N46 l=60n nfin=32}
C {lab_pin.sym} 1580 810 0 0 {name=l107 lab=ng}
C {lab_pin.sym} 1540 840 0 0 {name=l108 lab=fa}
C {lab_pin.sym} 1580 870 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1580 840 0 0 {name=l110 lab=vss}
T {servo load mirror, trims the down mirror current} 1680 830 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 980 0 0 {name=N47 l=60n nfin=32}
C {lab_pin.sym} 20 950 0 0 {name=l111 lab=pt}
C {lab_pin.sym} -20 980 0 0 {name=l112 lab=iref}
C {lab_pin.sym} 20 1010 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 20 980 0 0 {name=l114 lab=vss}
T {servo bias, one 12.5 uA unit from the diode} 120 970 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 520 980 0 0 {name=N49 l=60n nfin=32}
C {lab_pin.sym} 540 950 0 0 {name=l115 lab=pt}
C {lab_pin.sym} 500 980 0 0 {name=l116 lab=pt}
C {lab_pin.sym} 540 1010 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 540 980 0 0 {name=l118 lab=vdd}
T {servo bias diode} 640 970 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 980 0 0 {name=N50 l=60n nfin=32}
C {lab_pin.sym} 1060 950 0 0 {name=l119 lab=ft}
C {lab_pin.sym} 1020 980 0 0 {name=l120 lab=pt}
C {lab_pin.sym} 1060 1010 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1060 980 0 0 {name=l122 lab=vdd}
T {servo tail, stays on when disabled so the dummy keeps following vctrl} 1160 970 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 980 0 0 {name=N23 l=20n nfin=2}
C {lab_pin.sym} 1580 950 0 0 {name=l123 lab=rmb}
C {lab_pin.sym} 1540 980 0 0 {name=l124 lab=ref_missing}
C {lab_pin.sym} 1580 1010 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1580 980 0 0 {name=l126 lab=vdd}
T {ref_missing inverter, 2 fins} 1680 970 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 1120 0 0 {name=N24 l=20n nfin=2}
C {lab_pin.sym} 20 1090 0 0 {name=l127 lab=rmb}
C {lab_pin.sym} -20 1120 0 0 {name=l128 lab=ref_missing}
C {lab_pin.sym} 20 1150 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 20 1120 0 0 {name=l130 lab=vss}
T {ref_missing inverter} 120 1110 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 520 1120 0 0 {name=N25 l=20n nfin=8}
C {lab_pin.sym} 540 1090 0 0 {name=l131 lab=pg}
C {lab_pin.sym} 500 1120 0 0 {name=l132 lab=en}
C {lab_pin.sym} 540 1150 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 540 1120 0 0 {name=l134 lab=vdd}
T {disable: up mirror gate to vdd once the reference is cut} 640 1110 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 1120 0 0 {name=N26 l=20n nfin=16}
C {lab_pin.sym} 1060 1090 0 0 {name=l135 lab=pg}
C {lab_pin.sym} 1020 1120 0 0 {name=l136 lab=rmb}
C {lab_pin.sym} 1060 1150 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1060 1120 0 0 {name=l138 lab=vdd}
T {ref_missing: up mirror gate to vdd, 16 fins for a fast kill} 1160 1110 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 1120 0 0 {name=N28 l=20n nfin=16}
C {lab_pin.sym} 1580 1090 0 0 {name=l139 lab=ng}
C {lab_pin.sym} 1540 1120 0 0 {name=l140 lab=ref_missing}
C {lab_pin.sym} 1580 1150 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1580 1120 0 0 {name=l142 lab=vss}
T {ref_missing: down mirror gate to vss, 16 fins for a fast kill} 1680 1110 0 0 0.2 0.2 {}
C {capa.sym} 1040 1540 0 0 {name=Cw1 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 1510 0 0 {name=l183 lab=iref}
C {lab_pin.sym} 1040 1570 0 0 {name=l184 lab=vss}
C {capa.sym} 1560 1540 0 0 {name=Cw2 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 1510 0 0 {name=l185 lab=pg}
C {lab_pin.sym} 1560 1570 0 0 {name=l186 lab=vss}
C {capa.sym} 0 1680 0 0 {name=Cw3 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 1650 0 0 {name=l187 lab=b0}
C {lab_pin.sym} 0 1710 0 0 {name=l188 lab=vss}
C {capa.sym} 520 1680 0 0 {name=Cw4 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 1650 0 0 {name=l189 lab=b1}
C {lab_pin.sym} 520 1710 0 0 {name=l190 lab=vss}
C {capa.sym} 1040 1680 0 0 {name=Cw5 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 1650 0 0 {name=l191 lab=b2}
C {lab_pin.sym} 1040 1710 0 0 {name=l192 lab=vss}
C {capa.sym} 1560 1680 0 0 {name=Cw6 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 1650 0 0 {name=l193 lab=b3}
C {lab_pin.sym} 1560 1710 0 0 {name=l194 lab=vss}
C {capa.sym} 0 1820 0 0 {name=Cw7 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 1790 0 0 {name=l195 lab=icp0}
C {lab_pin.sym} 0 1850 0 0 {name=l196 lab=vss}
C {capa.sym} 520 1820 0 0 {name=Cw8 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 1790 0 0 {name=l197 lab=icp1}
C {lab_pin.sym} 520 1850 0 0 {name=l198 lab=vss}
C {capa.sym} 1040 1820 0 0 {name=Cw9 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 1790 0 0 {name=l199 lab=icp2}
C {lab_pin.sym} 1040 1850 0 0 {name=l200 lab=vss}
C {capa.sym} 1560 1820 0 0 {name=Cw10 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 1790 0 0 {name=l201 lab=icp3}
C {lab_pin.sym} 1560 1850 0 0 {name=l202 lab=vss}
C {capa.sym} 0 1960 0 0 {name=Cw11 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 1930 0 0 {name=l203 lab=ps}
C {lab_pin.sym} 0 1990 0 0 {name=l204 lab=vss}
C {capa.sym} 520 1960 0 0 {name=Cw12 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 1930 0 0 {name=l205 lab=ng}
C {lab_pin.sym} 520 1990 0 0 {name=l206 lab=vss}
C {capa.sym} 1040 1960 0 0 {name=Cw13 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 1930 0 0 {name=l207 lab=ns}
C {lab_pin.sym} 1040 1990 0 0 {name=l208 lab=vss}
C {capa.sym} 1560 1960 0 0 {name=Cw14 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 1930 0 0 {name=l209 lab=vctrl1}
C {lab_pin.sym} 1560 1990 0 0 {name=l210 lab=vss}
C {capa.sym} 0 2100 0 0 {name=Cw15 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 2070 0 0 {name=l211 lab=upb}
C {lab_pin.sym} 0 2130 0 0 {name=l212 lab=vss}
C {capa.sym} 520 2100 0 0 {name=Cw16 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 2070 0 0 {name=l213 lab=dummy}
C {lab_pin.sym} 520 2130 0 0 {name=l214 lab=vss}
C {capa.sym} 1040 2100 0 0 {name=Cw17 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 2070 0 0 {name=l215 lab=up}
C {lab_pin.sym} 1040 2130 0 0 {name=l216 lab=vss}
C {capa.sym} 1560 2100 0 0 {name=Cw18 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 2070 0 0 {name=l217 lab=dn}
C {lab_pin.sym} 1560 2130 0 0 {name=l218 lab=vss}
C {capa.sym} 0 2240 0 0 {name=Cw19 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 2210 0 0 {name=l219 lab=dnb}
C {lab_pin.sym} 0 2270 0 0 {name=l220 lab=vss}
C {capa.sym} 520 2240 0 0 {name=Cw21 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 2210 0 0 {name=l221 lab=en}
C {lab_pin.sym} 520 2270 0 0 {name=l222 lab=vss}
C {capa.sym} 1040 2240 0 0 {name=Cw22 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 2210 0 0 {name=l223 lab=rmb}
C {lab_pin.sym} 1040 2270 0 0 {name=l224 lab=vss}
C {capa.sym} 1560 2240 0 0 {name=Cw23 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 2210 0 0 {name=l225 lab=ref_missing}
C {lab_pin.sym} 1560 2270 0 0 {name=l226 lab=vss}
C {capa.sym} 1040 2660 0 0 {name=Cw34 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 2630 0 0 {name=l247 lab=upl}
C {lab_pin.sym} 1040 2690 0 0 {name=l248 lab=vss}
C {capa.sym} 1560 2660 0 0 {name=Cw35 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 2630 0 0 {name=l249 lab=dnl}
C {lab_pin.sym} 1560 2690 0 0 {name=l250 lab=vss}
C {capa.sym} 0 2800 0 0 {name=Cw36 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l251 lab=fa}
C {lab_pin.sym} 0 2830 0 0 {name=l252 lab=vss}
C {capa.sym} 520 2800 0 0 {name=Cw37 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 2770 0 0 {name=l253 lab=ft}
C {lab_pin.sym} 520 2830 0 0 {name=l254 lab=vss}
C {capa.sym} 1040 2800 0 0 {name=Cw38 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 2770 0 0 {name=l255 lab=bs}
C {lab_pin.sym} 1040 2830 0 0 {name=l256 lab=vss}
C {capa.sym} 1560 2800 0 0 {name=Cw39 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 2770 0 0 {name=l257 lab=pt}
C {lab_pin.sym} 1560 2830 0 0 {name=l258 lab=vss}
