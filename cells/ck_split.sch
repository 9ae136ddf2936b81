v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 1 {name=p1 lab=ck}
C {iopin.sym} 960 -180 0 0 {name=p2 lab=ckp}
C {iopin.sym} 960 240 0 0 {name=p3 lab=ckn}
C {iopin.sym} -200 -300 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 300 0 1 {name=p5 lab=vss}
N -200 -300 20 -300 {lab=vdd}
N 20 -300 600 -300 {lab=vdd}
N 600 -300 1080 -300 {lab=vdd}
N 1080 -300 1080 60 {lab=vdd}
N 20 60 560 60 {lab=vdd}
N 560 60 740 60 {lab=vdd}
N 740 60 1080 60 {lab=vdd}
N 20 -60 320 -60 {lab=vss}
N 320 -60 600 -60 {lab=vss}
N 600 -60 900 -60 {lab=vss}
N 900 -60 1120 -60 {lab=vss}
N 1120 -60 1120 300 {lab=vss}
N -200 300 20 300 {lab=vss}
N 20 300 320 300 {lab=vss}
N 320 300 420 300 {lab=vss}
N 420 300 600 300 {lab=vss}
N 600 300 900 300 {lab=vss}
N 900 300 1120 300 {lab=vss}
N -200 0 -100 0 {lab=ck}
N -100 0 -100 -180 {lab=ck}
N -100 -180 -20 -180 {lab=ck}
N -100 0 -100 180 {lab=ck}
N -100 180 -20 180 {lab=ck}
C {devices/pmos_lvt.sym} 0 -270 2 1 {name=N2 l=20n nfin=3}
T {as N1} 100 -280 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 -90 0 0 {name=N1 l=20n nfin=2}
T {2 fins: first stage of ckp,
drives only N3 and N4} 100 -110 0 0 0.2 0.2 {}
N 20 -270 20 -300 {lab=vdd}
N 20 -90 20 -60 {lab=vss}
N -20 -270 -20 -180 {lab=ck}
N -20 -180 -20 -90 {lab=ck}
N 20 -240 20 -180 {lab=x}
N 20 -180 20 -120 {lab=x}
N 20 -180 320 -180 {lab=x}
N 320 -180 560 -180 {lab=x}
N 320 -180 320 -120 {lab=x}
C {lab_wire.sym} 260 -180 0 0 {name=l1 lab=x}
C {capa.sym} 320 -90 0 0 {name=C3 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/pmos_lvt.sym} 580 -270 2 1 {name=N4 l=20n nfin=6}
T {as N3} 680 -280 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 580 -90 0 0 {name=N3 l=20n nfin=4}
T {4 fins: four 4-fin footers,
two 6-fin pmos gates and 1 fF} 680 -110 0 0 0.2 0.2 {}
N 600 -270 600 -300 {lab=vdd}
N 600 -90 600 -60 {lab=vss}
N 560 -270 560 -180 {lab=x}
N 560 -180 560 -90 {lab=x}
N 600 -240 600 -180 {lab=ckp}
N 600 -180 600 -120 {lab=ckp}
N 600 -180 900 -180 {lab=ckp}
N 900 -180 960 -180 {lab=ckp}
N 900 -180 900 -120 {lab=ckp}
C {capa.sym} 900 -90 0 0 {name=C1 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/pmos_lvt.sym} 0 90 2 1 {name=N6 l=20n nfin=6}
T {as N4} 100 80 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 270 0 0 {name=N5 l=20n nfin=4}
T {4 fins: four footers, the retimer
clock and 1 fF through the pass gate} 100 250 0 0 0.2 0.2 {}
N 20 90 20 60 {lab=vdd}
N 20 270 20 300 {lab=vss}
N -20 90 -20 180 {lab=ck}
N -20 180 -20 270 {lab=ck}
N 20 120 20 180 {lab=y}
N 20 180 20 240 {lab=y}
N 20 180 320 180 {lab=y}
N 320 180 320 240 {lab=y}
N 320 180 320 120 {lab=y}
N 320 120 480 120 {lab=y}
N 480 120 480 150 {lab=y}
N 480 120 680 120 {lab=y}
N 680 120 680 150 {lab=y}
C {lab_wire.sym} 260 180 0 0 {name=l2 lab=y}
C {capa.sym} 320 270 0 0 {name=C4 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/pmos_lvt.sym} 460 180 0 0 {name=N8 l=20n nfin=4}
T {as N7} 490 200 0 0 0.2 0.2 {}
N 440 180 420 180 {lab=vss}
N 420 180 420 300 {lab=vss}
N 480 180 560 180 {lab=vdd}
N 560 180 560 60 {lab=vdd}
C {devices/nmos_lvt.sym} 700 180 0 1 {name=N7 l=20n nfin=4}
T {4 fins: pass gate, always on,
stands in for the delay of N1
and N2 so that ckp and ckn
cross near mid supply} 760 130 0 0 0.2 0.2 {}
N 720 180 740 180 {lab=vdd}
N 740 180 740 60 {lab=vdd}
N 680 180 600 180 {lab=vss}
N 600 180 600 300 {lab=vss}
N 480 210 480 240 {lab=ckn}
N 480 240 680 240 {lab=ckn}
N 680 210 680 240 {lab=ckn}
N 680 240 900 240 {lab=ckn}
N 900 240 960 240 {lab=ckn}
C {capa.sym} 900 270 0 0 {name=C2 value=\{0.15f*cap_scale*wire_scale\} m=1}
