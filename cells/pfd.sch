v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=ref}
C {iopin.sym} -400 40 0 0 {name=p2 lab=fb}
C {iopin.sym} -400 80 0 0 {name=p3 lab=rst}
C {iopin.sym} -400 120 0 0 {name=p4 lab=up}
C {iopin.sym} -400 160 0 0 {name=p5 lab=upb}
C {iopin.sym} -400 200 0 0 {name=p6 lab=dn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=dnb}
C {iopin.sym} -400 280 0 0 {name=p8 lab=phase_ok}
C {iopin.sym} -400 320 0 0 {name=p9 lab=ref_missing}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {devices/pmos_lvt.sym} 0 0 0 0 {name=N1 l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=up_top}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=reset}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: recharges the arm node within 20 ps after ref falls} 120 -10 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 520 0 0 0 {name=N2 l=20n nfin=2}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=up_arm}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=up_top}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vdd}
T {2 fins: next to the arm node so that no charge is shared into it after reset} 640 -10 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 0 0 0 {name=N3 l=20n nfin=2}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=up_arm}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=reset}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {2 fins: discharges the arm node, part of the reset pulse} 1160 -10 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 0 0 0 {name=N4 l=20n nfin=1}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 lab=up_state_b}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=up_arm}
C {lab_pin.sym} 1580 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vdd}
T {1 fin: restores the state node, its delay is part of the 30 to 60 ps reset pulse} 1680 -10 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 140 0 0 {name=N5 l=20n nfin=2}
C {lab_pin.sym} 20 110 0 0 {name=l17 lab=up_state_b}
C {lab_pin.sym} -20 140 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=up_mid}
C {lab_pin.sym} 20 140 0 0 {name=l20 lab=vss}
T {2 fins: stacked with N6, sets the ref-to-up delay} 120 130 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 140 0 0 {name=N6 l=20n nfin=2}
C {lab_pin.sym} 540 110 0 0 {name=l21 lab=up_mid}
C {lab_pin.sym} 500 140 0 0 {name=l22 lab=up_arm}
C {lab_pin.sym} 540 170 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 540 140 0 0 {name=l24 lab=vss}
T {2 fins: stacked with N5} 640 130 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 1040 140 0 0 {name=N7 l=20n nfin=1}
C {lab_pin.sym} 1060 110 0 0 {name=l25 lab=up_state_b}
C {lab_pin.sym} 1020 140 0 0 {name=l26 lab=up_i}
C {lab_pin.sym} 1060 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1060 140 0 0 {name=l28 lab=vdd}
T {1 fin regular vt: keeps up_state_b high with ref stopped low, weak against N5 and N6} 1160 130 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 140 0 0 {name=N8 l=20n nfin=2}
C {lab_pin.sym} 1580 110 0 0 {name=l29 lab=up_i}
C {lab_pin.sym} 1540 140 0 0 {name=l30 lab=up_state_b}
C {lab_pin.sym} 1580 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1580 140 0 0 {name=l32 lab=vdd}
T {2 fins: light internal load (reset gate, output driver, status flop)} 1680 130 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 280 0 0 {name=N9 l=20n nfin=2}
C {lab_pin.sym} 20 250 0 0 {name=l33 lab=up_i}
C {lab_pin.sym} -20 280 0 0 {name=l34 lab=up_state_b}
C {lab_pin.sym} 20 310 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l36 lab=vss}
T {2 fins: as N8} 120 270 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 520 280 0 0 {name=N10 l=20n nfin=5}
C {lab_pin.sym} 540 250 0 0 {name=l37 lab=upb}
C {lab_pin.sym} 500 280 0 0 {name=l38 lab=up_i}
C {lab_pin.sym} 540 310 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 540 280 0 0 {name=l40 lab=vdd}
T {5 fins: drives the pump's 24-fin PMOS switch and 4-fin dummy inverter, one fin above N11 so that the upb low pulse matches the dn high pulse} 640 270 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 280 0 0 {name=N11 l=20n nfin=4}
C {lab_pin.sym} 1060 250 0 0 {name=l41 lab=upb}
C {lab_pin.sym} 1020 280 0 0 {name=l42 lab=up_i}
C {lab_pin.sym} 1060 310 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1060 280 0 0 {name=l44 lab=vss}
T {4 fins: upb falling edge into the same load} 1160 270 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 280 0 0 {name=N12 l=20n nfin=4}
C {lab_pin.sym} 1580 250 0 0 {name=l45 lab=up}
C {lab_pin.sym} 1540 280 0 0 {name=l46 lab=upb}
C {lab_pin.sym} 1580 310 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1580 280 0 0 {name=l48 lab=vdd}
T {4 fins: same size as the dn driver, light load in the pump} 1680 270 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 420 0 0 {name=N13 l=20n nfin=4}
C {lab_pin.sym} 20 390 0 0 {name=l49 lab=up}
C {lab_pin.sym} -20 420 0 0 {name=l50 lab=upb}
C {lab_pin.sym} 20 450 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 420 0 0 {name=l52 lab=vss}
T {4 fins: as N12} 120 410 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 520 420 0 0 {name=N14 l=20n nfin=2}
C {lab_pin.sym} 540 390 0 0 {name=l53 lab=dn_top}
C {lab_pin.sym} 500 420 0 0 {name=l54 lab=reset}
C {lab_pin.sym} 540 450 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 540 420 0 0 {name=l56 lab=vdd}
T {2 fins: as N1, the fb side mirrors the ref side} 640 410 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 420 0 0 {name=N15 l=20n nfin=2}
C {lab_pin.sym} 1060 390 0 0 {name=l57 lab=dn_arm}
C {lab_pin.sym} 1020 420 0 0 {name=l58 lab=fb}
C {lab_pin.sym} 1060 450 0 0 {name=l59 lab=dn_top}
C {lab_pin.sym} 1060 420 0 0 {name=l60 lab=vdd}
T {2 fins: as N2} 1160 410 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 420 0 0 {name=N16 l=20n nfin=2}
C {lab_pin.sym} 1580 390 0 0 {name=l61 lab=dn_arm}
C {lab_pin.sym} 1540 420 0 0 {name=l62 lab=reset}
C {lab_pin.sym} 1580 450 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1580 420 0 0 {name=l64 lab=vss}
T {2 fins: as N3} 1680 410 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 0 560 0 0 {name=N17 l=20n nfin=1}
C {lab_pin.sym} 20 530 0 0 {name=l65 lab=dn_state_b}
C {lab_pin.sym} -20 560 0 0 {name=l66 lab=dn_arm}
C {lab_pin.sym} 20 590 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 560 0 0 {name=l68 lab=vdd}
T {1 fin: as N4} 120 550 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 560 0 0 {name=N18 l=20n nfin=2}
C {lab_pin.sym} 540 530 0 0 {name=l69 lab=dn_state_b}
C {lab_pin.sym} 500 560 0 0 {name=l70 lab=fb}
C {lab_pin.sym} 540 590 0 0 {name=l71 lab=dn_mid}
C {lab_pin.sym} 540 560 0 0 {name=l72 lab=vss}
T {2 fins: as N5} 640 550 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 560 0 0 {name=N19 l=20n nfin=2}
C {lab_pin.sym} 1060 530 0 0 {name=l73 lab=dn_mid}
C {lab_pin.sym} 1020 560 0 0 {name=l74 lab=dn_arm}
C {lab_pin.sym} 1060 590 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1060 560 0 0 {name=l76 lab=vss}
T {2 fins: as N6} 1160 550 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 1560 560 0 0 {name=N20 l=20n nfin=1}
C {lab_pin.sym} 1580 530 0 0 {name=l77 lab=dn_state_b}
C {lab_pin.sym} 1540 560 0 0 {name=l78 lab=dn_i}
C {lab_pin.sym} 1580 590 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1580 560 0 0 {name=l80 lab=vdd}
T {1 fin regular vt: as N7} 1680 550 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 0 700 0 0 {name=N21 l=20n nfin=2}
C {lab_pin.sym} 20 670 0 0 {name=l81 lab=dn_i}
C {lab_pin.sym} -20 700 0 0 {name=l82 lab=dn_state_b}
C {lab_pin.sym} 20 730 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l84 lab=vdd}
T {2 fins: as N8} 120 690 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 700 0 0 {name=N22 l=20n nfin=2}
C {lab_pin.sym} 540 670 0 0 {name=l85 lab=dn_i}
C {lab_pin.sym} 500 700 0 0 {name=l86 lab=dn_state_b}
C {lab_pin.sym} 540 730 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 540 700 0 0 {name=l88 lab=vss}
T {2 fins: as N9} 640 690 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 700 0 0 {name=N23 l=20n nfin=4}
C {lab_pin.sym} 1060 670 0 0 {name=l89 lab=dnb}
C {lab_pin.sym} 1020 700 0 0 {name=l90 lab=dn_i}
C {lab_pin.sym} 1060 730 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1060 700 0 0 {name=l92 lab=vdd}
T {4 fins: light load in the pump, same size as the up driver} 1160 690 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 700 0 0 {name=N24 l=20n nfin=4}
C {lab_pin.sym} 1580 670 0 0 {name=l93 lab=dnb}
C {lab_pin.sym} 1540 700 0 0 {name=l94 lab=dn_i}
C {lab_pin.sym} 1580 730 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1580 700 0 0 {name=l96 lab=vss}
T {4 fins: as N23} 1680 690 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 0 840 0 0 {name=N25 l=20n nfin=8}
C {lab_pin.sym} 20 810 0 0 {name=l97 lab=dn}
C {lab_pin.sym} -20 840 0 0 {name=l98 lab=dnb}
C {lab_pin.sym} 20 870 0 0 {name=l99 lab=dn_hold}
C {lab_pin.sym} 20 840 0 0 {name=l100 lab=vdd}
T {8 fins: drives the pump's 32-fin NMOS switch and 4-fin dummy inverter, in series with N72} 120 830 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 840 0 0 {name=N26 l=20n nfin=4}
C {lab_pin.sym} 540 810 0 0 {name=l101 lab=dn}
C {lab_pin.sym} 500 840 0 0 {name=l102 lab=dnb}
C {lab_pin.sym} 540 870 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 540 840 0 0 {name=l104 lab=vss}
T {4 fins: as N13} 640 830 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 840 0 0 {name=N27 l=20n nfin=1}
C {lab_pin.sym} 1060 810 0 0 {name=l105 lab=reset_b}
C {lab_pin.sym} 1020 840 0 0 {name=l106 lab=up_i}
C {lab_pin.sym} 1060 870 0 0 {name=l107 lab=reset_stack}
C {lab_pin.sym} 1060 840 0 0 {name=l108 lab=vss}
T {1 fin: up AND dn, slow on purpose to stretch the reset pulse to 30 ps or more at ff} 1160 830 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 840 0 0 {name=N28 l=20n nfin=1}
C {lab_pin.sym} 1580 810 0 0 {name=l109 lab=reset_stack}
C {lab_pin.sym} 1540 840 0 0 {name=l110 lab=dn_i}
C {lab_pin.sym} 1580 870 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1580 840 0 0 {name=l112 lab=vss}
T {1 fin: stacked with N27} 1680 830 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 980 0 0 {name=N29 l=20n nfin=1}
C {lab_pin.sym} 20 950 0 0 {name=l113 lab=reset_b}
C {lab_pin.sym} -20 980 0 0 {name=l114 lab=rst}
C {lab_pin.sym} 20 1010 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 20 980 0 0 {name=l116 lab=vss}
T {1 fin: external reset, not timing critical} 120 970 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 520 980 0 0 {name=N30 l=20n nfin=2}
C {lab_pin.sym} 540 950 0 0 {name=l117 lab=reset_b}
C {lab_pin.sym} 500 980 0 0 {name=l118 lab=up_i}
C {lab_pin.sym} 540 1010 0 0 {name=l119 lab=reset_hold}
C {lab_pin.sym} 540 980 0 0 {name=l120 lab=vdd}
T {2 fins: ends the reset pulse once up falls} 640 970 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 980 0 0 {name=N31 l=20n nfin=2}
C {lab_pin.sym} 1060 950 0 0 {name=l121 lab=reset_b}
C {lab_pin.sym} 1020 980 0 0 {name=l122 lab=dn_i}
C {lab_pin.sym} 1060 1010 0 0 {name=l123 lab=reset_hold}
C {lab_pin.sym} 1060 980 0 0 {name=l124 lab=vdd}
T {2 fins: as N30 for dn} 1160 970 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 980 0 0 {name=N32 l=20n nfin=3}
C {lab_pin.sym} 1580 950 0 0 {name=l125 lab=reset_hold}
C {lab_pin.sym} 1540 980 0 0 {name=l126 lab=rst}
C {lab_pin.sym} 1580 1010 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1580 980 0 0 {name=l128 lab=vdd}
T {3 fins: in series with N30 and N31, so wider} 1680 970 0 0 0.2 0.2 {}
C {devices/pmos_slvt.sym} 0 1120 0 0 {name=N33 l=20n nfin=1}
C {lab_pin.sym} 20 1090 0 0 {name=l129 lab=reset}
C {lab_pin.sym} -20 1120 0 0 {name=l130 lab=reset_b}
C {lab_pin.sym} 20 1150 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 20 1120 0 0 {name=l132 lab=vdd}
T {1 fin super-low vt into 10 fins of reset gates: sets the reset pulse, low vt spreads least over corners} 120 1110 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 1120 0 0 {name=N34 l=20n nfin=2}
C {lab_pin.sym} 540 1090 0 0 {name=l133 lab=reset}
C {lab_pin.sym} 500 1120 0 0 {name=l134 lab=reset_b}
C {lab_pin.sym} 540 1150 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 540 1120 0 0 {name=l136 lab=vss}
T {2 fins: reset release, not critical} 640 1110 0 0 0.2 0.2 {}
C {res.sym} 1040 1120 0 0 {name=R1 value=\{30k*res_scale\} m=1}
C {lab_pin.sym} 1040 1090 0 0 {name=l137 lab=ref}
C {lab_pin.sym} 1040 1150 0 0 {name=l138 lab=ref_slow}
T {with C1, about 110 ps from ref to the sample window at tt} 1160 1110 0 0 0.2 0.2 {}
C {capa.sym} 1560 1120 0 0 {name=C1 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 1560 1090 0 0 {name=l139 lab=ref_slow}
C {lab_pin.sym} 1560 1150 0 0 {name=l140 lab=vss}
T {with R1, sets the sample delay} 1680 1110 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 0 1260 0 0 {name=N35 l=20n nfin=1}
C {lab_pin.sym} 20 1230 0 0 {name=l141 lab=ref_late_b}
C {lab_pin.sym} -20 1260 0 0 {name=l142 lab=ref_slow}
C {lab_pin.sym} 20 1290 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 20 1260 0 0 {name=l144 lab=vdd}
T {1 fin: the delay comes from R1 C1, the inverter only squares the edge} 120 1250 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 1260 0 0 {name=N36 l=20n nfin=1}
C {lab_pin.sym} 540 1230 0 0 {name=l145 lab=ref_late_b}
C {lab_pin.sym} 500 1260 0 0 {name=l146 lab=ref_slow}
C {lab_pin.sym} 540 1290 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 540 1260 0 0 {name=l148 lab=vss}
T {1 fin: as N35} 640 1250 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 1260 0 0 {name=N37 l=20n nfin=1}
C {lab_pin.sym} 1060 1230 0 0 {name=l149 lab=ref_bad}
C {lab_pin.sym} 1020 1260 0 0 {name=l150 lab=ref_late_b}
C {lab_pin.sym} 1060 1290 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1060 1260 0 0 {name=l152 lab=vss}
T {1 fin: clears the sample node between windows, one light node} 1160 1250 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 1260 0 0 {name=N38 l=20n nfin=1}
C {lab_pin.sym} 1580 1230 0 0 {name=l153 lab=ref_eval}
C {lab_pin.sym} 1540 1260 0 0 {name=l154 lab=ref_late_b}
C {lab_pin.sym} 1580 1290 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1580 1260 0 0 {name=l156 lab=vdd}
T {1 fin: clock device at the supply so no charge is shared into ref_bad} 1680 1250 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 0 1400 0 0 {name=N39 l=20n nfin=1}
C {lab_pin.sym} 20 1370 0 0 {name=l157 lab=ref_bad}
C {lab_pin.sym} -20 1400 0 0 {name=l158 lab=up_state_b}
C {lab_pin.sym} 20 1430 0 0 {name=l159 lab=ref_eval}
C {lab_pin.sym} 20 1400 0 0 {name=l160 lab=vdd}
T {1 fin: flags up still high in the window, one light node} 120 1390 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 1400 0 0 {name=N40 l=20n nfin=1}
C {lab_pin.sym} 540 1370 0 0 {name=l161 lab=good_ref}
C {lab_pin.sym} 500 1400 0 0 {name=l162 lab=ref_bad}
C {lab_pin.sym} 540 1430 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 540 1400 0 0 {name=l164 lab=vss}
T {1 fin: status level, speed not needed} 640 1390 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 1400 0 0 {name=N41 l=20n nfin=1}
C {lab_pin.sym} 1060 1370 0 0 {name=l165 lab=ref_keep}
C {lab_pin.sym} 1020 1400 0 0 {name=l166 lab=ref_bad}
C {lab_pin.sym} 1060 1430 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1060 1400 0 0 {name=l168 lab=vdd}
T {1 fin: data device at the supply so the window close cannot glitch good_ref} 1160 1390 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 1400 0 0 {name=N42 l=20n nfin=1}
C {lab_pin.sym} 1580 1370 0 0 {name=l169 lab=good_ref}
C {lab_pin.sym} 1540 1400 0 0 {name=l170 lab=ref_late_b}
C {lab_pin.sym} 1580 1430 0 0 {name=l171 lab=ref_keep}
C {lab_pin.sym} 1580 1400 0 0 {name=l172 lab=vdd}
T {1 fin: status level} 1680 1390 0 0 0.2 0.2 {}
C {res.sym} 0 1540 0 0 {name=R2 value=\{30k*res_scale\} m=1}
C {lab_pin.sym} 0 1510 0 0 {name=l173 lab=fb}
C {lab_pin.sym} 0 1570 0 0 {name=l174 lab=fb_slow}
T {as R1 for the fb side} 120 1530 0 0 0.2 0.2 {}
C {capa.sym} 520 1540 0 0 {name=C2 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 520 1510 0 0 {name=l175 lab=fb_slow}
C {lab_pin.sym} 520 1570 0 0 {name=l176 lab=vss}
T {as C1} 640 1530 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 1540 0 0 {name=N43 l=20n nfin=1}
C {lab_pin.sym} 1060 1510 0 0 {name=l177 lab=fb_late_b}
C {lab_pin.sym} 1020 1540 0 0 {name=l178 lab=fb_slow}
C {lab_pin.sym} 1060 1570 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1060 1540 0 0 {name=l180 lab=vdd}
T {1 fin: as N35} 1160 1530 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 1540 0 0 {name=N44 l=20n nfin=1}
C {lab_pin.sym} 1580 1510 0 0 {name=l181 lab=fb_late_b}
C {lab_pin.sym} 1540 1540 0 0 {name=l182 lab=fb_slow}
C {lab_pin.sym} 1580 1570 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1580 1540 0 0 {name=l184 lab=vss}
T {1 fin: as N36} 1680 1530 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 1680 0 0 {name=N45 l=20n nfin=1}
C {lab_pin.sym} 20 1650 0 0 {name=l185 lab=fb_bad}
C {lab_pin.sym} -20 1680 0 0 {name=l186 lab=fb_late_b}
C {lab_pin.sym} 20 1710 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 20 1680 0 0 {name=l188 lab=vss}
T {1 fin: as N37} 120 1670 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 520 1680 0 0 {name=N46 l=20n nfin=1}
C {lab_pin.sym} 540 1650 0 0 {name=l189 lab=fb_eval}
C {lab_pin.sym} 500 1680 0 0 {name=l190 lab=fb_late_b}
C {lab_pin.sym} 540 1710 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 540 1680 0 0 {name=l192 lab=vdd}
T {1 fin: as N38} 640 1670 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 1680 0 0 {name=N47 l=20n nfin=1}
C {lab_pin.sym} 1060 1650 0 0 {name=l193 lab=fb_bad}
C {lab_pin.sym} 1020 1680 0 0 {name=l194 lab=dn_state_b}
C {lab_pin.sym} 1060 1710 0 0 {name=l195 lab=fb_eval}
C {lab_pin.sym} 1060 1680 0 0 {name=l196 lab=vdd}
T {1 fin: as N39 for dn} 1160 1670 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 1680 0 0 {name=N48 l=20n nfin=1}
C {lab_pin.sym} 1580 1650 0 0 {name=l197 lab=good_fb}
C {lab_pin.sym} 1540 1680 0 0 {name=l198 lab=fb_bad}
C {lab_pin.sym} 1580 1710 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1580 1680 0 0 {name=l200 lab=vss}
T {1 fin: as N40} 1680 1670 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 0 1820 0 0 {name=N49 l=20n nfin=1}
C {lab_pin.sym} 20 1790 0 0 {name=l201 lab=fb_keep}
C {lab_pin.sym} -20 1820 0 0 {name=l202 lab=fb_bad}
C {lab_pin.sym} 20 1850 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 20 1820 0 0 {name=l204 lab=vdd}
T {1 fin: as N41} 120 1810 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 520 1820 0 0 {name=N50 l=20n nfin=1}
C {lab_pin.sym} 540 1790 0 0 {name=l205 lab=good_fb}
C {lab_pin.sym} 500 1820 0 0 {name=l206 lab=fb_late_b}
C {lab_pin.sym} 540 1850 0 0 {name=l207 lab=fb_keep}
C {lab_pin.sym} 540 1820 0 0 {name=l208 lab=vdd}
T {1 fin: as N42} 640 1810 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 1820 0 0 {name=N51 l=20n nfin=1}
C {lab_pin.sym} 1060 1790 0 0 {name=l209 lab=phase_nand}
C {lab_pin.sym} 1020 1820 0 0 {name=l210 lab=good_ref}
C {lab_pin.sym} 1060 1850 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1060 1820 0 0 {name=l212 lab=vdd}
T {1 fin: status level, minimum size} 1160 1810 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 1820 0 0 {name=N52 l=20n nfin=1}
C {lab_pin.sym} 1580 1790 0 0 {name=l213 lab=phase_nand}
C {lab_pin.sym} 1540 1820 0 0 {name=l214 lab=good_fb}
C {lab_pin.sym} 1580 1850 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1580 1820 0 0 {name=l216 lab=vdd}
T {1 fin: as N51} 1680 1810 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 1960 0 0 {name=N53 l=20n nfin=1}
C {lab_pin.sym} 20 1930 0 0 {name=l217 lab=phase_nand}
C {lab_pin.sym} -20 1960 0 0 {name=l218 lab=good_ref}
C {lab_pin.sym} 20 1990 0 0 {name=l219 lab=phase_stack}
C {lab_pin.sym} 20 1960 0 0 {name=l220 lab=vss}
T {1 fin: as N51} 120 1950 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 1960 0 0 {name=N54 l=20n nfin=1}
C {lab_pin.sym} 540 1930 0 0 {name=l221 lab=phase_stack}
C {lab_pin.sym} 500 1960 0 0 {name=l222 lab=good_fb}
C {lab_pin.sym} 540 1990 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 540 1960 0 0 {name=l224 lab=vss}
T {1 fin: as N51} 640 1950 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 1960 0 0 {name=N55 l=20n nfin=1}
C {lab_pin.sym} 1060 1930 0 0 {name=l225 lab=phase_hold}
C {lab_pin.sym} 1020 1960 0 0 {name=l226 lab=rst}
C {lab_pin.sym} 1060 1990 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 1060 1960 0 0 {name=l228 lab=vdd}
T {1 fin: as N51} 1160 1950 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 1960 0 0 {name=N56 l=20n nfin=1}
C {lab_pin.sym} 1580 1930 0 0 {name=l229 lab=phase_ok}
C {lab_pin.sym} 1540 1960 0 0 {name=l230 lab=phase_nand}
C {lab_pin.sym} 1580 1990 0 0 {name=l231 lab=phase_hold}
C {lab_pin.sym} 1580 1960 0 0 {name=l232 lab=vdd}
T {1 fin: drives the controller input (1 fF + wire) in a few tens of ps} 1680 1950 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 2100 0 0 {name=N57 l=20n nfin=1}
C {lab_pin.sym} 20 2070 0 0 {name=l233 lab=phase_ok}
C {lab_pin.sym} -20 2100 0 0 {name=l234 lab=phase_nand}
C {lab_pin.sym} 20 2130 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l236 lab=vss}
T {1 fin: as N51} 120 2090 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 2100 0 0 {name=N58 l=20n nfin=1}
C {lab_pin.sym} 540 2070 0 0 {name=l237 lab=phase_ok}
C {lab_pin.sym} 500 2100 0 0 {name=l238 lab=rst}
C {lab_pin.sym} 540 2130 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 540 2100 0 0 {name=l240 lab=vss}
T {1 fin: as N51} 640 2090 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 2100 0 0 {name=N59 l=20n nfin=1}
C {lab_pin.sym} 1060 2070 0 0 {name=l241 lab=miss_top}
C {lab_pin.sym} 1020 2100 0 0 {name=l242 lab=dn_i}
C {lab_pin.sym} 1060 2130 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 1060 2100 0 0 {name=l244 lab=vdd}
T {1 fin: slow sample of dn gives hold margin against the fb edge that sets dn} 1160 2090 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 2100 0 0 {name=N60 l=20n nfin=1}
C {lab_pin.sym} 1580 2070 0 0 {name=l245 lab=miss_first}
C {lab_pin.sym} 1540 2100 0 0 {name=l246 lab=fb}
C {lab_pin.sym} 1580 2130 0 0 {name=l247 lab=miss_top}
C {lab_pin.sym} 1580 2100 0 0 {name=l248 lab=vdd}
T {1 fin: as N59} 1680 2090 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 2240 0 0 {name=N61 l=20n nfin=1}
C {lab_pin.sym} 20 2210 0 0 {name=l249 lab=miss_first}
C {lab_pin.sym} -20 2240 0 0 {name=l250 lab=dn_i}
C {lab_pin.sym} 20 2270 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 20 2240 0 0 {name=l252 lab=vss}
T {1 fin: as N59} 120 2230 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 520 2240 0 0 {name=N62 l=20n nfin=1}
C {lab_pin.sym} 540 2210 0 0 {name=l253 lab=miss_pre}
C {lab_pin.sym} 500 2240 0 0 {name=l254 lab=fb}
C {lab_pin.sym} 540 2270 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 540 2240 0 0 {name=l256 lab=vdd}
T {1 fin: precharge, kept slower than the fb pull-down to avoid a glitch on fb falling} 640 2230 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 2240 0 0 {name=N63 l=20n nfin=1}
C {lab_pin.sym} 1060 2210 0 0 {name=l257 lab=miss_second}
C {lab_pin.sym} 1020 2240 0 0 {name=l258 lab=reset}
C {lab_pin.sym} 1060 2270 0 0 {name=l259 lab=miss_pre}
C {lab_pin.sym} 1060 2240 0 0 {name=l260 lab=vdd}
T {1 fin: blocks the precharge while reset clears the flop} 1160 2230 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 2240 0 0 {name=N64 l=20n nfin=1}
C {lab_pin.sym} 1580 2210 0 0 {name=l261 lab=miss_second}
C {lab_pin.sym} 1540 2240 0 0 {name=l262 lab=miss_first}
C {lab_pin.sym} 1580 2270 0 0 {name=l263 lab=miss_stack}
C {lab_pin.sym} 1580 2240 0 0 {name=l264 lab=vss}
T {1 fin: evaluates within 20 ps of fb, before dn rises} 1680 2230 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 2380 0 0 {name=N65 l=20n nfin=1}
C {lab_pin.sym} 20 2350 0 0 {name=l265 lab=miss_stack}
C {lab_pin.sym} -20 2380 0 0 {name=l266 lab=fb}
C {lab_pin.sym} 20 2410 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 20 2380 0 0 {name=l268 lab=vss}
T {1 fin: as N64} 120 2370 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 2380 0 0 {name=N66 l=20n nfin=1}
C {lab_pin.sym} 540 2350 0 0 {name=l269 lab=miss_second}
C {lab_pin.sym} 500 2380 0 0 {name=l270 lab=reset}
C {lab_pin.sym} 540 2410 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 540 2380 0 0 {name=l272 lab=vss}
T {1 fin: clears the sample within the 30 ps reset pulse, P side blocked by N63} 640 2370 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 2380 0 0 {name=N67 l=20n nfin=1}
C {lab_pin.sym} 1060 2350 0 0 {name=l273 lab=miss_b}
C {lab_pin.sym} 1020 2380 0 0 {name=l274 lab=miss_second}
C {lab_pin.sym} 1060 2410 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 1060 2380 0 0 {name=l276 lab=vdd}
T {1 fin: status level} 1160 2370 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 2380 0 0 {name=N68 l=20n nfin=1}
C {lab_pin.sym} 1580 2350 0 0 {name=l277 lab=miss_b}
C {lab_pin.sym} 1540 2380 0 0 {name=l278 lab=fb}
C {lab_pin.sym} 1580 2410 0 0 {name=l279 lab=miss_low}
C {lab_pin.sym} 1580 2380 0 0 {name=l280 lab=vss}
T {1 fin: status level} 1680 2370 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 2520 0 0 {name=N69 l=20n nfin=1}
C {lab_pin.sym} 20 2490 0 0 {name=l281 lab=miss_low}
C {lab_pin.sym} -20 2520 0 0 {name=l282 lab=miss_second}
C {lab_pin.sym} 20 2550 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 20 2520 0 0 {name=l284 lab=vss}
T {1 fin: status level} 120 2510 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 520 2520 0 0 {name=N70 l=20n nfin=2}
C {lab_pin.sym} 540 2490 0 0 {name=l285 lab=ref_missing}
C {lab_pin.sym} 500 2520 0 0 {name=l286 lab=miss_b}
C {lab_pin.sym} 540 2550 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 540 2520 0 0 {name=l288 lab=vdd}
T {2 fins: drives the pump's 16-fin clear device and its inverter} 640 2510 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 2520 0 0 {name=N71 l=20n nfin=1}
C {lab_pin.sym} 1060 2490 0 0 {name=l289 lab=ref_missing}
C {lab_pin.sym} 1020 2520 0 0 {name=l290 lab=miss_b}
C {lab_pin.sym} 1060 2550 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 1060 2520 0 0 {name=l292 lab=vss}
T {1 fin: release of ref_missing, not critical} 1160 2510 0 0 0.2 0.2 {}
C {capa.sym} 1560 2520 0 0 {name=C3 value=\{0.2f*cap_scale\} m=1}
C {lab_pin.sym} 1560 2490 0 0 {name=l293 lab=ref}
C {lab_pin.sym} 1560 2550 0 0 {name=l294 lab=vss}
T {balances the fb load of the ref_missing flop (about 4 fins of gate)} 1680 2510 0 0 0.2 0.2 {}
C {capa.sym} 0 2660 0 0 {name=C4 value=\{0.1f*cap_scale\} m=1}
C {lab_pin.sym} 0 2630 0 0 {name=l295 lab=up_i}
C {lab_pin.sym} 0 2690 0 0 {name=l296 lab=vss}
T {balances the ref_missing sample devices on dn_i (2 fins of gate)} 120 2650 0 0 0.2 0.2 {}
C {capa.sym} 520 2660 0 0 {name=C5 value=\{0.05f*cap_scale\} m=1}
C {lab_pin.sym} 520 2630 0 0 {name=l297 lab=reset_b}
C {lab_pin.sym} 520 2690 0 0 {name=l298 lab=vss}
T {trims the reset pulse so that it stays above 30 ps at ff and under 60 ps at ss} 640 2650 0 0 0.2 0.2 {}
C {capa.sym} 1040 2660 0 0 {name=Cw_up_top value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 2630 0 0 {name=l299 lab=up_top}
C {lab_pin.sym} 1040 2690 0 0 {name=l300 lab=vss}
C {capa.sym} 1560 2660 0 0 {name=Cw_reset value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 2630 0 0 {name=l301 lab=reset}
C {lab_pin.sym} 1560 2690 0 0 {name=l302 lab=vss}
C {capa.sym} 0 2800 0 0 {name=Cw_up_arm value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l303 lab=up_arm}
C {lab_pin.sym} 0 2830 0 0 {name=l304 lab=vss}
C {capa.sym} 520 2800 0 0 {name=Cw_ref value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 2770 0 0 {name=l305 lab=ref}
C {lab_pin.sym} 520 2830 0 0 {name=l306 lab=vss}
C {capa.sym} 1040 2800 0 0 {name=Cw_up_state_b value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 2770 0 0 {name=l307 lab=up_state_b}
C {lab_pin.sym} 1040 2830 0 0 {name=l308 lab=vss}
C {capa.sym} 1560 2800 0 0 {name=Cw_up_mid value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 2770 0 0 {name=l309 lab=up_mid}
C {lab_pin.sym} 1560 2830 0 0 {name=l310 lab=vss}
C {capa.sym} 0 2940 0 0 {name=Cw_up_i value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 2910 0 0 {name=l311 lab=up_i}
C {lab_pin.sym} 0 2970 0 0 {name=l312 lab=vss}
C {capa.sym} 520 2940 0 0 {name=Cw_upb value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 2910 0 0 {name=l313 lab=upb}
C {lab_pin.sym} 520 2970 0 0 {name=l314 lab=vss}
C {capa.sym} 1040 2940 0 0 {name=Cw_up value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 2910 0 0 {name=l315 lab=up}
C {lab_pin.sym} 1040 2970 0 0 {name=l316 lab=vss}
C {capa.sym} 1560 2940 0 0 {name=Cw_dn_top value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 2910 0 0 {name=l317 lab=dn_top}
C {lab_pin.sym} 1560 2970 0 0 {name=l318 lab=vss}
C {capa.sym} 0 3080 0 0 {name=Cw_dn_arm value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 3050 0 0 {name=l319 lab=dn_arm}
C {lab_pin.sym} 0 3110 0 0 {name=l320 lab=vss}
C {capa.sym} 520 3080 0 0 {name=Cw_fb value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 3050 0 0 {name=l321 lab=fb}
C {lab_pin.sym} 520 3110 0 0 {name=l322 lab=vss}
C {capa.sym} 1040 3080 0 0 {name=Cw_dn_state_b value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 3050 0 0 {name=l323 lab=dn_state_b}
C {lab_pin.sym} 1040 3110 0 0 {name=l324 lab=vss}
C {capa.sym} 1560 3080 0 0 {name=Cw_dn_mid value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 3050 0 0 {name=l325 lab=dn_mid}
C {lab_pin.sym} 1560 3110 0 0 {name=l326 lab=vss}
C {capa.sym} 0 3220 0 0 {name=Cw_dn_i value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 3190 0 0 {name=l327 lab=dn_i}
C {lab_pin.sym} 0 3250 0 0 {name=l328 lab=vss}
C {capa.sym} 520 3220 0 0 {name=Cw_dnb value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 3190 0 0 {name=l329 lab=dnb}
C {lab_pin.sym} 520 3250 0 0 {name=l330 lab=vss}
C {capa.sym} 1040 3220 0 0 {name=Cw_dn value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 3190 0 0 {name=l331 lab=dn}
C {lab_pin.sym} 1040 3250 0 0 {name=l332 lab=vss}
C {capa.sym} 1560 3220 0 0 {name=Cw_reset_b value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 3190 0 0 {name=l333 lab=reset_b}
C {lab_pin.sym} 1560 3250 0 0 {name=l334 lab=vss}
C {capa.sym} 0 3360 0 0 {name=Cw_reset_stack value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 3330 0 0 {name=l335 lab=reset_stack}
C {lab_pin.sym} 0 3390 0 0 {name=l336 lab=vss}
C {capa.sym} 520 3360 0 0 {name=Cw_rst value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 3330 0 0 {name=l337 lab=rst}
C {lab_pin.sym} 520 3390 0 0 {name=l338 lab=vss}
C {capa.sym} 1040 3360 0 0 {name=Cw_reset_hold value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 3330 0 0 {name=l339 lab=reset_hold}
C {lab_pin.sym} 1040 3390 0 0 {name=l340 lab=vss}
C {capa.sym} 1560 3360 0 0 {name=Cw_ref_slow value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 3330 0 0 {name=l341 lab=ref_slow}
C {lab_pin.sym} 1560 3390 0 0 {name=l342 lab=vss}
C {capa.sym} 0 3500 0 0 {name=Cw_ref_late_b value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 3470 0 0 {name=l343 lab=ref_late_b}
C {lab_pin.sym} 0 3530 0 0 {name=l344 lab=vss}
C {capa.sym} 520 3500 0 0 {name=Cw_ref_bad value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 3470 0 0 {name=l345 lab=ref_bad}
C {lab_pin.sym} 520 3530 0 0 {name=l346 lab=vss}
C {capa.sym} 1040 3500 0 0 {name=Cw_ref_eval value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 3470 0 0 {name=l347 lab=ref_eval}
C {lab_pin.sym} 1040 3530 0 0 {name=l348 lab=vss}
C {capa.sym} 1560 3500 0 0 {name=Cw_good_ref value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 3470 0 0 {name=l349 lab=good_ref}
C {lab_pin.sym} 1560 3530 0 0 {name=l350 lab=vss}
C {capa.sym} 0 3640 0 0 {name=Cw_ref_keep value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 3610 0 0 {name=l351 lab=ref_keep}
C {lab_pin.sym} 0 3670 0 0 {name=l352 lab=vss}
C {capa.sym} 520 3640 0 0 {name=Cw_fb_slow value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 3610 0 0 {name=l353 lab=fb_slow}
C {lab_pin.sym} 520 3670 0 0 {name=l354 lab=vss}
C {capa.sym} 1040 3640 0 0 {name=Cw_fb_late_b value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 3610 0 0 {name=l355 lab=fb_late_b}
C {lab_pin.sym} 1040 3670 0 0 {name=l356 lab=vss}
C {capa.sym} 1560 3640 0 0 {name=Cw_fb_bad value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 3610 0 0 {name=l357 lab=fb_bad}
C {lab_pin.sym} 1560 3670 0 0 {name=l358 lab=vss}
C {capa.sym} 0 3780 0 0 {name=Cw_fb_eval value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 3750 0 0 {name=l359 lab=fb_eval}
C {lab_pin.sym} 0 3810 0 0 {name=l360 lab=vss}
C {capa.sym} 520 3780 0 0 {name=Cw_good_fb value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 3750 0 0 {name=l361 lab=good_fb}
C {lab_pin.sym} 520 3810 0 0 {name=l362 lab=vss}
C {capa.sym} 1040 3780 0 0 {name=Cw_fb_keep value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 3750 0 0 {name=l363 lab=fb_keep}
C {lab_pin.sym} 1040 3810 0 0 {name=l364 lab=vss}
C {capa.sym} 1560 3780 0 0 {name=Cw_phase_nand value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 3750 0 0 {name=l365 lab=phase_nand}
C {lab_pin.sym} 1560 3810 0 0 {name=l366 lab=vss}
C {capa.sym} 0 3920 0 0 {name=Cw_phase_stack value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 3890 0 0 {name=l367 lab=phase_stack}
C {lab_pin.sym} 0 3950 0 0 {name=l368 lab=vss}
C {capa.sym} 520 3920 0 0 {name=Cw_phase_hold value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 3890 0 0 {name=l369 lab=phase_hold}
C {lab_pin.sym} 520 3950 0 0 {name=l370 lab=vss}
C {capa.sym} 1040 3920 0 0 {name=Cw_phase_ok value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 3890 0 0 {name=l371 lab=phase_ok}
C {lab_pin.sym} 1040 3950 0 0 {name=l372 lab=vss}
C {capa.sym} 1560 3920 0 0 {name=Cw_miss_top value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 3890 0 0 {name=l373 lab=miss_top}
C {lab_pin.sym} 1560 3950 0 0 {name=l374 lab=vss}
C {capa.sym} 0 4060 0 0 {name=Cw_miss_first value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 4030 0 0 {name=l375 lab=miss_first}
C {lab_pin.sym} 0 4090 0 0 {name=l376 lab=vss}
C {capa.sym} 520 4060 0 0 {name=Cw_miss_pre value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 4030 0 0 {name=l377 lab=miss_pre}
C {lab_pin.sym} 520 4090 0 0 {name=l378 lab=vss}
C {capa.sym} 1040 4060 0 0 {name=Cw_miss_second value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 4030 0 0 {name=l379 lab=miss_second}
C {lab_pin.sym} 1040 4090 0 0 {name=l380 lab=vss}
C {capa.sym} 1560 4060 0 0 {name=Cw_miss_stack value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 4030 0 0 {name=l381 lab=miss_stack}
C {lab_pin.sym} 1560 4090 0 0 {name=l382 lab=vss}
C {capa.sym} 0 4200 0 0 {name=Cw_miss_b value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 4170 0 0 {name=l383 lab=miss_b}
C {lab_pin.sym} 0 4230 0 0 {name=l384 lab=vss}
C {capa.sym} 520 4200 0 0 {name=Cw_miss_low value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 4170 0 0 {name=l385 lab=miss_low}
C {lab_pin.sym} 520 4230 0 0 {name=l386 lab=vss}
C {capa.sym} 1040 4200 0 0 {name=Cw_ref_missing value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 4170 0 0 {name=l387 lab=ref_missing}
C {lab_pin.sym} 1040 4230 0 0 {name=l388 lab=vss}
C {devices/pmos_lvt.sym} 1040 4340 0 0 {name=N72 l=20n nfin=8}
C {lab_pin.sym} 1060 4310 0 0 {name=l389 lab=dn_hold}
C {lab_pin.sym} 1020 4340 0 0 {name=l390 lab=ref_missing}
C {lab_pin.sym} 1060 4370 0 0 {name=l391 lab=vdd}
C {lab_pin.sym} 1060 4340 0 0 {name=l392 lab=vdd}
T {8 fins: opens the dn drive on ref_missing, so the down switch no longer joins the pump's source node to vctrl1 while the reference is lost} 1160 4330 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 4340 0 0 {name=N73 l=20n nfin=1}
C {lab_pin.sym} 1580 4310 0 0 {name=l393 lab=dn}
C {lab_pin.sym} 1540 4340 0 0 {name=l394 lab=ref_missing}
C {lab_pin.sym} 1580 4370 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 1580 4340 0 0 {name=l396 lab=vss}
T {1 fin: holds dn low on ref_missing} 1680 4330 0 0 0.2 0.2 {}
C {capa.sym} 0 4480 0 0 {name=Cw_dn_hold value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 4450 0 0 {name=l397 lab=dn_hold}
C {lab_pin.sym} 0 4510 0 0 {name=l398 lab=vss}
