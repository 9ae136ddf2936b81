v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 1 {name=p1 lab=a}
C {iopin.sym} -300 -30 0 1 {name=p2 lab=ab}
C {iopin.sym} 1200 -100 0 0 {name=p3 lab=y}
C {iopin.sym} -300 80 0 1 {name=p4 lab=vbn_cml}
C {iopin.sym} -300 -200 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 110 0 1 {name=p6 lab=vss}
N -300 -200 20 -200 {lab=vdd}
N 20 -200 480 -200 {lab=vdd}
N 480 -200 820 -200 {lab=vdd}
N -300 110 40 110 {lab=vss}
N 40 110 200 110 {lab=vss}
N 200 110 240 110 {lab=vss}
N 240 110 320 110 {lab=vss}
N 320 110 500 110 {lab=vss}
N 500 110 560 110 {lab=vss}
N 560 110 820 110 {lab=vss}
N 820 110 1120 110 {lab=vss}
C {devices/pmos_lvt.sym} 40 -170 2 0 {name=N3 l=20n nfin=2}
T {mirror load, so that x swings near both rails} 100 -150 0 0 0.2 0.2 {}
N 20 -170 20 -200 {lab=vdd}
C {devices/pmos_lvt.sym} 460 -170 2 1 {name=N4 l=20n nfin=2}
T {as N3} 560 -190 0 0 0.2 0.2 {}
N 480 -170 480 -200 {lab=vdd}
N 20 -140 20 -120 {lab=m}
N 20 -120 20 -80 {lab=m}
N 20 -80 20 -60 {lab=m}
N 20 -120 80 -120 {lab=m}
N 80 -120 80 -170 {lab=m}
N 60 -170 80 -170 {lab=m}
N 80 -170 440 -170 {lab=m}
N 20 -80 240 -80 {lab=m}
C {lab_wire.sym} 160 -80 0 0 {name=l1 lab=m}
C {capa.sym} 240 -50 0 0 {name=C3 value=\{0.15f*cap_scale*wire_scale\} m=1}
N 240 -20 240 110 {lab=vss}
C {devices/nmos_lvt.sym} 0 -30 0 0 {name=N1 l=20n nfin=2}
T {2 fins: converter pair, fully steered
by the CML swing at every corner} -260 -10 0 0 0.2 0.2 {}
N 20 -30 40 -30 {lab=vss}
N 40 -30 40 110 {lab=vss}
N -300 -30 -20 -30 {lab=ab}
C {devices/nmos_lvt.sym} 460 -30 0 0 {name=N2 l=20n nfin=2}
T {as N1} 510 0 0 0 0.2 0.2 {}
N 480 -30 500 -30 {lab=vss}
N 500 -30 500 110 {lab=vss}
N -300 -100 420 -100 {lab=a}
N 420 -100 420 -30 {lab=a}
N 420 -30 440 -30 {lab=a}
N 480 -140 480 -120 {lab=x}
N 480 -120 480 -60 {lab=x}
N 480 -120 560 -120 {lab=x}
N 560 -120 780 -120 {lab=x}
N 560 -120 560 50 {lab=x}
C {lab_wire.sym} 680 -120 0 0 {name=l2 lab=x}
C {capa.sym} 560 80 0 0 {name=C2 value=\{0.15f*cap_scale*wire_scale\} m=1}
N 20 0 20 20 {lab=t}
N 20 20 200 20 {lab=t}
N 200 20 200 50 {lab=t}
N 200 20 320 20 {lab=t}
N 320 20 320 50 {lab=t}
N 320 20 480 20 {lab=t}
N 480 20 480 0 {lab=t}
C {lab_wire.sym} 120 20 0 0 {name=l3 lab=t}
C {capa.sym} 320 80 0 0 {name=C4 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/nmos_lvt.sym} 180 80 0 0 {name=N5 l=40n nfin=8}
T {tail: 8 fins at 40 nm, twice the diode in cell 1,
enough for 4.5 GHz at ss} 60 130 0 0 0.2 0.2 {}
N 200 80 200 110 {lab=vss}
N -300 80 160 80 {lab=vbn_cml}
C {devices/pmos_lvt.sym} 800 -170 2 1 {name=N7 l=20n nfin=3}
T {as N6} 900 -180 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 800 80 0 0 {name=N6 l=20n nfin=2}
T {output inverter, squares x} 900 70 0 0 0.2 0.2 {}
N 820 -170 820 -200 {lab=vdd}
N 820 80 820 110 {lab=vss}
N 780 -170 780 -120 {lab=x}
N 780 -120 780 80 {lab=x}
N 820 -140 820 -100 {lab=y}
N 820 -100 820 50 {lab=y}
N 820 -100 1120 -100 {lab=y}
N 1120 -100 1200 -100 {lab=y}
N 1120 -100 1120 50 {lab=y}
C {capa.sym} 1120 80 0 0 {name=C1 value=\{0.15f*cap_scale*wire_scale\} m=1}
