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
T {4 fins near 3 uA per fin: moderate inversion sets the PTAT slope} 120 -10 0 0 0.2 0.2 {}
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
C {devices/pmos_lvt.sym} 0 140 0 0 {name=N5 l=40n nfin=8}
C {lab_pin.sym} 20 110 0 0 {name=l17 lab=iref}
C {lab_pin.sym} -20 140 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 140 0 0 {name=l20 lab=vdd}
T {equal to N3: sources the 12.5 uA unit into the pump diode} 120 130 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 520 140 0 0 {name=N6 l=400n nfin=1}
C {lab_pin.sym} 540 110 0 0 {name=l21 lab=xs}
C {lab_pin.sym} 500 140 0 0 {name=l22 lab=ng}
C {lab_pin.sym} 540 170 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 540 140 0 0 {name=l24 lab=vdd}
T {weak long pull-up of the start-up sense node} 640 130 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 140 0 0 {name=N7 l=20n nfin=8}
C {lab_pin.sym} 1060 110 0 0 {name=l25 lab=xs}
C {lab_pin.sym} 1020 140 0 0 {name=l26 lab=ng}
C {lab_pin.sym} 1060 170 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1060 140 0 0 {name=l28 lab=vss}
T {strong pull-down clears the sense node once ng is up} 1160 130 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 140 0 0 {name=N8 l=20n nfin=2}
C {lab_pin.sym} 1580 110 0 0 {name=l29 lab=pg}
C {lab_pin.sym} 1540 140 0 0 {name=l30 lab=xs}
C {lab_pin.sym} 1580 170 0 0 {name=l31 lab=sx}
C {lab_pin.sym} 1580 140 0 0 {name=l32 lab=vss}
T {start-up kick pulls the mirror gate down while ng is low} 1680 130 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 280 0 0 {name=N9 l=20n nfin=2}
C {lab_pin.sym} 20 250 0 0 {name=l33 lab=sx}
C {lab_pin.sym} -20 280 0 0 {name=l34 lab=en}
C {lab_pin.sym} 20 310 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l36 lab=vss}
T {keeps the kick off while the bias is disabled} 120 270 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 520 280 0 0 {name=N10 l=20n nfin=2}
C {lab_pin.sym} 540 250 0 0 {name=l37 lab=pg}
C {lab_pin.sym} 500 280 0 0 {name=l38 lab=en}
C {lab_pin.sym} 540 310 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 540 280 0 0 {name=l40 lab=vdd}
T {disable pull-up of the mirror gate} 640 270 0 0 0.2 0.2 {}
C {res.sym} 1040 280 0 0 {name=Rb value=\{7.45k*res_scale\} m=1}
C {lab_pin.sym} 1040 250 0 0 {name=l41 lab=ns}
C {lab_pin.sym} 1040 310 0 0 {name=l42 lab=vss}
T {sets 12.5 uA at tt, scales with R1 so Icp R1 holds over the R spread} 1160 270 0 0 0.2 0.2 {}
C {res.sym} 1560 280 0 0 {name=Ra value=\{30k*res_scale\} m=1}
C {lab_pin.sym} 1560 250 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1560 310 0 0 {name=l44 lab=vpark_hi}
T {ladder 3:4:4:3 of vdd gives 0.15, 0.35 and 0.55 V at 0.7 V} 1680 270 0 0 0.2 0.2 {}
C {res.sym} 0 420 0 0 {name=Rm1 value=\{40k*res_scale\} m=1}
C {lab_pin.sym} 0 390 0 0 {name=l45 lab=vpark_hi}
C {lab_pin.sym} 0 450 0 0 {name=l46 lab=vpark_mid}
C {res.sym} 520 420 0 0 {name=Rm2 value=\{40k*res_scale\} m=1}
C {lab_pin.sym} 520 390 0 0 {name=l47 lab=vpark_mid}
C {lab_pin.sym} 520 450 0 0 {name=l48 lab=vpark_lo}
C {res.sym} 1040 420 0 0 {name=Rl value=\{30k*res_scale\} m=1}
C {lab_pin.sym} 1040 390 0 0 {name=l49 lab=vpark_lo}
C {lab_pin.sym} 1040 450 0 0 {name=l50 lab=vss}
C {res.sym} 1560 420 0 0 {name=Rv value=\{1k*res_scale\} m=1}
C {lab_pin.sym} 1560 390 0 0 {name=l51 lab=ng}
C {lab_pin.sym} 1560 450 0 0 {name=l52 lab=vbn_cml}
T {spare NMOS bias, isolated from the loop node} 1680 410 0 0 0.2 0.2 {}
C {capa.sym} 0 560 0 0 {name=C1 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 530 0 0 {name=l53 lab=en}
C {lab_pin.sym} 0 590 0 0 {name=l54 lab=vss}
C {capa.sym} 520 560 0 0 {name=C2 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 530 0 0 {name=l55 lab=iref}
C {lab_pin.sym} 520 590 0 0 {name=l56 lab=vss}
C {capa.sym} 1040 560 0 0 {name=C3 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 530 0 0 {name=l57 lab=vpark_lo}
C {lab_pin.sym} 1040 590 0 0 {name=l58 lab=vss}
C {capa.sym} 1560 560 0 0 {name=C4 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 530 0 0 {name=l59 lab=vpark_mid}
C {lab_pin.sym} 1560 590 0 0 {name=l60 lab=vss}
C {capa.sym} 0 700 0 0 {name=C5 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 670 0 0 {name=l61 lab=vpark_hi}
C {lab_pin.sym} 0 730 0 0 {name=l62 lab=vss}
C {capa.sym} 520 700 0 0 {name=C6 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 670 0 0 {name=l63 lab=vbn_cml}
C {lab_pin.sym} 520 730 0 0 {name=l64 lab=vss}
C {capa.sym} 1040 700 0 0 {name=C7 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 670 0 0 {name=l65 lab=ng}
C {lab_pin.sym} 1040 730 0 0 {name=l66 lab=vss}
C {capa.sym} 1560 700 0 0 {name=C9 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 670 0 0 {name=l67 lab=ns}
C {lab_pin.sym} 1560 730 0 0 {name=l68 lab=vss}
C {capa.sym} 0 840 0 0 {name=C10 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 810 0 0 {name=l69 lab=pg}
C {lab_pin.sym} 0 870 0 0 {name=l70 lab=vss}
C {capa.sym} 520 840 0 0 {name=C11 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 810 0 0 {name=l71 lab=xs}
C {lab_pin.sym} 520 870 0 0 {name=l72 lab=vss}
C {capa.sym} 1040 840 0 0 {name=C12 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 810 0 0 {name=l73 lab=sx}
C {lab_pin.sym} 1040 870 0 0 {name=l74 lab=vss}
