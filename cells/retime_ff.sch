v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -220 2 0 {name=p1 lab=d}
C {iopin.sym} -300 250 2 0 {name=p2 lab=ck}
C {iopin.sym} 3600 -30 0 0 {name=p3 lab=fb}
C {iopin.sym} -300 -300 2 0 {name=p4 lab=vdd}
C {iopin.sym} -300 300 2 0 {name=p5 lab=vss}
N -300 -300 20 -300 {lab=vdd}
N 20 -300 100 -300 {lab=vdd}
N 100 -300 1020 -300 {lab=vdd}
N 1020 -300 1100 -300 {lab=vdd}
N 1100 -300 2020 -300 {lab=vdd}
N 2020 -300 2100 -300 {lab=vdd}
N 2100 -300 3020 -300 {lab=vdd}
N 3020 -300 3100 -300 {lab=vdd}
N -300 300 20 300 {lab=vss}
N 20 300 100 300 {lab=vss}
N 100 300 480 300 {lab=vss}
N 480 300 880 300 {lab=vss}
N 880 300 1020 300 {lab=vss}
N 1020 300 1100 300 {lab=vss}
N 1100 300 1480 300 {lab=vss}
N 1480 300 1880 300 {lab=vss}
N 1880 300 2020 300 {lab=vss}
N 2020 300 2100 300 {lab=vss}
N 2100 300 2480 300 {lab=vss}
N 2480 300 2880 300 {lab=vss}
N 2880 300 3020 300 {lab=vss}
N 3020 300 3100 300 {lab=vss}
N 3100 300 3500 300 {lab=vss}

T {clock} -280 210 0 0 0.2 0.2 {}
N -300 250 -60 250 {lab=ck}
N -60 250 920 250 {lab=ck}
N 920 250 1940 250 {lab=ck}
N -60 250 -60 -120 {lab=ck}
N -60 -120 -20 -120 {lab=ck}

T {first stage: clocked inverter of d} -100 -400 0 0 0.3 0.3 {}
N -300 -220 -100 -220 {lab=d}
N -100 -220 -20 -220 {lab=d}
N -100 -220 -100 60 {lab=d}
N -100 60 -20 60 {lab=d}
C {devices/pmos_lvt.sym} 0 -220 2 1 {name=N1 l=20n nfin=1}
T {1 fin: true single-phase flop,
minimum load on the level shift} 130 -250 0 0 0.2 0.2 {}
N 20 -250 20 -300 {lab=vdd}
N 20 -220 100 -220 {lab=vdd}
N 100 -220 100 -300 {lab=vdd}
N 20 -190 20 -170 {lab=a}
N 20 -170 20 -150 {lab=a}
C {lab_wire.sym} 20 -170 0 0 {name=l4 lab=a}
C {devices/pmos_lvt.sym} 0 -120 2 1 {name=N2 l=20n nfin=1}
T {as N1} 130 -130 0 0 0.2 0.2 {}
N 20 -120 100 -120 {lab=vdd}
N 100 -120 100 -220 {lab=vdd}
N 20 -90 20 -30 {lab=x}
N 20 -30 20 30 {lab=x}
C {lab_wire.sym} 20 -30 0 0 {name=l1 lab=x}
C {devices/nmos_lvt.sym} 0 60 0 0 {name=N3 l=20n nfin=1}
T {as N1} 130 50 0 0 0.2 0.2 {}
N 20 90 20 300 {lab=vss}
N 20 60 100 60 {lab=vss}
N 100 60 100 300 {lab=vss}
N 20 -170 480 -170 {lab=a}
C {capa.sym} 480 -140 0 0 {name=C1 value=\{0.15f*cap_scale*wire_scale\} m=1}
N 480 -110 480 300 {lab=vss}
N 20 -30 880 -30 {lab=x}
N 880 -30 960 -30 {lab=x}
C {capa.sym} 880 40 0 1 {name=C2 value=\{0.15f*cap_scale*wire_scale\} m=1}
N 880 -30 880 10 {lab=x}
N 880 70 880 300 {lab=vss}

