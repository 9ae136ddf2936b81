v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=park_sel0}
C {iopin.sym} -400 40 0 0 {name=p2 lab=park_sel1}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vpark_lo}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vpark_mid}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vpark_hi}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vbn_cml}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vctrl1}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {devices/pmos_lvt.sym} 0 0 0 0 {name=N1 l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=sel0_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=park_sel0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin: select decode} 120 -10 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 0 0 0 {name=N2 l=20n nfin=1}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=sel0_b}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=park_sel0}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
T {1 fin: as N1} 640 -10 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 0 0 0 {name=N3 l=20n nfin=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=sel1_b}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=park_sel1}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vdd}
T {1 fin: select decode} 1160 -10 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 0 0 0 {name=N4 l=20n nfin=1}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 lab=sel1_b}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=park_sel1}
C {lab_pin.sym} 1580 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vss}
T {1 fin: as N3} 1680 -10 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 0 140 0 0 {name=N5 l=20n nfin=1}
C {lab_pin.sym} 20 110 0 0 {name=l17 lab=nor_mid}
C {lab_pin.sym} -20 140 0 0 {name=l18 lab=park_sel0}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 140 0 0 {name=l20 lab=vdd}
T {1 fin: NOR of the selects, the buffer runs for any level} 120 130 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 520 140 0 0 {name=N6 l=20n nfin=1}
C {lab_pin.sym} 540 110 0 0 {name=l21 lab=on_b}
C {lab_pin.sym} 500 140 0 0 {name=l22 lab=park_sel1}
C {lab_pin.sym} 540 170 0 0 {name=l23 lab=nor_mid}
C {lab_pin.sym} 540 140 0 0 {name=l24 lab=vdd}
T {1 fin: stacked with N5} 640 130 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 140 0 0 {name=N7 l=20n nfin=1}
C {lab_pin.sym} 1060 110 0 0 {name=l25 lab=on_b}
C {lab_pin.sym} 1020 140 0 0 {name=l26 lab=park_sel0}
C {lab_pin.sym} 1060 170 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1060 140 0 0 {name=l28 lab=vss}
T {1 fin: NOR pull-down} 1160 130 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 140 0 0 {name=N8 l=20n nfin=1}
C {lab_pin.sym} 1580 110 0 0 {name=l29 lab=on_b}
C {lab_pin.sym} 1540 140 0 0 {name=l30 lab=park_sel1}
C {lab_pin.sym} 1580 170 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1580 140 0 0 {name=l32 lab=vss}
T {1 fin: NOR pull-down} 1680 130 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 0 280 0 0 {name=N9 l=20n nfin=1}
C {lab_pin.sym} 20 250 0 0 {name=l33 lab=on}
C {lab_pin.sym} -20 280 0 0 {name=l34 lab=on_b}
C {lab_pin.sym} 20 310 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 280 0 0 {name=l36 lab=vdd}
T {1 fin: enable} 120 270 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 280 0 0 {name=N10 l=20n nfin=1}
C {lab_pin.sym} 540 250 0 0 {name=l37 lab=on}
C {lab_pin.sym} 500 280 0 0 {name=l38 lab=on_b}
C {lab_pin.sym} 540 310 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 540 280 0 0 {name=l40 lab=vss}
T {1 fin: as N9} 640 270 0 0 0.2 0.2 {}
C {devices/nmos_rvt.sym} 1040 280 0 0 {name=N11 l=20n nfin=2}
C {lab_pin.sym} 1060 250 0 0 {name=l41 lab=target}
C {lab_pin.sym} 1020 280 0 0 {name=l42 lab=park_sel0}
C {lab_pin.sym} 1060 310 0 0 {name=l43 lab=pick_lo}
C {lab_pin.sym} 1060 280 0 0 {name=l44 lab=vss}
T {2 fins: vpark_lo for 01, into a gate, so no DC current and no ladder error} 1160 270 0 0 0.2 0.2 {}
C {devices/nmos_rvt.sym} 1560 280 0 0 {name=N12 l=20n nfin=2}
C {lab_pin.sym} 1580 250 0 0 {name=l45 lab=pick_lo}
C {lab_pin.sym} 1540 280 0 0 {name=l46 lab=sel1_b}
C {lab_pin.sym} 1580 310 0 0 {name=l47 lab=vpark_lo}
C {lab_pin.sym} 1580 280 0 0 {name=l48 lab=vss}
T {2 fins: stacked with N11} 1680 270 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 420 0 0 {name=N13 l=20n nfin=2}
C {lab_pin.sym} 20 390 0 0 {name=l49 lab=target}
C {lab_pin.sym} -20 420 0 0 {name=l50 lab=sel0_b}
C {lab_pin.sym} 20 450 0 0 {name=l51 lab=pick_mid}
C {lab_pin.sym} 20 420 0 0 {name=l52 lab=vss}
T {2 fins: vpark_mid for 10} 120 410 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 420 0 0 {name=N14 l=20n nfin=2}
C {lab_pin.sym} 540 390 0 0 {name=l53 lab=pick_mid}
C {lab_pin.sym} 500 420 0 0 {name=l54 lab=park_sel1}
C {lab_pin.sym} 540 450 0 0 {name=l55 lab=vpark_mid}
C {lab_pin.sym} 540 420 0 0 {name=l56 lab=vss}
T {2 fins: stacked with N13} 640 410 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 1040 420 0 0 {name=N15 l=20n nfin=2}
C {lab_pin.sym} 1060 390 0 0 {name=l57 lab=target}
C {lab_pin.sym} 1020 420 0 0 {name=l58 lab=sel0_b}
C {lab_pin.sym} 1060 450 0 0 {name=l59 lab=pick_hi}
C {lab_pin.sym} 1060 420 0 0 {name=l60 lab=vdd}
T {2 fins: vpark_hi for 11, pmos for the higher level} 1160 410 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 1560 420 0 0 {name=N16 l=20n nfin=2}
C {lab_pin.sym} 1580 390 0 0 {name=l61 lab=pick_hi}
C {lab_pin.sym} 1540 420 0 0 {name=l62 lab=sel1_b}
C {lab_pin.sym} 1580 450 0 0 {name=l63 lab=vpark_hi}
C {lab_pin.sym} 1580 420 0 0 {name=l64 lab=vdd}
T {2 fins: stacked with N15} 1680 410 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 560 0 0 {name=N17 l=40n nfin=4}
C {lab_pin.sym} 20 530 0 0 {name=l65 lab=bias_p}
C {lab_pin.sym} -20 560 0 0 {name=l66 lab=vbn_cml}
C {lab_pin.sym} 20 590 0 0 {name=l67 lab=feed}
C {lab_pin.sym} 20 560 0 0 {name=l68 lab=vss}
T {4 fins, 40 nm: copies the 12.5 uA unit of the vbn_cml diode} 120 550 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 560 0 0 {name=N18 l=20n nfin=4}
C {lab_pin.sym} 540 530 0 0 {name=l69 lab=feed}
C {lab_pin.sym} 500 560 0 0 {name=l70 lab=on}
C {lab_pin.sym} 540 590 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 540 560 0 0 {name=l72 lab=vss}
T {4 fins: cuts the copy when the park is off, vbn_cml itself is never switched} 640 550 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 560 0 0 {name=N19 l=60n nfin=8}
C {lab_pin.sym} 1060 530 0 0 {name=l73 lab=bias_p}
C {lab_pin.sym} 1020 560 0 0 {name=l74 lab=bias_p}
C {lab_pin.sym} 1060 590 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1060 560 0 0 {name=l76 lab=vdd}
T {8 fins, 60 nm: diode for the tail and the output source} 1160 550 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 560 0 0 {name=N20 l=20n nfin=2}
C {lab_pin.sym} 1580 530 0 0 {name=l77 lab=bias_p}
C {lab_pin.sym} 1540 560 0 0 {name=l78 lab=on}
C {lab_pin.sym} 1580 590 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1580 560 0 0 {name=l80 lab=vdd}
T {2 fins: holds the pmos bias at vdd when off} 1680 550 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 0 700 0 0 {name=N21 l=60n nfin=16}
C {lab_pin.sym} 20 670 0 0 {name=l81 lab=tail}
C {lab_pin.sym} -20 700 0 0 {name=l82 lab=bias_p}
C {lab_pin.sym} 20 730 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l84 lab=vdd}
T {16 fins, 60 nm: 25 uA tail} 120 690 0 0 0.2 0.2 {}
C {devices/pmos_slvt.sym} 520 700 0 0 {name=N22 l=80n nfin=16}
C {lab_pin.sym} 540 670 0 0 {name=l85 lab=mirror}
C {lab_pin.sym} 500 700 0 0 {name=l86 lab=vctrl1}
C {lab_pin.sym} 540 730 0 0 {name=l87 lab=tail}
C {lab_pin.sym} 540 700 0 0 {name=l88 lab=vdd}
T {16 fins, 80 nm: feedback input on the diode side; super-low vt keeps about 0.15 V across the tail at the top park level at ss} 640 690 0 0 0.2 0.2 {}
C {devices/pmos_slvt.sym} 1040 700 0 0 {name=N23 l=80n nfin=16}
C {lab_pin.sym} 1060 670 0 0 {name=l89 lab=drive}
C {lab_pin.sym} 1020 700 0 0 {name=l90 lab=target}
C {lab_pin.sym} 1060 730 0 0 {name=l91 lab=tail}
C {lab_pin.sym} 1060 700 0 0 {name=l92 lab=vdd}
T {16 fins, 80 nm: as N22, input from the selected level} 1160 690 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 1560 700 0 0 {name=N24 l=60n nfin=8}
C {lab_pin.sym} 1580 670 0 0 {name=l93 lab=mirror}
C {lab_pin.sym} 1540 700 0 0 {name=l94 lab=mirror}
C {lab_pin.sym} 1580 730 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1580 700 0 0 {name=l96 lab=vss}
T {8 fins, 60 nm: super-low vt diode so that the pair keeps 0.1 V at the 0.17 V level at ss} 1680 690 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 0 840 0 0 {name=N25 l=60n nfin=8}
C {lab_pin.sym} 20 810 0 0 {name=l97 lab=drive}
C {lab_pin.sym} -20 840 0 0 {name=l98 lab=mirror}
C {lab_pin.sym} 20 870 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 840 0 0 {name=l100 lab=vss}
T {8 fins, 60 nm: as N24} 120 830 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 840 0 0 {name=N26 l=20n nfin=2}
C {lab_pin.sym} 540 810 0 0 {name=l101 lab=drive}
C {lab_pin.sym} 500 840 0 0 {name=l102 lab=on_b}
C {lab_pin.sym} 540 870 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 540 840 0 0 {name=l104 lab=vss}
T {2 fins: holds the pull-down gate low when off} 640 830 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 840 0 0 {name=N27 l=60n nfin=768}
C {lab_pin.sym} 1060 810 0 0 {name=l105 lab=pull_up}
C {lab_pin.sym} 1020 840 0 0 {name=l106 lab=bias_p}
C {lab_pin.sym} 1060 870 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1060 840 0 0 {name=l108 lab=vdd}
T {768 fins, 60 nm: class A source, 96 times the diode, so it meets N30 at zero input} 1160 830 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 1560 840 0 0 {name=N28 l=20n nfin=128}
C {lab_pin.sym} 1580 810 0 0 {name=l109 lab=vctrl1}
C {lab_pin.sym} 1540 840 0 0 {name=l110 lab=on_b}
C {lab_pin.sym} 1580 870 0 0 {name=l111 lab=pull_up}
C {lab_pin.sym} 1580 840 0 0 {name=l112 lab=vdd}
T {128 fins: output switch, regular vt for low leakage} 1680 830 0 0 0.2 0.2 {}
C {devices/nmos_rvt.sym} 0 980 0 0 {name=N29 l=20n nfin=512}
C {lab_pin.sym} 20 950 0 0 {name=l113 lab=vctrl1}
C {lab_pin.sym} -20 980 0 0 {name=l114 lab=on}
C {lab_pin.sym} 20 1010 0 0 {name=l115 lab=pull_down}
C {lab_pin.sym} 20 980 0 0 {name=l116 lab=vss}
T {512 fins: output switch, 0.03 V drop at the lowest level} 120 970 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 520 980 0 0 {name=N30 l=60n nfin=768}
C {lab_pin.sym} 540 950 0 0 {name=l117 lab=pull_down}
C {lab_pin.sym} 500 980 0 0 {name=l118 lab=drive}
C {lab_pin.sym} 540 1010 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 540 980 0 0 {name=l120 lab=vss}
T {768 fins, 60 nm: 96 times the mirror; sinks the 150 uA that C1 returns at the lowest level at ss} 640 970 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 980 0 0 {name=N31 l=20n nfin=2}
C {lab_pin.sym} 1060 950 0 0 {name=l121 lab=pull_up}
C {lab_pin.sym} 1020 980 0 0 {name=l122 lab=on_b}
C {lab_pin.sym} 1060 1010 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1060 980 0 0 {name=l124 lab=vss}
T {2 fins: pulls the switch's inner node low when off, so N28 is reverse biased and vctrl1 sees under 3 nA at 125 C} 1160 970 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 980 0 0 {name=N32 l=20n nfin=2}
C {lab_pin.sym} 1580 950 0 0 {name=l125 lab=pull_down}
C {lab_pin.sym} 1540 980 0 0 {name=l126 lab=on}
C {lab_pin.sym} 1580 1010 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1580 980 0 0 {name=l128 lab=vdd}
T {2 fins: as N31 for N29} 1680 970 0 0 0.2 0.2 {}
C {res.sym} 0 1260 0 0 {name=R1 value=\{1k*res_scale\} m=1}
C {lab_pin.sym} 0 1230 0 0 {name=l129 lab=drive}
C {lab_pin.sym} 0 1290 0 0 {name=l130 lab=comp}
T {nulling resistor in series with C1} 120 1250 0 0 0.2 0.2 {}
C {capa.sym} 520 1260 0 0 {name=C1 value=\{0.3p*cap_scale\} m=1}
C {lab_pin.sym} 520 1230 0 0 {name=l131 lab=comp}
C {lab_pin.sym} 520 1290 0 0 {name=l132 lab=vctrl1}
T {Miller compensation around the output stage} 640 1250 0 0 0.2 0.2 {}
C {capa.sym} 1040 1260 0 0 {name=C2 value=\{20f*cap_scale\} m=1}
C {lab_pin.sym} 1040 1230 0 0 {name=l133 lab=vbn_cml}
C {lab_pin.sym} 1040 1290 0 0 {name=l134 lab=vss}
T {decouples the shared bias line from the switch-on step} 1160 1250 0 0 0.2 0.2 {}
C {capa.sym} 0 1400 0 0 {name=Cw_park_sel0 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l135 lab=park_sel0}
C {lab_pin.sym} 0 1430 0 0 {name=l136 lab=vss}
C {capa.sym} 520 1400 0 0 {name=Cw_park_sel1 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 1370 0 0 {name=l137 lab=park_sel1}
C {lab_pin.sym} 520 1430 0 0 {name=l138 lab=vss}
C {capa.sym} 1040 1400 0 0 {name=Cw_sel0_b value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 1370 0 0 {name=l139 lab=sel0_b}
C {lab_pin.sym} 1040 1430 0 0 {name=l140 lab=vss}
C {capa.sym} 1560 1400 0 0 {name=Cw_sel1_b value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 1370 0 0 {name=l141 lab=sel1_b}
C {lab_pin.sym} 1560 1430 0 0 {name=l142 lab=vss}
C {capa.sym} 0 1540 0 0 {name=Cw_nor_mid value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 1510 0 0 {name=l143 lab=nor_mid}
C {lab_pin.sym} 0 1570 0 0 {name=l144 lab=vss}
C {capa.sym} 520 1540 0 0 {name=Cw_on value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 1510 0 0 {name=l145 lab=on}
C {lab_pin.sym} 520 1570 0 0 {name=l146 lab=vss}
C {capa.sym} 1040 1540 0 0 {name=Cw_on_b value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 1510 0 0 {name=l147 lab=on_b}
C {lab_pin.sym} 1040 1570 0 0 {name=l148 lab=vss}
C {capa.sym} 1560 1540 0 0 {name=Cw_target value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 1510 0 0 {name=l149 lab=target}
C {lab_pin.sym} 1560 1570 0 0 {name=l150 lab=vss}
C {capa.sym} 0 1680 0 0 {name=Cw_pick_lo value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 1650 0 0 {name=l151 lab=pick_lo}
C {lab_pin.sym} 0 1710 0 0 {name=l152 lab=vss}
C {capa.sym} 520 1680 0 0 {name=Cw_pick_mid value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 1650 0 0 {name=l153 lab=pick_mid}
C {lab_pin.sym} 520 1710 0 0 {name=l154 lab=vss}
C {capa.sym} 1040 1680 0 0 {name=Cw_pick_hi value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 1650 0 0 {name=l155 lab=pick_hi}
C {lab_pin.sym} 1040 1710 0 0 {name=l156 lab=vss}
C {capa.sym} 1560 1680 0 0 {name=Cw_feed value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 1650 0 0 {name=l157 lab=feed}
C {lab_pin.sym} 1560 1710 0 0 {name=l158 lab=vss}
C {capa.sym} 0 1820 0 0 {name=Cw_bias_p value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 1790 0 0 {name=l159 lab=bias_p}
C {lab_pin.sym} 0 1850 0 0 {name=l160 lab=vss}
C {capa.sym} 520 1820 0 0 {name=Cw_tail value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 1790 0 0 {name=l161 lab=tail}
C {lab_pin.sym} 520 1850 0 0 {name=l162 lab=vss}
C {capa.sym} 1040 1820 0 0 {name=Cw_mirror value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 1790 0 0 {name=l163 lab=mirror}
C {lab_pin.sym} 1040 1850 0 0 {name=l164 lab=vss}
C {capa.sym} 1560 1820 0 0 {name=Cw_drive value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 1790 0 0 {name=l165 lab=drive}
C {lab_pin.sym} 1560 1850 0 0 {name=l166 lab=vss}
C {capa.sym} 0 1960 0 0 {name=Cw_pull_up value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 1930 0 0 {name=l167 lab=pull_up}
C {lab_pin.sym} 0 1990 0 0 {name=l168 lab=vss}
C {capa.sym} 520 1960 0 0 {name=Cw_pull_down value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 1930 0 0 {name=l169 lab=pull_down}
C {lab_pin.sym} 520 1990 0 0 {name=l170 lab=vss}
C {capa.sym} 1040 1960 0 0 {name=Cw_comp value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 1930 0 0 {name=l171 lab=comp}
C {lab_pin.sym} 1040 1990 0 0 {name=l172 lab=vss}
