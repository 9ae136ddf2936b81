v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=in}
C {iopin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vctrl}
C {iopin.sym} -400 120 0 0 {name=p4 lab=b0}
C {iopin.sym} -400 160 0 0 {name=p5 lab=b1}
C {iopin.sym} -400 200 0 0 {name=p6 lab=b2}
C {iopin.sym} -400 240 0 0 {name=p7 lab=b3}
C {iopin.sym} -400 280 0 0 {name=p8 lab=b4}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {devices/pmos_lvt.sym} 0 0 0 0 {name=Nup l=50n nfin=16}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {16 fins at 50 nm: balanced with the pull-down, long enough for flicker noise, short enough that band 0 reaches 7.9 GHz at vpark_hi at ss} 120 -10 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 0 0 0 {name=Ndn l=50n nfin=16}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=out}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
T {16 fins at 50 nm: full-swing inverter, not starved, wide enough that the wire loads stay a small part of each node} 640 -10 0 0 0.2 0.2 {}
C {capa.sym} 1040 0 0 0 {name=Cc value=\{30f*cap_scale\} m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 1040 30 0 0 {name=l10 lab=g}
T {30 fF, well above the varactor's own capacitance, so g follows most of the output swing} 1160 -10 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 1560 0 0 0 {name=Nvar l=100n nfin=48}
C {lab_pin.sym} 1580 -30 0 0 {name=l11 lab=vctrl}
C {lab_pin.sym} 1540 0 0 0 {name=l12 lab=g}
C {lab_pin.sym} 1580 30 0 0 {name=l13 lab=vctrl}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=vss}
T {slvt 100 nm x 48 fins, gate on g: 17% tuning over the locking window in band 0 at ss} 1680 -10 0 0 0.2 0.2 {}
C {res.sym} 0 140 0 0 {name=Rvu value=\{20k*res_scale\} m=1}
C {lab_pin.sym} 0 110 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 0 170 0 0 {name=l16 lab=g}
T {with Rvd holds g at 0.69 vdd, which centres the varactor's steepest tuning in the locking window} 120 130 0 0 0.2 0.2 {}
C {res.sym} 520 140 0 0 {name=Rvd value=\{44k*res_scale\} m=1}
C {lab_pin.sym} 520 110 0 0 {name=l17 lab=g}
C {lab_pin.sym} 520 170 0 0 {name=l18 lab=vss}
T {with Rvu, 14 k into about 40 fF at g: a corner near 300 MHz, far above the loop bandwidth} 640 130 0 0 0.2 0.2 {}
C {capa.sym} 1040 140 0 0 {name=Cb0 value=\{1.26f*cap_scale\} m=1}
C {lab_pin.sym} 1040 110 0 0 {name=l19 lab=out}
C {lab_pin.sym} 1040 170 0 0 {name=l20 lab=s0}
T {1.26 fF: unit bit, more than half of bit 1 because the switch-node wire cap sits in series when off} 1160 130 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 140 0 0 {name=Ns0 l=20n nfin=2}
C {lab_pin.sym} 1580 110 0 0 {name=l21 lab=s0}
C {lab_pin.sym} 1540 140 0 0 {name=l22 lab=b0}
C {lab_pin.sym} 1580 170 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1580 140 0 0 {name=l24 lab=vss}
T {2 fins: on-resistance times cap well under 10 ps} 1680 130 0 0 0.2 0.2 {}
C {capa.sym} 0 280 0 0 {name=Cb1 value=\{2.38f*cap_scale\} m=1}
C {lab_pin.sym} 0 250 0 0 {name=l25 lab=out}
C {lab_pin.sym} 0 310 0 0 {name=l26 lab=s1}
T {2.38 fF: weight 2 after the series wire cap} 120 270 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 280 0 0 {name=Ns1 l=20n nfin=4}
C {lab_pin.sym} 540 250 0 0 {name=l27 lab=s1}
C {lab_pin.sym} 500 280 0 0 {name=l28 lab=b1}
C {lab_pin.sym} 540 310 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 540 280 0 0 {name=l30 lab=vss}
T {4 fins: scaled with its bit} 640 270 0 0 0.2 0.2 {}
C {capa.sym} 1040 280 0 0 {name=Cb2 value=\{4.57f*cap_scale\} m=1}
C {lab_pin.sym} 1040 250 0 0 {name=l31 lab=out}
C {lab_pin.sym} 1040 310 0 0 {name=l32 lab=s2}
T {4.57 fF: weight 4 after the series wire cap} 1160 270 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 280 0 0 {name=Ns2 l=20n nfin=8}
C {lab_pin.sym} 1580 250 0 0 {name=l33 lab=s2}
C {lab_pin.sym} 1540 280 0 0 {name=l34 lab=b2}
C {lab_pin.sym} 1580 310 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1580 280 0 0 {name=l36 lab=vss}
T {8 fins: scaled with its bit} 1680 270 0 0 0.2 0.2 {}
C {capa.sym} 0 420 0 0 {name=Cb3 value=\{8.98f*cap_scale\} m=1}
C {lab_pin.sym} 0 390 0 0 {name=l37 lab=out}
C {lab_pin.sym} 0 450 0 0 {name=l38 lab=s3}
T {8.98 fF: weight 8 after the series wire cap} 120 410 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 520 420 0 0 {name=Ns3 l=20n nfin=16}
C {lab_pin.sym} 540 390 0 0 {name=l39 lab=s3}
C {lab_pin.sym} 500 420 0 0 {name=l40 lab=b3}
C {lab_pin.sym} 540 450 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 540 420 0 0 {name=l42 lab=vss}
T {16 fins: scaled with its bit} 640 410 0 0 0.2 0.2 {}
C {capa.sym} 1040 420 0 0 {name=Cb4 value=\{17.76f*cap_scale\} m=1}
C {lab_pin.sym} 1040 390 0 0 {name=l43 lab=out}
C {lab_pin.sym} 1040 450 0 0 {name=l44 lab=s4}
T {17.76 fF: weight 16, sets band 31 at ff under 4.96 GHz at vpark_lo} 1160 410 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 420 0 0 {name=Ns4 l=20n nfin=32}
C {lab_pin.sym} 1580 390 0 0 {name=l45 lab=s4}
C {lab_pin.sym} 1540 420 0 0 {name=l46 lab=b4}
C {lab_pin.sym} 1580 450 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1580 420 0 0 {name=l48 lab=vss}
T {32 fins: scaled with its bit} 1680 410 0 0 0.2 0.2 {}
C {capa.sym} 0 560 0 0 {name=Cw0 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 530 0 0 {name=l49 lab=s0}
C {lab_pin.sym} 0 590 0 0 {name=l50 lab=vss}
T {local wire} 120 550 0 0 0.2 0.2 {}
C {capa.sym} 520 560 0 0 {name=Cw1 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 530 0 0 {name=l51 lab=s1}
C {lab_pin.sym} 520 590 0 0 {name=l52 lab=vss}
T {local wire} 640 550 0 0 0.2 0.2 {}
C {capa.sym} 1040 560 0 0 {name=Cw2 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 530 0 0 {name=l53 lab=s2}
C {lab_pin.sym} 1040 590 0 0 {name=l54 lab=vss}
T {local wire} 1160 550 0 0 0.2 0.2 {}
C {capa.sym} 1560 560 0 0 {name=Cw3 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 530 0 0 {name=l55 lab=s3}
C {lab_pin.sym} 1560 590 0 0 {name=l56 lab=vss}
T {local wire} 1680 550 0 0 0.2 0.2 {}
C {capa.sym} 0 700 0 0 {name=Cw4 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 670 0 0 {name=l57 lab=s4}
C {lab_pin.sym} 0 730 0 0 {name=l58 lab=vss}
T {local wire} 120 690 0 0 0.2 0.2 {}
C {capa.sym} 520 700 0 0 {name=Cw5 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 670 0 0 {name=l59 lab=g}
C {lab_pin.sym} 520 730 0 0 {name=l60 lab=vss}
T {local wire} 640 690 0 0 0.2 0.2 {}
