v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=clk}
C {iopin.sym} -400 40 0 0 {name=p2 lab=clkb}
C {iopin.sym} -400 80 0 0 {name=p3 lab=p}
C {iopin.sym} -400 120 0 0 {name=p4 lab=modin}
C {iopin.sym} -400 160 0 0 {name=p5 lab=modinb}
C {iopin.sym} -400 200 0 0 {name=p6 lab=out}
C {iopin.sym} -400 240 0 0 {name=p7 lab=outb}
C {iopin.sym} -400 280 0 0 {name=p8 lab=modout}
C {iopin.sym} -400 320 0 0 {name=p9 lab=modoutb}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vbn_cml}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 value=\{5k*res_scale\} m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=q1}
T {5k: about 0.35 V swing with the tail; 4k starved the stack at ss, 6k was too slow at ff} 120 -10 0 0 0.2 0.2 {}
C {res.sym} 520 0 0 0 {name=R2 value=\{5k*res_scale\} m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 520 30 0 0 {name=l4 lab=q1b}
T {as R1} 640 -10 0 0 0.2 0.2 {}
C {res.sym} 1040 0 0 0 {name=R3 value=\{5k*res_scale\} m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 1040 30 0 0 {name=l6 lab=out}
T {as R1} 1160 -10 0 0 0.2 0.2 {}
C {res.sym} 1560 0 0 0 {name=R4 value=\{5k*res_scale\} m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1560 30 0 0 {name=l8 lab=outb}
T {as R1} 1680 -10 0 0 0.2 0.2 {}
C {res.sym} 0 140 0 0 {name=R5 value=\{5k*res_scale\} m=1}
C {lab_pin.sym} 0 110 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 0 170 0 0 {name=l10 lab=modout}
T {as R1} 120 130 0 0 0.2 0.2 {}
C {res.sym} 520 140 0 0 {name=R6 value=\{5k*res_scale\} m=1}
C {lab_pin.sym} 520 110 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 170 0 0 {name=l12 lab=modoutb}
T {as R1} 640 130 0 0 0.2 0.2 {}
C {res.sym} 1040 140 0 0 {name=R7 value=\{5k*res_scale\} m=1}
C {lab_pin.sym} 1040 110 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1040 170 0 0 {name=l14 lab=e2}
T {as R1} 1160 130 0 0 0.2 0.2 {}
C {res.sym} 1560 140 0 0 {name=R8 value=\{5k*res_scale\} m=1}
C {lab_pin.sym} 1560 110 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1560 170 0 0 {name=l16 lab=e2b}
T {as R1} 1680 130 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 0 280 0 0 {name=N1 l=20n nfin=8}
C {lab_pin.sym} 20 250 0 0 {name=l17 lab=s1}
C {lab_pin.sym} -20 280 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 20 310 0 0 {name=l19 lab=t1}
C {lab_pin.sym} 20 280 0 0 {name=l20 lab=vss}
T {8 fins: clock switch of the tail, small drop so that the tail keeps its headroom at ss} 120 270 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 520 280 0 0 {name=N2 l=20n nfin=6}
C {lab_pin.sym} 540 250 0 0 {name=l21 lab=q1b}
C {lab_pin.sym} 500 280 0 0 {name=l22 lab=outb}
C {lab_pin.sym} 540 310 0 0 {name=l23 lab=s1}
C {lab_pin.sym} 540 280 0 0 {name=l24 lab=vss}
T {6 slvt fins: a 0.3 V split steers the whole tail, and the common source stays high enough for the tail at ss} 640 270 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 1040 280 0 0 {name=N3 l=20n nfin=6}
C {lab_pin.sym} 1060 250 0 0 {name=l25 lab=q1}
C {lab_pin.sym} 1020 280 0 0 {name=l26 lab=out}
C {lab_pin.sym} 1060 310 0 0 {name=l27 lab=s1}
C {lab_pin.sym} 1060 280 0 0 {name=l28 lab=vss}
T {as N2} 1160 270 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 1560 280 0 0 {name=N4 l=20n nfin=6}
C {lab_pin.sym} 1580 250 0 0 {name=l29 lab=q1}
C {lab_pin.sym} 1540 280 0 0 {name=l30 lab=e2}
C {lab_pin.sym} 1580 310 0 0 {name=l31 lab=s1}
C {lab_pin.sym} 1580 280 0 0 {name=l32 lab=vss}
T {OR of out and e2, no extra stack level} 1680 270 0 0 0.2 0.2 {}
C {devices/pmos_slvt.sym} 0 420 0 0 {name=N30 l=20n nfin=6}
C {lab_pin.sym} 20 390 0 0 {name=l33 lab=x1}
C {lab_pin.sym} -20 420 0 0 {name=l34 lab=e2b}
C {lab_pin.sym} 20 450 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 420 0 0 {name=l36 lab=vdd}
T {swallow: holds q1b up while N2 and N4 share the tail, two 6-fin slvt in series} 120 410 0 0 0.2 0.2 {}
C {devices/pmos_slvt.sym} 520 420 0 0 {name=N32 l=20n nfin=6}
C {lab_pin.sym} 540 390 0 0 {name=l37 lab=q1b}
C {lab_pin.sym} 500 420 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 540 450 0 0 {name=l39 lab=x1}
C {lab_pin.sym} 540 420 0 0 {name=l40 lab=vdd}
T {only while the master is open, so the held state is never disturbed} 640 410 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 1040 420 0 0 {name=N5 l=20n nfin=8}
C {lab_pin.sym} 1060 390 0 0 {name=l41 lab=h1}
C {lab_pin.sym} 1020 420 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1060 450 0 0 {name=l43 lab=t1}
C {lab_pin.sym} 1060 420 0 0 {name=l44 lab=vss}
T {as N1} 1160 410 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 1560 420 0 0 {name=N6 l=20n nfin=6}
C {lab_pin.sym} 1580 390 0 0 {name=l45 lab=q1b}
C {lab_pin.sym} 1540 420 0 0 {name=l46 lab=q1}
C {lab_pin.sym} 1580 450 0 0 {name=l47 lab=h1}
C {lab_pin.sym} 1580 420 0 0 {name=l48 lab=vss}
T {6 fins: gm R above one at ss with R 0.8x, where 4 fins let the latch sit balanced} 1680 410 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 0 560 0 0 {name=N7 l=20n nfin=6}
C {lab_pin.sym} 20 530 0 0 {name=l49 lab=q1}
C {lab_pin.sym} -20 560 0 0 {name=l50 lab=q1b}
C {lab_pin.sym} 20 590 0 0 {name=l51 lab=h1}
C {lab_pin.sym} 20 560 0 0 {name=l52 lab=vss}
T {as N6} 120 550 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 520 560 0 0 {name=N8 l=20n nfin=8}
C {lab_pin.sym} 540 530 0 0 {name=l53 lab=s2}
C {lab_pin.sym} 500 560 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 540 590 0 0 {name=l55 lab=t2}
C {lab_pin.sym} 540 560 0 0 {name=l56 lab=vss}
T {as N1} 640 550 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 1040 560 0 0 {name=N9 l=20n nfin=6}
C {lab_pin.sym} 1060 530 0 0 {name=l57 lab=outb}
C {lab_pin.sym} 1020 560 0 0 {name=l58 lab=q1}
C {lab_pin.sym} 1060 590 0 0 {name=l59 lab=s2}
C {lab_pin.sym} 1060 560 0 0 {name=l60 lab=vss}
T {as N2} 1160 550 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 1560 560 0 0 {name=N10 l=20n nfin=6}
C {lab_pin.sym} 1580 530 0 0 {name=l61 lab=out}
C {lab_pin.sym} 1540 560 0 0 {name=l62 lab=q1b}
C {lab_pin.sym} 1580 590 0 0 {name=l63 lab=s2}
C {lab_pin.sym} 1580 560 0 0 {name=l64 lab=vss}
T {as N2} 1680 550 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 0 700 0 0 {name=N11 l=20n nfin=8}
C {lab_pin.sym} 20 670 0 0 {name=l65 lab=h2}
C {lab_pin.sym} -20 700 0 0 {name=l66 lab=clkb}
C {lab_pin.sym} 20 730 0 0 {name=l67 lab=t2}
C {lab_pin.sym} 20 700 0 0 {name=l68 lab=vss}
T {as N1} 120 690 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 520 700 0 0 {name=N12 l=20n nfin=6}
C {lab_pin.sym} 540 670 0 0 {name=l69 lab=outb}
C {lab_pin.sym} 500 700 0 0 {name=l70 lab=out}
C {lab_pin.sym} 540 730 0 0 {name=l71 lab=h2}
C {lab_pin.sym} 540 700 0 0 {name=l72 lab=vss}
T {as N6} 640 690 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 1040 700 0 0 {name=N13 l=20n nfin=6}
C {lab_pin.sym} 1060 670 0 0 {name=l73 lab=out}
C {lab_pin.sym} 1020 700 0 0 {name=l74 lab=outb}
C {lab_pin.sym} 1060 730 0 0 {name=l75 lab=h2}
C {lab_pin.sym} 1060 700 0 0 {name=l76 lab=vss}
T {as N6} 1160 690 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 1560 700 0 0 {name=N14 l=20n nfin=8}
C {lab_pin.sym} 1580 670 0 0 {name=l77 lab=s3}
C {lab_pin.sym} 1540 700 0 0 {name=l78 lab=clkb}
C {lab_pin.sym} 1580 730 0 0 {name=l79 lab=t3}
C {lab_pin.sym} 1580 700 0 0 {name=l80 lab=vss}
T {as N1} 1680 690 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 0 840 0 0 {name=N15 l=20n nfin=6}
C {lab_pin.sym} 20 810 0 0 {name=l81 lab=modoutb}
C {lab_pin.sym} -20 840 0 0 {name=l82 lab=modin}
C {lab_pin.sym} 20 870 0 0 {name=l83 lab=s3}
C {lab_pin.sym} 20 840 0 0 {name=l84 lab=vss}
T {as N2} 120 830 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 520 840 0 0 {name=N16 l=20n nfin=6}
C {lab_pin.sym} 540 810 0 0 {name=l85 lab=modout}
C {lab_pin.sym} 500 840 0 0 {name=l86 lab=outb}
C {lab_pin.sym} 540 870 0 0 {name=l87 lab=s3}
C {lab_pin.sym} 540 840 0 0 {name=l88 lab=vss}
T {OR of outb and modinb, no extra stack level} 640 830 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 1040 840 0 0 {name=N17 l=20n nfin=6}
C {lab_pin.sym} 1060 810 0 0 {name=l89 lab=modout}
C {lab_pin.sym} 1020 840 0 0 {name=l90 lab=modinb}
C {lab_pin.sym} 1060 870 0 0 {name=l91 lab=s3}
C {lab_pin.sym} 1060 840 0 0 {name=l92 lab=vss}
T {as N16} 1160 830 0 0 0.2 0.2 {}
C {devices/pmos_slvt.sym} 1560 840 0 0 {name=N31 l=20n nfin=6}
C {lab_pin.sym} 1580 810 0 0 {name=l93 lab=x2}
C {lab_pin.sym} 1540 840 0 0 {name=l94 lab=out}
C {lab_pin.sym} 1580 870 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1580 840 0 0 {name=l96 lab=vdd}
T {holds modoutb up against N15 while out is low, as N30} 1680 830 0 0 0.2 0.2 {}
C {devices/pmos_slvt.sym} 0 980 0 0 {name=N33 l=20n nfin=6}
C {lab_pin.sym} 20 950 0 0 {name=l97 lab=modoutb}
C {lab_pin.sym} -20 980 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 20 1010 0 0 {name=l99 lab=x2}
C {lab_pin.sym} 20 980 0 0 {name=l100 lab=vdd}
T {as N32} 120 970 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 520 980 0 0 {name=N18 l=20n nfin=8}
C {lab_pin.sym} 540 950 0 0 {name=l101 lab=h3}
C {lab_pin.sym} 500 980 0 0 {name=l102 lab=clk}
C {lab_pin.sym} 540 1010 0 0 {name=l103 lab=t3}
C {lab_pin.sym} 540 980 0 0 {name=l104 lab=vss}
T {as N1} 640 970 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 1040 980 0 0 {name=N19 l=20n nfin=6}
C {lab_pin.sym} 1060 950 0 0 {name=l105 lab=modoutb}
C {lab_pin.sym} 1020 980 0 0 {name=l106 lab=modout}
C {lab_pin.sym} 1060 1010 0 0 {name=l107 lab=h3}
C {lab_pin.sym} 1060 980 0 0 {name=l108 lab=vss}
T {as N6} 1160 970 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 1560 980 0 0 {name=N20 l=20n nfin=6}
C {lab_pin.sym} 1580 950 0 0 {name=l109 lab=modout}
C {lab_pin.sym} 1540 980 0 0 {name=l110 lab=modoutb}
C {lab_pin.sym} 1580 1010 0 0 {name=l111 lab=h3}
C {lab_pin.sym} 1580 980 0 0 {name=l112 lab=vss}
T {as N6} 1680 970 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 0 1120 0 0 {name=N21 l=20n nfin=8}
C {lab_pin.sym} 20 1090 0 0 {name=l113 lab=s4}
C {lab_pin.sym} -20 1120 0 0 {name=l114 lab=clk}
C {lab_pin.sym} 20 1150 0 0 {name=l115 lab=t4}
C {lab_pin.sym} 20 1120 0 0 {name=l116 lab=vss}
T {as N1} 120 1110 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 520 1120 0 0 {name=N22 l=20n nfin=6}
C {lab_pin.sym} 540 1090 0 0 {name=l117 lab=e2b}
C {lab_pin.sym} 500 1120 0 0 {name=l118 lab=modout}
C {lab_pin.sym} 540 1150 0 0 {name=l119 lab=s4}
C {lab_pin.sym} 540 1120 0 0 {name=l120 lab=vss}
T {as N2} 640 1110 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 1040 1120 0 0 {name=N23 l=20n nfin=6}
C {lab_pin.sym} 1060 1090 0 0 {name=l121 lab=e2}
C {lab_pin.sym} 1020 1120 0 0 {name=l122 lab=modoutb}
C {lab_pin.sym} 1060 1150 0 0 {name=l123 lab=s4}
C {lab_pin.sym} 1060 1120 0 0 {name=l124 lab=vss}
T {as N2} 1160 1110 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 1560 1120 0 0 {name=N24 l=20n nfin=8}
C {lab_pin.sym} 1580 1090 0 0 {name=l125 lab=h4}
C {lab_pin.sym} 1540 1120 0 0 {name=l126 lab=clkb}
C {lab_pin.sym} 1580 1150 0 0 {name=l127 lab=t4}
C {lab_pin.sym} 1580 1120 0 0 {name=l128 lab=vss}
T {as N1} 1680 1110 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 0 1260 0 0 {name=N25 l=20n nfin=6}
C {lab_pin.sym} 20 1230 0 0 {name=l129 lab=e2b}
C {lab_pin.sym} -20 1260 0 0 {name=l130 lab=e2}
C {lab_pin.sym} 20 1290 0 0 {name=l131 lab=h4}
C {lab_pin.sym} 20 1260 0 0 {name=l132 lab=vss}
T {as N6} 120 1250 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 520 1260 0 0 {name=N26 l=20n nfin=6}
C {lab_pin.sym} 540 1230 0 0 {name=l133 lab=e2}
C {lab_pin.sym} 500 1260 0 0 {name=l134 lab=e2b}
C {lab_pin.sym} 540 1290 0 0 {name=l135 lab=h4}
C {lab_pin.sym} 540 1260 0 0 {name=l136 lab=vss}
T {as N6} 640 1250 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 1260 0 0 {name=N34 l=40n nfin=24}
C {lab_pin.sym} 1060 1230 0 0 {name=l137 lab=t1}
C {lab_pin.sym} 1020 1260 0 0 {name=l138 lab=vbn_cml}
C {lab_pin.sym} 1060 1290 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1060 1260 0 0 {name=l140 lab=vss}
T {tail: 24 fins at 40 nm, six times the diode N41} 1160 1250 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 1260 0 0 {name=N35 l=40n nfin=24}
C {lab_pin.sym} 1580 1230 0 0 {name=l141 lab=t2}
C {lab_pin.sym} 1540 1260 0 0 {name=l142 lab=vbn_cml}
C {lab_pin.sym} 1580 1290 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1580 1260 0 0 {name=l144 lab=vss}
T {as N34} 1680 1250 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 1400 0 0 {name=N36 l=40n nfin=24}
C {lab_pin.sym} 20 1370 0 0 {name=l145 lab=t3}
C {lab_pin.sym} -20 1400 0 0 {name=l146 lab=vbn_cml}
C {lab_pin.sym} 20 1430 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l148 lab=vss}
T {as N34} 120 1390 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 1400 0 0 {name=N37 l=40n nfin=24}
C {lab_pin.sym} 540 1370 0 0 {name=l149 lab=t4}
C {lab_pin.sym} 500 1400 0 0 {name=l150 lab=g4}
C {lab_pin.sym} 540 1430 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 540 1400 0 0 {name=l152 lab=vss}
T {as N34, off while p is low} 640 1390 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 1400 0 0 {name=N38 l=20n nfin=1}
C {lab_pin.sym} 1060 1370 0 0 {name=l153 lab=g4}
C {lab_pin.sym} 1020 1400 0 0 {name=l154 lab=p}
C {lab_pin.sym} 1060 1430 0 0 {name=l155 lab=vbn_cml}
C {lab_pin.sym} 1060 1400 0 0 {name=l156 lab=vss}
T {1 fin: passes the tail bias while p is high} 1160 1390 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 1400 0 0 {name=N39 l=20n nfin=1}
C {lab_pin.sym} 1580 1370 0 0 {name=l157 lab=g4}
C {lab_pin.sym} 1540 1400 0 0 {name=l158 lab=pb}
C {lab_pin.sym} 1580 1430 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1580 1400 0 0 {name=l160 lab=vss}
T {1 fin: swallow latch off while p is low, so that no current runs from e2b through the pairs into the clamped e2} 1680 1390 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 1540 0 0 {name=N27 l=20n nfin=2}
C {lab_pin.sym} 20 1510 0 0 {name=l161 lab=e2}
C {lab_pin.sym} -20 1540 0 0 {name=l162 lab=pb}
C {lab_pin.sym} 20 1570 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 20 1540 0 0 {name=l164 lab=vss}
T {2 fins: pulls e2 low against 5k while p is low} 120 1530 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 520 1540 0 0 {name=N40 l=20n nfin=2}
C {lab_pin.sym} 540 1510 0 0 {name=l165 lab=e2b}
C {lab_pin.sym} 500 1540 0 0 {name=l166 lab=p}
C {lab_pin.sym} 540 1570 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 540 1540 0 0 {name=l168 lab=vdd}
T {2 fins: holds e2b at vdd while p is low, so N30 stays off} 640 1530 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 1540 0 0 {name=N28 l=20n nfin=1}
C {lab_pin.sym} 1060 1510 0 0 {name=l169 lab=pb}
C {lab_pin.sym} 1020 1540 0 0 {name=l170 lab=p}
C {lab_pin.sym} 1060 1570 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1060 1540 0 0 {name=l172 lab=vss}
T {1 fin: static program bit, one gate load} 1160 1530 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 1540 0 0 {name=N29 l=20n nfin=1}
C {lab_pin.sym} 1580 1510 0 0 {name=l173 lab=pb}
C {lab_pin.sym} 1540 1540 0 0 {name=l174 lab=p}
C {lab_pin.sym} 1580 1570 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1580 1540 0 0 {name=l176 lab=vdd}
T {as N28} 1680 1530 0 0 0.2 0.2 {}
C {res.sym} 0 1680 0 0 {name=R9 value=\{30k*res_scale\} m=1}
C {lab_pin.sym} 0 1650 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 0 1710 0 0 {name=l178 lab=vbn_cml}
T {tail reference: (vdd - Vgs) / 30k, about 12 uA at tt, so that I R of every load stays flat over the resistor spread} 120 1670 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 1680 0 0 {name=N41 l=40n nfin=4}
C {lab_pin.sym} 540 1650 0 0 {name=l179 lab=vbn_cml}
C {lab_pin.sym} 500 1680 0 0 {name=l180 lab=vbn_cml}
C {lab_pin.sym} 540 1710 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 540 1680 0 0 {name=l182 lab=vss}
T {4 fins at 40 nm: diode of the tail mirrors, shared with cell 2 and the converters} 640 1670 0 0 0.2 0.2 {}
C {capa.sym} 1040 1680 0 0 {name=C1 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 1650 0 0 {name=l183 lab=q1}
C {lab_pin.sym} 1040 1710 0 0 {name=l184 lab=vss}
C {capa.sym} 1560 1680 0 0 {name=C2 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 1650 0 0 {name=l185 lab=q1b}
C {lab_pin.sym} 1560 1710 0 0 {name=l186 lab=vss}
C {capa.sym} 0 1820 0 0 {name=C3 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 1790 0 0 {name=l187 lab=out}
C {lab_pin.sym} 0 1850 0 0 {name=l188 lab=vss}
C {capa.sym} 520 1820 0 0 {name=C4 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 1790 0 0 {name=l189 lab=outb}
C {lab_pin.sym} 520 1850 0 0 {name=l190 lab=vss}
C {capa.sym} 1040 1820 0 0 {name=C5 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 1790 0 0 {name=l191 lab=modout}
C {lab_pin.sym} 1040 1850 0 0 {name=l192 lab=vss}
C {capa.sym} 1560 1820 0 0 {name=C6 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 1790 0 0 {name=l193 lab=modoutb}
C {lab_pin.sym} 1560 1850 0 0 {name=l194 lab=vss}
C {capa.sym} 0 1960 0 0 {name=C7 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 1930 0 0 {name=l195 lab=e2}
C {lab_pin.sym} 0 1990 0 0 {name=l196 lab=vss}
C {capa.sym} 520 1960 0 0 {name=C8 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 1930 0 0 {name=l197 lab=e2b}
C {lab_pin.sym} 520 1990 0 0 {name=l198 lab=vss}
C {capa.sym} 1040 1960 0 0 {name=C9 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 1930 0 0 {name=l199 lab=s1}
C {lab_pin.sym} 1040 1990 0 0 {name=l200 lab=vss}
C {capa.sym} 1560 1960 0 0 {name=C10 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 1930 0 0 {name=l201 lab=s2}
C {lab_pin.sym} 1560 1990 0 0 {name=l202 lab=vss}
C {capa.sym} 0 2100 0 0 {name=C11 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 2070 0 0 {name=l203 lab=s3}
C {lab_pin.sym} 0 2130 0 0 {name=l204 lab=vss}
C {capa.sym} 520 2100 0 0 {name=C12 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 2070 0 0 {name=l205 lab=s4}
C {lab_pin.sym} 520 2130 0 0 {name=l206 lab=vss}
C {capa.sym} 1040 2100 0 0 {name=C13 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 2070 0 0 {name=l207 lab=h1}
C {lab_pin.sym} 1040 2130 0 0 {name=l208 lab=vss}
C {capa.sym} 1560 2100 0 0 {name=C14 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 2070 0 0 {name=l209 lab=h2}
C {lab_pin.sym} 1560 2130 0 0 {name=l210 lab=vss}
C {capa.sym} 0 2240 0 0 {name=C15 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 2210 0 0 {name=l211 lab=h3}
C {lab_pin.sym} 0 2270 0 0 {name=l212 lab=vss}
C {capa.sym} 520 2240 0 0 {name=C16 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 2210 0 0 {name=l213 lab=h4}
C {lab_pin.sym} 520 2270 0 0 {name=l214 lab=vss}
C {capa.sym} 1040 2240 0 0 {name=C17 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 2210 0 0 {name=l215 lab=pb}
C {lab_pin.sym} 1040 2270 0 0 {name=l216 lab=vss}
C {capa.sym} 1560 2240 0 0 {name=C18 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 2210 0 0 {name=l217 lab=x1}
C {lab_pin.sym} 1560 2270 0 0 {name=l218 lab=vss}
C {capa.sym} 0 2380 0 0 {name=C19 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 2350 0 0 {name=l219 lab=x2}
C {lab_pin.sym} 0 2410 0 0 {name=l220 lab=vss}
C {capa.sym} 520 2380 0 0 {name=C20 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 2350 0 0 {name=l221 lab=t1}
C {lab_pin.sym} 520 2410 0 0 {name=l222 lab=vss}
C {capa.sym} 1040 2380 0 0 {name=C21 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 2350 0 0 {name=l223 lab=t2}
C {lab_pin.sym} 1040 2410 0 0 {name=l224 lab=vss}
C {capa.sym} 1560 2380 0 0 {name=C22 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 2350 0 0 {name=l225 lab=t3}
C {lab_pin.sym} 1560 2410 0 0 {name=l226 lab=vss}
C {capa.sym} 0 2520 0 0 {name=C23 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 2490 0 0 {name=l227 lab=t4}
C {lab_pin.sym} 0 2550 0 0 {name=l228 lab=vss}
C {capa.sym} 520 2520 0 0 {name=C24 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 2490 0 0 {name=l229 lab=g4}
C {lab_pin.sym} 520 2550 0 0 {name=l230 lab=vss}
