v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -300 20 -300 {lab=vdd}
N 20 -300 100 -300 {lab=vdd}
N 100 -300 640 -300 {lab=vdd}
N -300 500 20 500 {lab=vss}
N 20 500 100 500 {lab=vss}
N 100 500 640 500 {lab=vss}
N 640 500 840 500 {lab=vss}
N 840 500 1160 500 {lab=vss}
N 1160 500 1500 500 {lab=vss}
N 1500 500 1580 500 {lab=vss}
N 1580 500 1640 500 {lab=vss}
N 1640 500 2100 500 {lab=vss}
N 2100 500 2180 500 {lab=vss}
N 2180 500 2240 500 {lab=vss}
N 2240 500 2700 500 {lab=vss}
N 2700 500 2780 500 {lab=vss}
N 2780 500 2840 500 {lab=vss}
N 2840 500 3300 500 {lab=vss}
N 3300 500 3380 500 {lab=vss}
N 3380 500 3440 500 {lab=vss}
N 3440 500 3900 500 {lab=vss}
N 3900 500 3980 500 {lab=vss}
N 3980 500 4040 500 {lab=vss}
N -300 0 -20 0 {lab=in}
N -20 -100 -20 0 {lab=in}
N -20 0 -20 100 {lab=in}
N 20 -300 20 -130 {lab=vdd}
N 20 -100 100 -100 {lab=vdd}
N 100 -100 100 -300 {lab=vdd}
N 20 -70 20 0 {lab=out}
N 20 0 20 70 {lab=out}
N 20 100 100 100 {lab=vss}
N 100 100 100 500 {lab=vss}
N 20 130 20 500 {lab=vss}
N 20 0 300 0 {lab=out}
N 300 0 1500 0 {lab=out}
N 1500 0 2100 0 {lab=out}
N 2100 0 2700 0 {lab=out}
N 2700 0 3300 0 {lab=out}
N 3300 0 3900 0 {lab=out}
N 3900 0 4300 0 {lab=out}
N 300 0 300 30 {lab=out}
N 300 90 300 200 {lab=g}
N 300 200 640 200 {lab=g}
N 640 200 840 200 {lab=g}
N 840 200 1040 200 {lab=g}
N 640 -300 640 -230 {lab=vdd}
N 640 -170 640 200 {lab=g}
N 640 200 640 270 {lab=g}
N 640 330 640 500 {lab=vss}
N 840 200 840 230 {lab=g}
N 840 290 840 500 {lab=vss}
N 1080 170 1200 170 {lab=vctrl}
N 1200 170 1200 200 {lab=vctrl}
N 1200 200 1200 230 {lab=vctrl}
N 1200 230 1080 230 {lab=vctrl}
N 1200 200 1300 200 {lab=vctrl}
N 1080 200 1160 200 {lab=vss}
N 1160 200 1160 500 {lab=vss}
N 1500 0 1500 70 {lab=out}
N 1500 130 1500 200 {lab=s0}
N 1500 200 1640 200 {lab=s0}
N 1500 200 1500 230 {lab=s0}
N 1640 200 1640 220 {lab=s0}
N 1640 280 1640 500 {lab=vss}
N 1500 290 1500 500 {lab=vss}
N 1500 260 1580 260 {lab=vss}
N 1580 260 1580 500 {lab=vss}
N 1460 260 1380 260 {lab=b0}
N 2100 0 2100 70 {lab=out}
N 2100 130 2100 200 {lab=s1}
N 2100 200 2240 200 {lab=s1}
N 2100 200 2100 230 {lab=s1}
N 2240 200 2240 220 {lab=s1}
N 2240 280 2240 500 {lab=vss}
N 2100 290 2100 500 {lab=vss}
N 2100 260 2180 260 {lab=vss}
N 2180 260 2180 500 {lab=vss}
N 2060 260 1980 260 {lab=b1}
N 2700 0 2700 70 {lab=out}
N 2700 130 2700 200 {lab=s2}
N 2700 200 2840 200 {lab=s2}
N 2700 200 2700 230 {lab=s2}
N 2840 200 2840 220 {lab=s2}
N 2840 280 2840 500 {lab=vss}
N 2700 290 2700 500 {lab=vss}
N 2700 260 2780 260 {lab=vss}
N 2780 260 2780 500 {lab=vss}
N 2660 260 2580 260 {lab=b2}
N 3300 0 3300 70 {lab=out}
N 3300 130 3300 200 {lab=s3}
N 3300 200 3440 200 {lab=s3}
N 3300 200 3300 230 {lab=s3}
N 3440 200 3440 220 {lab=s3}
N 3440 280 3440 500 {lab=vss}
N 3300 290 3300 500 {lab=vss}
N 3300 260 3380 260 {lab=vss}
N 3380 260 3380 500 {lab=vss}
N 3260 260 3180 260 {lab=b3}
N 3900 0 3900 70 {lab=out}
N 3900 130 3900 200 {lab=s4}
N 3900 200 4040 200 {lab=s4}
N 3900 200 3900 230 {lab=s4}
N 4040 200 4040 220 {lab=s4}
N 4040 280 4040 500 {lab=vss}
N 3900 290 3900 500 {lab=vss}
N 3900 260 3980 260 {lab=vss}
N 3980 260 3980 500 {lab=vss}
N 3860 260 3780 260 {lab=b4}
C {iopin.sym} -300 0 0 1 {name=p1 lab=in}
C {iopin.sym} 4300 0 0 0 {name=p2 lab=out}
C {iopin.sym} 1300 200 0 0 {name=p3 lab=vctrl}
C {iopin.sym} 1380 260 0 1 {name=p4 lab=b0}
C {iopin.sym} 1980 260 0 1 {name=p5 lab=b1}
C {iopin.sym} 2580 260 0 1 {name=p6 lab=b2}
C {iopin.sym} 3180 260 0 1 {name=p7 lab=b3}
C {iopin.sym} 3780 260 0 1 {name=p8 lab=b4}
C {iopin.sym} -300 -300 0 1 {name=p9 lab=vdd}
C {iopin.sym} -300 500 0 1 {name=p10 lab=vss}
C {devices/pmos_lvt.sym} 0 -100 2 1 {name=Nup l=50n nfin=32}
T {32 fins at 50 nm: twice the first cut,
so the stated wires are a smaller share
of each node and band 0 still reaches
7.78 GHz at vpark_hi at ss with doubled
wires; long enough for flicker noise} 120 -260 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 100 0 0 {name=Ndn l=50n nfin=32}
T {32 fins at 50 nm: full-swing inverter,
not starved, balanced with the pull-up} 120 230 0 0 0.2 0.2 {}
C {capa.sym} 300 60 0 0 {name=Cc value=\{67.5f*cap_scale\} m=1}
T {67.5 fF, scaled with the varactor and
well above its own capacitance, so g
follows most of the output swing} 320 100 0 0 0.2 0.2 {}
C {res.sym} 640 -200 0 0 {name=Rvu value=\{10k*res_scale\} m=1}
T {with Rvd holds g at 0.69 vdd, which
centres the varactor's steepest tuning
in the locking window} 660 -150 0 0 0.2 0.2 {}
C {res.sym} 640 300 0 0 {name=Rvd value=\{22k*res_scale\} m=1}
T {with Rvu, 6.9 k into about 90 fF at g:
a corner near 260 MHz, far above the
loop bandwidth} 380 300 0 0 0.2 0.2 {}
C {lab_wire.sym} 640 200 0 0 {name=l1 lab=g}
C {capa.sym} 840 260 0 0 {name=Cw5 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {local wire} 850 280 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 1060 200 0 0 {name=Nvar l=100n nfin=108}
T {slvt 100 nm x 108 fins, gate on g:
12.5% above twice the first cut, which
keeps the window overlap at ss once the
bands in use carry more bank; 23% tuning
over the locking window in band 0 at ss} 1000 80 0 0 0.2 0.2 {}
C {capa.sym} 1500 100 0 0 {name=Cb0 value=\{2.52f*cap_scale\} m=1}
T {2.52 fF: unit bit, doubled with the
inverters; more than half of bit 1 because
the switch-node wire cap sits in series
when off} 1520 140 0 0 0.2 0.2 {}
C {lab_wire.sym} 1640 200 0 0 {name=l2 lab=s0}
C {devices/nmos_lvt.sym} 1480 260 0 0 {name=Ns0 l=20n nfin=4}
T {4 fins: on-resistance times
cap well under 10 ps} 1650 320 0 0 0.2 0.2 {}
C {capa.sym} 1640 250 0 0 {name=Cw0 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {local wire} 1650 280 0 0 0.2 0.2 {}
C {capa.sym} 2100 100 0 0 {name=Cb1 value=\{4.76f*cap_scale\} m=1}
T {4.76 fF: weight 2 after the series wire cap} 2120 140 0 0 0.2 0.2 {}
C {lab_wire.sym} 2240 200 0 0 {name=l3 lab=s1}
C {devices/nmos_lvt.sym} 2080 260 0 0 {name=Ns1 l=20n nfin=8}
T {4 fins: scaled with its bit} 2250 320 0 0 0.2 0.2 {}
C {capa.sym} 2240 250 0 0 {name=Cw1 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {local wire} 2250 280 0 0 0.2 0.2 {}
C {capa.sym} 2700 100 0 0 {name=Cb2 value=\{9.14f*cap_scale\} m=1}
T {9.14 fF: weight 4 after the series wire cap} 2720 140 0 0 0.2 0.2 {}
C {lab_wire.sym} 2840 200 0 0 {name=l4 lab=s2}
C {devices/nmos_lvt.sym} 2680 260 0 0 {name=Ns2 l=20n nfin=16}
T {8 fins: scaled with its bit} 2850 320 0 0 0.2 0.2 {}
C {capa.sym} 2840 250 0 0 {name=Cw2 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {local wire} 2850 280 0 0 0.2 0.2 {}
C {capa.sym} 3300 100 0 0 {name=Cb3 value=\{17.96f*cap_scale\} m=1}
T {17.96 fF: weight 8 after the series wire cap} 3320 140 0 0 0.2 0.2 {}
C {lab_wire.sym} 3440 200 0 0 {name=l5 lab=s3}
C {devices/nmos_lvt.sym} 3280 260 0 0 {name=Ns3 l=20n nfin=32}
T {16 fins: scaled with its bit} 3450 320 0 0 0.2 0.2 {}
C {capa.sym} 3440 250 0 0 {name=Cw3 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {local wire} 3450 280 0 0 0.2 0.2 {}
C {capa.sym} 3900 100 0 0 {name=Cb4 value=\{35.52f*cap_scale\} m=1}
T {35.52 fF: weight 16, sets band 31 at ff
under 4.96 GHz at vpark_lo} 3920 140 0 0 0.2 0.2 {}
C {lab_wire.sym} 4040 200 0 0 {name=l6 lab=s4}
C {devices/nmos_lvt.sym} 3880 260 0 0 {name=Ns4 l=20n nfin=64}
T {32 fins: scaled with its bit} 4050 320 0 0 0.2 0.2 {}
C {capa.sym} 4040 250 0 0 {name=Cw4 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {local wire} 4050 280 0 0 0.2 0.2 {}
