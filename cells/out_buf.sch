v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=gck}
C {iopin.sym} -400 40 0 0 {name=p2 lab=clk_out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {devices/nmos_lvt.sym} 0 0 0 0 {name=NB1n l=20n nfin=3}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=b1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gck}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {3 fins: light load on the gate's NOR output} 120 -10 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 520 0 0 0 {name=NB1p l=20n nfin=3}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=b1}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=gck}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vdd}
T {3 fins: light load on the gate's NOR output} 640 -10 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 0 0 0 {name=NB2n l=20n nfin=8}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=b2}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=b1}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {8 fins: taper of about 3} 1160 -10 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 0 0 0 {name=NB2p l=20n nfin=9}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 lab=b2}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=b1}
C {lab_pin.sym} 1580 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vdd}
T {9 fins: one more than the nmos, trims the duty with NB4p} 1680 -10 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 140 0 0 {name=NB3n l=20n nfin=24}
C {lab_pin.sym} 20 110 0 0 {name=l17 lab=b3}
C {lab_pin.sym} -20 140 0 0 {name=l18 lab=b2}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 140 0 0 {name=l20 lab=vss}
T {24 fins: taper of about 3} 120 130 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 520 140 0 0 {name=NB3p l=20n nfin=24}
C {lab_pin.sym} 540 110 0 0 {name=l21 lab=b3}
C {lab_pin.sym} 500 140 0 0 {name=l22 lab=b2}
C {lab_pin.sym} 540 170 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 540 140 0 0 {name=l24 lab=vdd}
T {24 fins: taper of about 3} 640 130 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1040 140 0 0 {name=NB4n l=20n nfin=72}
C {lab_pin.sym} 1060 110 0 0 {name=l25 lab=clk_out}
C {lab_pin.sym} 1020 140 0 0 {name=l26 lab=b3}
C {lab_pin.sym} 1060 170 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1060 140 0 0 {name=l28 lab=vss}
T {72 fins: 120 fF reaches 94% of the rail in a half period at ss} 1160 130 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 140 0 0 {name=NB4p l=20n nfin=76}
C {lab_pin.sym} 1580 110 0 0 {name=l29 lab=clk_out}
C {lab_pin.sym} 1540 140 0 0 {name=l30 lab=b3}
C {lab_pin.sym} 1580 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1580 140 0 0 {name=l32 lab=vdd}
T {76 fins: a little wider for the weaker pmos, duty within 48 to 51% at every corner} 1680 130 0 0 0.2 0.2 {}
C {capa.sym} 0 280 0 0 {name=Cw1 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 250 0 0 {name=l33 lab=gck}
C {lab_pin.sym} 0 310 0 0 {name=l34 lab=vss}
C {capa.sym} 520 280 0 0 {name=Cw2 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 520 250 0 0 {name=l35 lab=b1}
C {lab_pin.sym} 520 310 0 0 {name=l36 lab=vss}
C {capa.sym} 1040 280 0 0 {name=Cw3 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1040 250 0 0 {name=l37 lab=b2}
C {lab_pin.sym} 1040 310 0 0 {name=l38 lab=vss}
C {capa.sym} 1560 280 0 0 {name=Cw4 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 1560 250 0 0 {name=l39 lab=b3}
C {lab_pin.sym} 1560 310 0 0 {name=l40 lab=vss}
C {capa.sym} 0 420 0 0 {name=Cw5 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_pin.sym} 0 390 0 0 {name=l41 lab=clk_out}
C {lab_pin.sym} 0 450 0 0 {name=l42 lab=vss}
