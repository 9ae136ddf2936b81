v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=ck}
C {iopin.sym} -400 40 0 0 {name=p2 lab=en_async}
C {iopin.sym} -400 80 0 0 {name=p3 lab=gck}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {devices/nmos_lvt.sym} 0 0 0 0 {name=NI1n l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {2 fins: the ring phase sees 4 fins, ckb fanout about 6} 120 -10 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 520 0 0 0 {name=NI1p l=20n nfin=2}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vdd}
T {2 fins: the ring phase sees 4 fins, ckb fanout about 6} 640 -10 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 0 0 0 {name=NI2n l=20n nfin=3}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=ckd}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {3 fins: fast ckd keeps the ckb to ckd overlap short} 1160 -10 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 0 0 0 {name=NI2p l=20n nfin=3}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 lab=ckd}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 1580 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vdd}
T {3 fins: fast ckd keeps the ckb to ckd overlap short} 1680 -10 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 140 0 0 {name=NS1mtn l=20n nfin=2}
C {lab_pin.sym} 20 110 0 0 {name=l17 lab=m1}
C {lab_pin.sym} -20 140 0 0 {name=l18 lab=ckd}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=en_async}
C {lab_pin.sym} 20 140 0 0 {name=l20 lab=vss}
T {2 fins: synchroniser master, open while ck is high, overdrives the 1-fin rvt keeper} 120 130 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 520 140 0 0 {name=NS1mtp l=20n nfin=2}
C {lab_pin.sym} 540 110 0 0 {name=l21 lab=m1}
C {lab_pin.sym} 500 140 0 0 {name=l22 lab=ckb}
C {lab_pin.sym} 540 170 0 0 {name=l23 lab=en_async}
C {lab_pin.sym} 540 140 0 0 {name=l24 lab=vdd}
T {2 fins: synchroniser master, open while ck is high, overdrives the 1-fin rvt keeper} 640 130 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 140 0 0 {name=NS1min l=20n nfin=2}
C {lab_pin.sym} 1060 110 0 0 {name=l25 lab=a1}
C {lab_pin.sym} 1020 140 0 0 {name=l26 lab=m1}
C {lab_pin.sym} 1060 170 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1060 140 0 0 {name=l28 lab=vss}
T {2 fins: writes the next latch through its pass gate} 1160 130 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 140 0 0 {name=NS1mip l=20n nfin=2}
C {lab_pin.sym} 1580 110 0 0 {name=l29 lab=a1}
C {lab_pin.sym} 1540 140 0 0 {name=l30 lab=m1}
C {lab_pin.sym} 1580 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1580 140 0 0 {name=l32 lab=vdd}
T {2 fins: writes the next latch through its pass gate} 1680 130 0 0 0.2 0.2 {}
C {devices/nmos_rvt.sym} 0 280 0 0 {name=NS1mkn l=20n nfin=1}
C {lab_pin.sym} 20 250 0 0 {name=l33 lab=m1}
C {lab_pin.sym} -20 280 0 0 {name=l34 lab=a1}
C {lab_pin.sym} 20 310 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l36 lab=vss}
T {1 fin rvt: weak keeper, loses to the pass gate} 120 270 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 520 280 0 0 {name=NS1mkp l=20n nfin=1}
C {lab_pin.sym} 540 250 0 0 {name=l37 lab=m1}
C {lab_pin.sym} 500 280 0 0 {name=l38 lab=a1}
C {lab_pin.sym} 540 310 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 540 280 0 0 {name=l40 lab=vdd}
T {1 fin rvt: weak keeper, loses to the pass gate} 640 270 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 280 0 0 {name=NS1stn l=20n nfin=2}
C {lab_pin.sym} 1060 250 0 0 {name=l41 lab=m2}
C {lab_pin.sym} 1020 280 0 0 {name=l42 lab=ckb}
C {lab_pin.sym} 1060 310 0 0 {name=l43 lab=a1}
C {lab_pin.sym} 1060 280 0 0 {name=l44 lab=vss}
T {2 fins: synchroniser slave, open while ck is low, overdrives the 1-fin rvt keeper} 1160 270 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 280 0 0 {name=NS1stp l=20n nfin=2}
C {lab_pin.sym} 1580 250 0 0 {name=l45 lab=m2}
C {lab_pin.sym} 1540 280 0 0 {name=l46 lab=ckd}
C {lab_pin.sym} 1580 310 0 0 {name=l47 lab=a1}
C {lab_pin.sym} 1580 280 0 0 {name=l48 lab=vdd}
T {2 fins: synchroniser slave, open while ck is low, overdrives the 1-fin rvt keeper} 1680 270 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 420 0 0 {name=NS1sin l=20n nfin=2}
C {lab_pin.sym} 20 390 0 0 {name=l49 lab=s1}
C {lab_pin.sym} -20 420 0 0 {name=l50 lab=m2}
C {lab_pin.sym} 20 450 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 420 0 0 {name=l52 lab=vss}
T {2 fins: writes the next latch through its pass gate} 120 410 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 520 420 0 0 {name=NS1sip l=20n nfin=2}
C {lab_pin.sym} 540 390 0 0 {name=l53 lab=s1}
C {lab_pin.sym} 500 420 0 0 {name=l54 lab=m2}
C {lab_pin.sym} 540 450 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 540 420 0 0 {name=l56 lab=vdd}
T {2 fins: writes the next latch through its pass gate} 640 410 0 0 0.2 0.2 {}
C {devices/nmos_rvt.sym} 1040 420 0 0 {name=NS1skn l=20n nfin=1}
C {lab_pin.sym} 1060 390 0 0 {name=l57 lab=m2}
C {lab_pin.sym} 1020 420 0 0 {name=l58 lab=s1}
C {lab_pin.sym} 1060 450 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1060 420 0 0 {name=l60 lab=vss}
T {1 fin rvt: weak keeper, loses to the pass gate} 1160 410 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 1560 420 0 0 {name=NS1skp l=20n nfin=1}
C {lab_pin.sym} 1580 390 0 0 {name=l61 lab=m2}
C {lab_pin.sym} 1540 420 0 0 {name=l62 lab=s1}
C {lab_pin.sym} 1580 450 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1580 420 0 0 {name=l64 lab=vdd}
T {1 fin rvt: weak keeper, loses to the pass gate} 1680 410 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 560 0 0 {name=NS2mtn l=20n nfin=2}
C {lab_pin.sym} 20 530 0 0 {name=l65 lab=m3}
C {lab_pin.sym} -20 560 0 0 {name=l66 lab=ckd}
C {lab_pin.sym} 20 590 0 0 {name=l67 lab=s1}
C {lab_pin.sym} 20 560 0 0 {name=l68 lab=vss}
T {2 fins: second flop master, overdrives the 1-fin rvt keeper} 120 550 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 520 560 0 0 {name=NS2mtp l=20n nfin=2}
C {lab_pin.sym} 540 530 0 0 {name=l69 lab=m3}
C {lab_pin.sym} 500 560 0 0 {name=l70 lab=ckb}
C {lab_pin.sym} 540 590 0 0 {name=l71 lab=s1}
C {lab_pin.sym} 540 560 0 0 {name=l72 lab=vdd}
T {2 fins: second flop master, overdrives the 1-fin rvt keeper} 640 550 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 560 0 0 {name=NS2min l=20n nfin=2}
C {lab_pin.sym} 1060 530 0 0 {name=l73 lab=a2}
C {lab_pin.sym} 1020 560 0 0 {name=l74 lab=m3}
C {lab_pin.sym} 1060 590 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1060 560 0 0 {name=l76 lab=vss}
T {2 fins: writes the next latch through its pass gate} 1160 550 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 560 0 0 {name=NS2mip l=20n nfin=2}
C {lab_pin.sym} 1580 530 0 0 {name=l77 lab=a2}
C {lab_pin.sym} 1540 560 0 0 {name=l78 lab=m3}
C {lab_pin.sym} 1580 590 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1580 560 0 0 {name=l80 lab=vdd}
T {2 fins: writes the next latch through its pass gate} 1680 550 0 0 0.2 0.2 {}
C {devices/nmos_rvt.sym} 0 700 0 0 {name=NS2mkn l=20n nfin=1}
C {lab_pin.sym} 20 670 0 0 {name=l81 lab=m3}
C {lab_pin.sym} -20 700 0 0 {name=l82 lab=a2}
C {lab_pin.sym} 20 730 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l84 lab=vss}
T {1 fin rvt: weak keeper, loses to the pass gate} 120 690 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 520 700 0 0 {name=NS2mkp l=20n nfin=1}
C {lab_pin.sym} 540 670 0 0 {name=l85 lab=m3}
C {lab_pin.sym} 500 700 0 0 {name=l86 lab=a2}
C {lab_pin.sym} 540 730 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 540 700 0 0 {name=l88 lab=vdd}
T {1 fin rvt: weak keeper, loses to the pass gate} 640 690 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 1040 700 0 0 {name=NS2stn l=20n nfin=3}
C {lab_pin.sym} 1060 670 0 0 {name=l89 lab=m4}
C {lab_pin.sym} 1020 700 0 0 {name=l90 lab=ckb}
C {lab_pin.sym} 1060 730 0 0 {name=l91 lab=a2}
C {lab_pin.sym} 1060 700 0 0 {name=l92 lab=vss}
T {3 fins slvt: s2 to lq settles in the low half at ss, overdrives the keeper} 1160 690 0 0 0.2 0.2 {}
C {devices/pmos_slvt.sym} 1560 700 0 0 {name=NS2stp l=20n nfin=3}
C {lab_pin.sym} 1580 670 0 0 {name=l93 lab=m4}
C {lab_pin.sym} 1540 700 0 0 {name=l94 lab=ckd}
C {lab_pin.sym} 1580 730 0 0 {name=l95 lab=a2}
C {lab_pin.sym} 1580 700 0 0 {name=l96 lab=vdd}
T {3 fins slvt: s2 to lq settles in the low half at ss, overdrives the keeper} 1680 690 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 0 840 0 0 {name=NS2sin l=20n nfin=3}
C {lab_pin.sym} 20 810 0 0 {name=l97 lab=s2}
C {lab_pin.sym} -20 840 0 0 {name=l98 lab=m4}
C {lab_pin.sym} 20 870 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 840 0 0 {name=l100 lab=vss}
T {3 fins slvt: s2 to lq settles in the low half at ss} 120 830 0 0 0.2 0.2 {}
C {devices/pmos_slvt.sym} 520 840 0 0 {name=NS2sip l=20n nfin=3}
C {lab_pin.sym} 540 810 0 0 {name=l101 lab=s2}
C {lab_pin.sym} 500 840 0 0 {name=l102 lab=m4}
C {lab_pin.sym} 540 870 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 540 840 0 0 {name=l104 lab=vdd}
T {3 fins slvt: s2 to lq settles in the low half at ss} 640 830 0 0 0.2 0.2 {}
C {devices/nmos_rvt.sym} 1040 840 0 0 {name=NS2skn l=20n nfin=1}
C {lab_pin.sym} 1060 810 0 0 {name=l105 lab=m4}
C {lab_pin.sym} 1020 840 0 0 {name=l106 lab=s2}
C {lab_pin.sym} 1060 870 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1060 840 0 0 {name=l108 lab=vss}
T {1 fin rvt: weak keeper, loses to the pass gate} 1160 830 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 1560 840 0 0 {name=NS2skp l=20n nfin=1}
C {lab_pin.sym} 1580 810 0 0 {name=l109 lab=m4}
C {lab_pin.sym} 1540 840 0 0 {name=l110 lab=s2}
C {lab_pin.sym} 1580 870 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1580 840 0 0 {name=l112 lab=vdd}
T {1 fin rvt: weak keeper, loses to the pass gate} 1680 830 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 0 980 0 0 {name=NLtn l=20n nfin=3}
C {lab_pin.sym} 20 950 0 0 {name=l113 lab=m5}
C {lab_pin.sym} -20 980 0 0 {name=l114 lab=ckb}
C {lab_pin.sym} 20 1010 0 0 {name=l115 lab=s2}
C {lab_pin.sym} 20 980 0 0 {name=l116 lab=vss}
T {3 fins slvt: s2 to lq settles in the low half at ss, overdrives the keeper} 120 970 0 0 0.2 0.2 {}
C {devices/pmos_slvt.sym} 520 980 0 0 {name=NLtp l=20n nfin=3}
C {lab_pin.sym} 540 950 0 0 {name=l117 lab=m5}
C {lab_pin.sym} 500 980 0 0 {name=l118 lab=ckd}
C {lab_pin.sym} 540 1010 0 0 {name=l119 lab=s2}
C {lab_pin.sym} 540 980 0 0 {name=l120 lab=vdd}
T {3 fins slvt: s2 to lq settles in the low half at ss, overdrives the keeper} 640 970 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 1040 980 0 0 {name=NLin l=20n nfin=3}
C {lab_pin.sym} 1060 950 0 0 {name=l121 lab=lq}
C {lab_pin.sym} 1020 980 0 0 {name=l122 lab=m5}
C {lab_pin.sym} 1060 1010 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1060 980 0 0 {name=l124 lab=vss}
T {3 fins slvt: s2 to lq settles in the low half at ss} 1160 970 0 0 0.2 0.2 {}
C {devices/pmos_slvt.sym} 1560 980 0 0 {name=NLip l=20n nfin=3}
C {lab_pin.sym} 1580 950 0 0 {name=l125 lab=lq}
C {lab_pin.sym} 1540 980 0 0 {name=l126 lab=m5}
C {lab_pin.sym} 1580 1010 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1580 980 0 0 {name=l128 lab=vdd}
T {3 fins slvt: s2 to lq settles in the low half at ss} 1680 970 0 0 0.2 0.2 {}
C {devices/nmos_rvt.sym} 0 1120 0 0 {name=NLkn l=20n nfin=1}
C {lab_pin.sym} 20 1090 0 0 {name=l129 lab=m5}
C {lab_pin.sym} -20 1120 0 0 {name=l130 lab=lq}
C {lab_pin.sym} 20 1150 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 1120 0 0 {name=l132 lab=vss}
T {1 fin rvt: weak keeper, loses to the pass gate} 120 1110 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 520 1120 0 0 {name=NLkp l=20n nfin=1}
C {lab_pin.sym} 540 1090 0 0 {name=l133 lab=m5}
C {lab_pin.sym} 500 1120 0 0 {name=l134 lab=lq}
C {lab_pin.sym} 540 1150 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 540 1120 0 0 {name=l136 lab=vdd}
T {1 fin rvt: weak keeper, loses to the pass gate} 640 1110 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1040 1120 0 0 {name=NGp1 l=20n nfin=4}
C {lab_pin.sym} 1060 1090 0 0 {name=l137 lab=nx}
C {lab_pin.sym} 1020 1120 0 0 {name=l138 lab=lq}
C {lab_pin.sym} 1060 1150 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1060 1120 0 0 {name=l140 lab=vdd}
T {4 fins: series pull-up matched to the 2-fin pull-down} 1160 1110 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 1120 0 0 {name=NGp2 l=20n nfin=4}
C {lab_pin.sym} 1580 1090 0 0 {name=l141 lab=gck}
C {lab_pin.sym} 1540 1120 0 0 {name=l142 lab=ckb}
C {lab_pin.sym} 1580 1150 0 0 {name=l143 lab=nx}
C {lab_pin.sym} 1580 1120 0 0 {name=l144 lab=vdd}
T {4 fins: series pull-up matched to the 2-fin pull-down} 1680 1110 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 1260 0 0 {name=NGn1 l=20n nfin=2}
C {lab_pin.sym} 20 1230 0 0 {name=l145 lab=gck}
C {lab_pin.sym} -20 1260 0 0 {name=l146 lab=ckb}
C {lab_pin.sym} 20 1290 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 20 1260 0 0 {name=l148 lab=vss}
T {2 fins: gck falls as fast as it rises into the 3-fin buffer} 120 1250 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 1260 0 0 {name=NGn2 l=20n nfin=2}
C {lab_pin.sym} 540 1230 0 0 {name=l149 lab=gck}
C {lab_pin.sym} 500 1260 0 0 {name=l150 lab=lq}
C {lab_pin.sym} 540 1290 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 540 1260 0 0 {name=l152 lab=vss}
T {2 fins: holds gck low while the gate is off} 640 1250 0 0 0.2 0.2 {}
C {capa.sym} 1040 1260 0 0 {name=Cw1 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 1230 0 0 {name=l153 lab=ck}
C {lab_pin.sym} 1040 1290 0 0 {name=l154 lab=vss}
C {capa.sym} 1560 1260 0 0 {name=Cw2 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 1230 0 0 {name=l155 lab=en_async}
C {lab_pin.sym} 1560 1290 0 0 {name=l156 lab=vss}
C {capa.sym} 0 1400 0 0 {name=Cw3 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l157 lab=gck}
C {lab_pin.sym} 0 1430 0 0 {name=l158 lab=vss}
C {capa.sym} 520 1400 0 0 {name=Cw4 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 1370 0 0 {name=l159 lab=ckb}
C {lab_pin.sym} 520 1430 0 0 {name=l160 lab=vss}
C {capa.sym} 1040 1400 0 0 {name=Cw5 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 1370 0 0 {name=l161 lab=ckd}
C {lab_pin.sym} 1040 1430 0 0 {name=l162 lab=vss}
C {capa.sym} 1560 1400 0 0 {name=Cw6 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 1370 0 0 {name=l163 lab=m1}
C {lab_pin.sym} 1560 1430 0 0 {name=l164 lab=vss}
C {capa.sym} 0 1540 0 0 {name=Cw7 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 1510 0 0 {name=l165 lab=a1}
C {lab_pin.sym} 0 1570 0 0 {name=l166 lab=vss}
C {capa.sym} 520 1540 0 0 {name=Cw8 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 1510 0 0 {name=l167 lab=m2}
C {lab_pin.sym} 520 1570 0 0 {name=l168 lab=vss}
C {capa.sym} 1040 1540 0 0 {name=Cw9 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 1510 0 0 {name=l169 lab=s1}
C {lab_pin.sym} 1040 1570 0 0 {name=l170 lab=vss}
C {capa.sym} 1560 1540 0 0 {name=Cw10 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 1510 0 0 {name=l171 lab=m3}
C {lab_pin.sym} 1560 1570 0 0 {name=l172 lab=vss}
C {capa.sym} 0 1680 0 0 {name=Cw11 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 1650 0 0 {name=l173 lab=a2}
C {lab_pin.sym} 0 1710 0 0 {name=l174 lab=vss}
C {capa.sym} 520 1680 0 0 {name=Cw12 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 1650 0 0 {name=l175 lab=m4}
C {lab_pin.sym} 520 1710 0 0 {name=l176 lab=vss}
C {capa.sym} 1040 1680 0 0 {name=Cw13 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 1650 0 0 {name=l177 lab=s2}
C {lab_pin.sym} 1040 1710 0 0 {name=l178 lab=vss}
C {capa.sym} 1560 1680 0 0 {name=Cw14 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 1650 0 0 {name=l179 lab=m5}
C {lab_pin.sym} 1560 1710 0 0 {name=l180 lab=vss}
C {capa.sym} 0 1820 0 0 {name=Cw15 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 1790 0 0 {name=l181 lab=lq}
C {lab_pin.sym} 0 1850 0 0 {name=l182 lab=vss}
C {capa.sym} 520 1820 0 0 {name=Cw16 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 1790 0 0 {name=l183 lab=nx}
C {lab_pin.sym} 520 1850 0 0 {name=l184 lab=vss}
