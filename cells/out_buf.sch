v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -300 20 -300 {lab=vdd}
N 20 -300 100 -300 {lab=vdd}
N 100 -300 620 -300 {lab=vdd}
N 620 -300 700 -300 {lab=vdd}
N 700 -300 1220 -300 {lab=vdd}
N 1220 -300 1300 -300 {lab=vdd}
N 1300 -300 1820 -300 {lab=vdd}
N 1820 -300 1900 -300 {lab=vdd}
N -400 300 -200 300 {lab=vss}
N -200 300 20 300 {lab=vss}
N 20 300 100 300 {lab=vss}
N 100 300 400 300 {lab=vss}
N 400 300 620 300 {lab=vss}
N 620 300 700 300 {lab=vss}
N 700 300 1000 300 {lab=vss}
N 1000 300 1220 300 {lab=vss}
N 1220 300 1300 300 {lab=vss}
N 1300 300 1600 300 {lab=vss}
N 1600 300 1820 300 {lab=vss}
N 1820 300 1900 300 {lab=vss}
N 1900 300 2200 300 {lab=vss}
N -400 0 -200 0 {lab=gck}
N -200 0 -20 0 {lab=gck}
N -200 0 -200 170 {lab=gck}
N -200 230 -200 300 {lab=vss}
N -20 -100 -20 0 {lab=gck}
N -20 0 -20 100 {lab=gck}
N 20 -300 20 -130 {lab=vdd}
N 20 -100 100 -100 {lab=vdd}
N 100 -100 100 -300 {lab=vdd}
N 20 -70 20 0 {lab=b1}
N 20 0 20 70 {lab=b1}
N 20 100 100 100 {lab=vss}
N 100 100 100 300 {lab=vss}
N 20 130 20 300 {lab=vss}
N 20 0 400 0 {lab=b1}
N 400 0 580 0 {lab=b1}
N 400 0 400 170 {lab=b1}
N 400 230 400 300 {lab=vss}
N 580 -100 580 0 {lab=b1}
N 580 0 580 100 {lab=b1}
N 620 -300 620 -130 {lab=vdd}
N 620 -100 700 -100 {lab=vdd}
N 700 -100 700 -300 {lab=vdd}
N 620 -70 620 0 {lab=b2}
N 620 0 620 70 {lab=b2}
N 620 100 700 100 {lab=vss}
N 700 100 700 300 {lab=vss}
N 620 130 620 300 {lab=vss}
N 620 0 1000 0 {lab=b2}
N 1000 0 1180 0 {lab=b2}
N 1000 0 1000 170 {lab=b2}
N 1000 230 1000 300 {lab=vss}
N 1180 -100 1180 0 {lab=b2}
N 1180 0 1180 100 {lab=b2}
N 1220 -300 1220 -130 {lab=vdd}
N 1220 -100 1300 -100 {lab=vdd}
N 1300 -100 1300 -300 {lab=vdd}
N 1220 -70 1220 0 {lab=b3}
N 1220 0 1220 70 {lab=b3}
N 1220 100 1300 100 {lab=vss}
N 1300 100 1300 300 {lab=vss}
N 1220 130 1220 300 {lab=vss}
N 1220 0 1600 0 {lab=b3}
N 1600 0 1780 0 {lab=b3}
N 1600 0 1600 170 {lab=b3}
N 1600 230 1600 300 {lab=vss}
N 1780 -100 1780 0 {lab=b3}
N 1780 0 1780 100 {lab=b3}
N 1820 -300 1820 -130 {lab=vdd}
N 1820 -100 1900 -100 {lab=vdd}
N 1900 -100 1900 -300 {lab=vdd}
N 1820 -70 1820 0 {lab=clk_out}
N 1820 0 1820 70 {lab=clk_out}
N 1820 100 1900 100 {lab=vss}
N 1900 100 1900 300 {lab=vss}
N 1820 130 1820 300 {lab=vss}
N 1820 0 2200 0 {lab=clk_out}
N 2200 0 2400 0 {lab=clk_out}
N 2200 0 2200 170 {lab=clk_out}
N 2200 230 2200 300 {lab=vss}
C {iopin.sym} -400 0 0 1 {name=p1 lab=gck}
C {iopin.sym} 2400 0 0 0 {name=p2 lab=clk_out}
C {iopin.sym} -400 -300 0 1 {name=p3 lab=vdd}
C {iopin.sym} -400 300 0 1 {name=p4 lab=vss}
C {capa.sym} -200 200 0 0 {name=Cw1 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/pmos_lvt.sym} 0 -100 2 1 {name=NB1p l=20n nfin=3}
T {3 fins: light load on the gate's
NOR output} 120 -230 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 100 0 0 {name=NB1n l=20n nfin=3}
T {3 fins: light load on the gate's
NOR output} 120 150 0 0 0.2 0.2 {}
C {capa.sym} 400 200 0 0 {name=Cw2 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 400 0 0 0 {name=l1 lab=b1}
C {devices/pmos_lvt.sym} 600 -100 2 1 {name=NB2p l=20n nfin=9}
T {9 fins: one more than the nmos,
trims the duty with NB4p} 720 -230 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 600 100 0 0 {name=NB2n l=20n nfin=8}
T {8 fins: taper of about 3} 720 150 0 0 0.2 0.2 {}
C {capa.sym} 1000 200 0 0 {name=Cw3 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 1000 0 0 0 {name=l2 lab=b2}
C {devices/pmos_lvt.sym} 1200 -100 2 1 {name=NB3p l=20n nfin=24}
T {24 fins: taper of about 3} 1320 -230 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1200 100 0 0 {name=NB3n l=20n nfin=24}
T {24 fins: taper of about 3} 1320 150 0 0 0.2 0.2 {}
C {capa.sym} 1600 200 0 0 {name=Cw4 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 1600 0 0 0 {name=l3 lab=b3}
C {devices/pmos_lvt.sym} 1800 -100 2 1 {name=NB4p l=20n nfin=76}
T {76 fins: a little wider for the weaker
pmos, duty within 48 to 51% at every
corner} 1920 -230 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1800 100 0 0 {name=NB4n l=20n nfin=72}
T {72 fins: 120 fF reaches 94% of the
rail in a half period at ss} 1920 150 0 0 0.2 0.2 {}
C {capa.sym} 2200 200 0 0 {name=Cw5 value=\{0.15f*cap_scale*wire_scale\} m=1}