T {second stage: precharged while ck is low} 900 -400 0 0 0.3 0.3 {}
N 960 -30 960 60 {lab=x}
N 960 60 980 60 {lab=x}
N 920 250 920 180 {lab=ck}
N 920 180 980 180 {lab=ck}
N 920 180 920 -220 {lab=ck}
N 920 -220 980 -220 {lab=ck}
C {devices/pmos_lvt.sym} 1000 -220 2 1 {name=N4 l=20n nfin=1}
T {1 fin: precharges only two gates} 1130 -250 0 0 0.2 0.2 {}
N 1020 -250 1020 -300 {lab=vdd}
N 1020 -220 1100 -220 {lab=vdd}
N 1100 -220 1100 -300 {lab=vdd}
N 1020 -190 1020 -30 {lab=y}
N 1020 -30 1020 30 {lab=y}
C {lab_wire.sym} 1020 -30 0 0 {name=l2 lab=y}
C {devices/nmos_lvt.sym} 1000 60 0 0 {name=N5 l=20n nfin=2}
T {2 fins: two in series, evaluate
as fast as the precharge} 1130 50 0 0 0.2 0.2 {}
N 1020 60 1100 60 {lab=vss}
N 1100 60 1100 180 {lab=vss}
N 1020 90 1020 120 {lab=b}
N 1020 120 1020 150 {lab=b}
C {lab_wire.sym} 1020 120 0 0 {name=l5 lab=b}
C {devices/nmos_lvt.sym} 1000 180 0 0 {name=N6 l=20n nfin=2}
T {as N5} 1130 170 0 0 0.2 0.2 {}
N 1020 210 1020 300 {lab=vss}
N 1020 180 1100 180 {lab=vss}
N 1100 180 1100 300 {lab=vss}
N 1020 120 1480 120 {lab=b}
C {capa.sym} 1480 150 0 0 {name=C4 value=\{0.15f*cap_scale*wire_scale\} m=1}
N 1480 180 1480 300 {lab=vss}
N 1020 -30 1880 -30 {lab=y}
N 1880 -30 1960 -30 {lab=y}
C {capa.sym} 1880 40 0 1 {name=C3 value=\{0.15f*cap_scale*wire_scale\} m=1}
N 1880 -30 1880 10 {lab=y}
N 1880 70 1880 300 {lab=vss}

T {third stage: evaluates while ck is high} 1900 -400 0 0 0.3 0.3 {}
N 1960 -30 1960 -220 {lab=y}
N 1960 -220 1980 -220 {lab=y}
N 1960 -30 1960 180 {lab=y}
N 1960 180 1980 180 {lab=y}
N 1940 250 1940 60 {lab=ck}
N 1940 60 1980 60 {lab=ck}
C {devices/pmos_lvt.sym} 2000 -220 2 1 {name=N7 l=20n nfin=2}
T {2 fins: drives the 10 gate fins
of N10 and N11} 2130 -250 0 0 0.2 0.2 {}
N 2020 -250 2020 -300 {lab=vdd}
N 2020 -220 2100 -220 {lab=vdd}
N 2100 -220 2100 -300 {lab=vdd}
N 2020 -190 2020 -30 {lab=fbn}
N 2020 -30 2020 30 {lab=fbn}
C {lab_wire.sym} 2020 -30 0 0 {name=l3 lab=fbn}
C {devices/nmos_lvt.sym} 2000 60 0 0 {name=N8 l=20n nfin=2}
T {as N7} 2130 50 0 0 0.2 0.2 {}
N 2020 60 2100 60 {lab=vss}
N 2100 60 2100 180 {lab=vss}
N 2020 90 2020 120 {lab=c}
N 2020 120 2020 150 {lab=c}
C {lab_wire.sym} 2020 120 0 0 {name=l6 lab=c}
C {devices/nmos_lvt.sym} 2000 180 0 0 {name=N9 l=20n nfin=2}
T {as N7} 2130 170 0 0 0.2 0.2 {}
N 2020 210 2020 300 {lab=vss}
N 2020 180 2100 180 {lab=vss}
N 2100 180 2100 300 {lab=vss}
N 2020 120 2480 120 {lab=c}
C {capa.sym} 2480 150 0 0 {name=C6 value=\{0.15f*cap_scale*wire_scale\} m=1}
N 2480 180 2480 300 {lab=vss}
N 2020 -30 2880 -30 {lab=fbn}
N 2880 -30 2960 -30 {lab=fbn}
C {capa.sym} 2880 40 0 1 {name=C5 value=\{0.15f*cap_scale*wire_scale\} m=1}
N 2880 -30 2880 10 {lab=fbn}
N 2880 70 2880 300 {lab=vss}

T {output inverter} 2900 -400 0 0 0.3 0.3 {}
N 2960 -30 2960 -220 {lab=fbn}
N 2960 -220 2980 -220 {lab=fbn}
N 2960 -30 2960 180 {lab=fbn}
N 2960 180 2980 180 {lab=fbn}
C {devices/pmos_lvt.sym} 3000 -220 2 1 {name=N11 l=20n nfin=6}
T {6 fins: as N10, pmos a third
weaker a fin} 3130 -250 0 0 0.2 0.2 {}
N 3020 -250 3020 -300 {lab=vdd}
N 3020 -220 3100 -220 {lab=vdd}
N 3100 -220 3100 -300 {lab=vdd}
N 3020 -190 3020 -30 {lab=fb}
N 3020 -30 3020 150 {lab=fb}
C {devices/nmos_lvt.sym} 3000 180 0 0 {name=N10 l=20n nfin=4}
T {4 fins: the PFD's fb input and its
phase-check tap need an edge as fast as
the reference's and the full rail} 3130 170 0 0 0.2 0.2 {}
N 3020 210 3020 300 {lab=vss}
N 3020 180 3100 180 {lab=vss}
N 3100 180 3100 300 {lab=vss}
N 3020 -30 3500 -30 {lab=fb}
N 3500 -30 3600 -30 {lab=fb}
C {capa.sym} 3500 40 0 0 {name=C7 value=\{0.15f*cap_scale*wire_scale\} m=1}
N 3500 -30 3500 10 {lab=fb}
N 3500 70 3500 300 {lab=vss}
