v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=en}
C {iopin.sym} -400 40 0 0 {name=p2 lab=iref}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vpark_lo}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vpark_mid}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vpark_hi}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vbn_cml}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {devices/nmos_lvt.sym} 0 0 0 0 {name=N1 l=40n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ng}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ng}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {4 fins near 1.3 uA a fin: weak inversion sets the PTAT slope} 120 -10 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 0 0 0 {name=N2 l=40n nfin=32}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=ng}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=ns}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
T {8x N1: ln 8 of thermal voltage across Rb} 640 -10 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 0 0 0 {name=N3 l=40n nfin=8}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=pg}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vdd}
T {diode of the PMOS mirror, 40 nm for output resistance} 1160 -10 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 0 0 0 {name=N4 l=40n nfin=8}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 lab=ng}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 1580 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vdd}
T {equal to N3 so both legs carry the same current} 1680 -10 0 0 0.2 0.2 {}
C {res.sym} 0 140 0 0 {name=Rb value=\{15k*res_scale\} m=1}
C {lab_pin.sym} 0 110 0 0 {name=l17 lab=ns}
C {lab_pin.sym} 0 170 0 0 {name=l18 lab=vss}
T {5.2 uA PTAT at tt, scales with R1} 120 130 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 520 140 0 0 {name=N6 l=400n nfin=1}
C {lab_pin.sym} 540 110 0 0 {name=l19 lab=xs}
C {lab_pin.sym} 500 140 0 0 {name=l20 lab=ng}
C {lab_pin.sym} 540 170 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 540 140 0 0 {name=l22 lab=vdd}
T {weak long pull-up of the start-up sense node} 640 130 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 140 0 0 {name=N7 l=20n nfin=8}
C {lab_pin.sym} 1060 110 0 0 {name=l23 lab=xs}
C {lab_pin.sym} 1020 140 0 0 {name=l24 lab=ng}
C {lab_pin.sym} 1060 170 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1060 140 0 0 {name=l26 lab=vss}
T {strong pull-down clears the sense node once ng is up} 1160 130 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 140 0 0 {name=N8 l=20n nfin=2}
C {lab_pin.sym} 1580 110 0 0 {name=l27 lab=pg}
C {lab_pin.sym} 1540 140 0 0 {name=l28 lab=xs}
C {lab_pin.sym} 1580 170 0 0 {name=l29 lab=sx}
C {lab_pin.sym} 1580 140 0 0 {name=l30 lab=vss}
T {start-up kick pulls the mirror gate down while ng is low} 1680 130 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 280 0 0 {name=N9 l=20n nfin=2}
C {lab_pin.sym} 20 250 0 0 {name=l31 lab=sx}
C {lab_pin.sym} -20 280 0 0 {name=l32 lab=en}
C {lab_pin.sym} 20 310 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l34 lab=vss}
T {keeps the kick off while the bias is disabled} 120 270 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 520 280 0 0 {name=N10 l=20n nfin=2}
C {lab_pin.sym} 540 250 0 0 {name=l35 lab=pg}
C {lab_pin.sym} 500 280 0 0 {name=l36 lab=en}
C {lab_pin.sym} 540 310 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 540 280 0 0 {name=l38 lab=vdd}
T {disable pull-up of the mirror gate} 640 270 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 280 0 0 {name=N11 l=40n nfin=8}
C {lab_pin.sym} 1060 250 0 0 {name=l39 lab=cb}
C {lab_pin.sym} 1020 280 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 1060 310 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1060 280 0 0 {name=l42 lab=vdd}
T {PTAT current into the Vgs device, so this leg has no zero-current state of its own} 1160 270 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 1560 280 0 0 {name=N12 l=40n nfin=32}
C {lab_pin.sym} 1580 250 0 0 {name=l43 lab=cb}
C {lab_pin.sym} 1540 280 0 0 {name=l44 lab=ca}
C {lab_pin.sym} 1580 310 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1580 280 0 0 {name=l46 lab=vss}
T {slvt, 32 fins at 0.16 uA a fin: deep weak inversion, so its Vgs falls with temperature} 1680 270 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 420 0 0 {name=N13 l=40n nfin=8}
C {lab_pin.sym} 20 390 0 0 {name=l47 lab=cc}
C {lab_pin.sym} -20 420 0 0 {name=l48 lab=cb}
C {lab_pin.sym} 20 450 0 0 {name=l49 lab=ca}
C {lab_pin.sym} 20 420 0 0 {name=l50 lab=vss}
T {closes the loop that holds Vgs of N12 across Rc} 120 410 0 0 0.2 0.2 {}
C {res.sym} 520 420 0 0 {name=Rc value=\{18.6k*res_scale\} m=1}
C {lab_pin.sym} 520 390 0 0 {name=l51 lab=ca}
C {lab_pin.sym} 520 450 0 0 {name=l52 lab=vss}
T {Vgs of N12 over Rc: 8.6 uA CTAT at tt, scales with R1} 640 410 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 420 0 0 {name=N14 l=40n nfin=8}
C {lab_pin.sym} 1060 390 0 0 {name=l53 lab=cc}
C {lab_pin.sym} 1020 420 0 0 {name=l54 lab=cc}
C {lab_pin.sym} 1060 450 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1060 420 0 0 {name=l56 lab=vdd}
T {diode of the CTAT mirror} 1160 410 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 420 0 0 {name=N5 l=40n nfin=6}
C {lab_pin.sym} 1580 390 0 0 {name=l57 lab=iref}
C {lab_pin.sym} 1540 420 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 1580 450 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1580 420 0 0 {name=l60 lab=vdd}
T {6/8 of the PTAT leg: the PTAT to CTAT ratio that holds Icp R1 flat over temperature} 1680 410 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 0 560 0 0 {name=N15 l=40n nfin=8}
C {lab_pin.sym} 20 530 0 0 {name=l61 lab=iref}
C {lab_pin.sym} -20 560 0 0 {name=l62 lab=cc}
C {lab_pin.sym} 20 590 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 20 560 0 0 {name=l64 lab=vdd}
T {1:1 copy of the CTAT leg, 12.5 uA in all at tt} 120 550 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 520 560 0 0 {name=N16 l=40n nfin=6}
C {lab_pin.sym} 540 530 0 0 {name=l65 lab=vbn_cml}
C {lab_pin.sym} 500 560 0 0 {name=l66 lab=pg}
C {lab_pin.sym} 540 590 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 540 560 0 0 {name=l68 lab=vdd}
T {same sum as iref for the CML tails} 640 550 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 560 0 0 {name=N17 l=40n nfin=8}
C {lab_pin.sym} 1060 530 0 0 {name=l69 lab=vbn_cml}
C {lab_pin.sym} 1020 560 0 0 {name=l70 lab=cc}
C {lab_pin.sym} 1060 590 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1060 560 0 0 {name=l72 lab=vdd}
T {same sum as iref for the CML tails} 1160 550 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 560 0 0 {name=N18 l=40n nfin=4}
C {lab_pin.sym} 1580 530 0 0 {name=l73 lab=vbn_cml}
C {lab_pin.sym} 1540 560 0 0 {name=l74 lab=vbn_cml}
C {lab_pin.sym} 1580 590 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1580 560 0 0 {name=l76 lab=vss}
T {NMOS diode for the CML tail mirrors, 12.5 uA in 4 fins at tt} 1680 550 0 0 0.2 0.2 {}
C {res.sym} 0 700 0 0 {name=Ra value=\{68k*res_scale\} m=1}
C {lab_pin.sym} 0 670 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 0 730 0 0 {name=l78 lab=vpark_hi}
T {ladder 68:18:18:36 of vdd gives 0.18, 0.27 and 0.36 V at 0.7 V} 120 690 0 0 0.2 0.2 {}
C {res.sym} 520 700 0 0 {name=Rm1 value=\{18k*res_scale\} m=1}
C {lab_pin.sym} 520 670 0 0 {name=l79 lab=vpark_hi}
C {lab_pin.sym} 520 730 0 0 {name=l80 lab=vpark_mid}
C {res.sym} 1040 700 0 0 {name=Rm2 value=\{18k*res_scale\} m=1}
C {lab_pin.sym} 1040 670 0 0 {name=l81 lab=vpark_mid}
C {lab_pin.sym} 1040 730 0 0 {name=l82 lab=vpark_lo}
C {res.sym} 1560 700 0 0 {name=Rl value=\{36k*res_scale\} m=1}
C {lab_pin.sym} 1560 670 0 0 {name=l83 lab=vpark_lo}
C {lab_pin.sym} 1560 730 0 0 {name=l84 lab=vss}
C {capa.sym} 0 840 0 0 {name=C1 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 810 0 0 {name=l85 lab=en}
C {lab_pin.sym} 0 870 0 0 {name=l86 lab=vss}
C {capa.sym} 520 840 0 0 {name=C2 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 810 0 0 {name=l87 lab=iref}
C {lab_pin.sym} 520 870 0 0 {name=l88 lab=vss}
C {capa.sym} 1040 840 0 0 {name=C3 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 810 0 0 {name=l89 lab=vpark_lo}
C {lab_pin.sym} 1040 870 0 0 {name=l90 lab=vss}
C {capa.sym} 1560 840 0 0 {name=C4 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 810 0 0 {name=l91 lab=vpark_mid}
C {lab_pin.sym} 1560 870 0 0 {name=l92 lab=vss}
C {capa.sym} 0 980 0 0 {name=C5 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 950 0 0 {name=l93 lab=vpark_hi}
C {lab_pin.sym} 0 1010 0 0 {name=l94 lab=vss}
C {capa.sym} 520 980 0 0 {name=C6 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 950 0 0 {name=l95 lab=vbn_cml}
C {lab_pin.sym} 520 1010 0 0 {name=l96 lab=vss}
C {capa.sym} 1040 980 0 0 {name=C7 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 950 0 0 {name=l97 lab=ng}
C {lab_pin.sym} 1040 1010 0 0 {name=l98 lab=vss}
C {capa.sym} 1560 980 0 0 {name=C9 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 950 0 0 {name=l99 lab=ns}
C {lab_pin.sym} 1560 1010 0 0 {name=l100 lab=vss}
C {capa.sym} 0 1120 0 0 {name=C10 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 1090 0 0 {name=l101 lab=pg}
C {lab_pin.sym} 0 1150 0 0 {name=l102 lab=vss}
C {capa.sym} 520 1120 0 0 {name=C11 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 1090 0 0 {name=l103 lab=xs}
C {lab_pin.sym} 520 1150 0 0 {name=l104 lab=vss}
C {capa.sym} 1040 1120 0 0 {name=C12 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 1090 0 0 {name=l105 lab=sx}
C {lab_pin.sym} 1040 1150 0 0 {name=l106 lab=vss}
C {capa.sym} 1560 1120 0 0 {name=C13 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 1090 0 0 {name=l107 lab=cb}
C {lab_pin.sym} 1560 1150 0 0 {name=l108 lab=vss}
C {capa.sym} 0 1260 0 0 {name=C14 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 1230 0 0 {name=l109 lab=ca}
C {lab_pin.sym} 0 1290 0 0 {name=l110 lab=vss}
C {capa.sym} 520 1260 0 0 {name=C15 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 1230 0 0 {name=l111 lab=cc}
C {lab_pin.sym} 520 1290 0 0 {name=l112 lab=vss}
