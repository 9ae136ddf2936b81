v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 2 0 {name=p1 lab=a}
C {iopin.sym} 320 0 0 0 {name=p2 lab=y}
C {iopin.sym} -200 -200 2 0 {name=p3 lab=vdd}
C {iopin.sym} -200 200 2 0 {name=p4 lab=vss}
N -200 -200 20 -200 {lab=vdd}
N 20 -200 60 -200 {lab=vdd}
N -200 200 20 200 {lab=vss}
N 20 200 60 200 {lab=vss}
N 60 200 220 200 {lab=vss}
C {devices/pmos_lvt.sym} 0 -80 2 1 {name=N2 l=20n nfin=1}
N 20 -110 20 -200 {lab=vdd}
N 20 -80 60 -80 {lab=vdd}
N 60 -80 60 -200 {lab=vdd}
T {as N1} 90 -130 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 80 0 0 {name=N1 l=20n nfin=1}
N 20 110 20 200 {lab=vss}
N 20 80 60 80 {lab=vss}
N 60 80 60 200 {lab=vss}
T {drives one 2-fin CML input} 90 110 0 0 0.2 0.2 {}
N -200 0 -80 0 {lab=a}
N -80 0 -80 -80 {lab=a}
N -80 -80 -20 -80 {lab=a}
N -80 0 -80 80 {lab=a}
N -80 80 -20 80 {lab=a}
N 20 -50 20 0 {lab=y}
N 20 0 20 50 {lab=y}
N 20 0 220 0 {lab=y}
N 220 0 320 0 {lab=y}
C {capa.sym} 220 60 0 0 {name=C1 value=\{0.15f*cap_scale*wire_scale\} m=1}
N 220 0 220 30 {lab=y}
N 220 90 220 200 {lab=vss}
