v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1300 -220 0 1 {name=p1 lab=clk}
C {iopin.sym} -1300 -140 0 1 {name=p2 lab=clkb}
C {iopin.sym} -1300 20 0 1 {name=p3 lab=p}
C {iopin.sym} -1300 -260 0 1 {name=p4 lab=modin}
C {iopin.sym} -1300 -310 0 1 {name=p5 lab=modinb}
C {iopin.sym} 7500 -500 0 0 {name=p6 lab=out}
C {iopin.sym} 7500 -460 0 0 {name=p7 lab=outb}
C {iopin.sym} 7500 -400 0 0 {name=p8 lab=modout}
C {iopin.sym} 7500 -340 0 0 {name=p9 lab=modoutb}
C {iopin.sym} -1300 -80 0 1 {name=p10 lab=vbn_cml}
C {iopin.sym} -1300 -640 0 1 {name=p11 lab=vdd}
C {iopin.sym} -1300 60 0 1 {name=p12 lab=vss}
T {bias} -1060 -700 0 0 0.3 0.3 {}
T {latch 3: modin into modout} -200 -700 0 0 0.3 0.3 {}
T {latch 4: modout into e2} 1600 -700 0 0 0.3 0.3 {}
T {program p} 3080 -700 0 0 0.3 0.3 {}
T {latch 1: master, swallow on e2} 4200 -700 0 0 0.3 0.3 {}
T {latch 2: slave, out} 6000 -700 0 0 0.3 0.3 {}
N -1300 -640 -1000 -640 {lab=vdd}
N -1000 -640 -180 -640 {lab=vdd}
N -180 -640 -120 -640 {lab=vdd}
N -120 -640 140 -640 {lab=vdd}
N 140 -640 380 -640 {lab=vdd}
N 380 -640 1740 -640 {lab=vdd}
N 1740 -640 1980 -640 {lab=vdd}
N 1980 -640 3120 -640 {lab=vdd}
N 3120 -640 3420 -640 {lab=vdd}
N 3420 -640 4220 -640 {lab=vdd}
N 4220 -640 4280 -640 {lab=vdd}
N 4280 -640 4540 -640 {lab=vdd}
N 4540 -640 4780 -640 {lab=vdd}
N 4780 -640 6140 -640 {lab=vdd}
N 6140 -640 6380 -640 {lab=vdd}
N -1300 60 -900 60 {lab=vss}
N -900 60 -100 60 {lab=vss}
N -100 60 80 60 {lab=vss}
N 80 60 140 60 {lab=vss}
N 140 60 320 60 {lab=vss}
N 320 60 400 60 {lab=vss}
N 400 60 560 60 {lab=vss}
N 560 60 620 60 {lab=vss}
N 620 60 800 60 {lab=vss}
N 800 60 920 60 {lab=vss}
N 920 60 1080 60 {lab=vss}
N 1080 60 1120 60 {lab=vss}
N 1120 60 1300 60 {lab=vss}
N 1300 60 1680 60 {lab=vss}
N 1680 60 1860 60 {lab=vss}
N 1860 60 1920 60 {lab=vss}
N 1920 60 1980 60 {lab=vss}
N 1980 60 2160 60 {lab=vss}
N 2160 60 2340 60 {lab=vss}
N 2340 60 2420 60 {lab=vss}
N 2420 60 2480 60 {lab=vss}
N 2480 60 2660 60 {lab=vss}
N 2660 60 2840 60 {lab=vss}
N 2840 60 3120 60 {lab=vss}
N 3120 60 3200 60 {lab=vss}
N 3200 60 3400 60 {lab=vss}
N 3400 60 3620 60 {lab=vss}
N 3620 60 3780 60 {lab=vss}
N 3780 60 3920 60 {lab=vss}
N 3920 60 4300 60 {lab=vss}
N 4300 60 4480 60 {lab=vss}
N 4480 60 4540 60 {lab=vss}
N 4540 60 4720 60 {lab=vss}
N 4720 60 4800 60 {lab=vss}
N 4800 60 4960 60 {lab=vss}
N 4960 60 5020 60 {lab=vss}
N 5020 60 5200 60 {lab=vss}
N 5200 60 5320 60 {lab=vss}
N 5320 60 5480 60 {lab=vss}
N 5480 60 5520 60 {lab=vss}
N 5520 60 5700 60 {lab=vss}
N 5700 60 6080 60 {lab=vss}
N 6080 60 6260 60 {lab=vss}
N 6260 60 6320 60 {lab=vss}
N 6320 60 6380 60 {lab=vss}
N 6380 60 6560 60 {lab=vss}
N 6560 60 6740 60 {lab=vss}
N 6740 60 6820 60 {lab=vss}
N 6820 60 6880 60 {lab=vss}
N 6880 60 7060 60 {lab=vss}
N 7060 60 7240 60 {lab=vss}
N -1300 -220 -1200 -220 {lab=clk}
N -1200 -220 -1200 -180 {lab=clk}
N -1200 -180 -1200 -480 {lab=clk}
N -1200 -480 -220 -480 {lab=clk}
N -220 -480 4180 -480 {lab=clk}
N -1200 -180 820 -180 {lab=clk}
N 820 -180 1700 -180 {lab=clk}
N 1700 -180 5220 -180 {lab=clk}
N 5220 -180 6100 -180 {lab=clk}
N -1300 -140 -1240 -140 {lab=clkb}
N -1240 -140 -1240 -160 {lab=clkb}
N -1240 -160 340 -160 {lab=clkb}
N 340 -160 2180 -160 {lab=clkb}
N 2180 -160 4740 -160 {lab=clkb}
N 4740 -160 6580 -160 {lab=clkb}
N -1300 -80 -1260 -80 {lab=vbn_cml}
N -1260 -80 -1260 -40 {lab=vbn_cml}
N -1260 -40 -1000 -40 {lab=vbn_cml}
N -1000 -40 -960 -40 {lab=vbn_cml}
N -960 -40 -900 -40 {lab=vbn_cml}
N -900 -40 580 -40 {lab=vbn_cml}
N 580 -40 3860 -40 {lab=vbn_cml}
N 3860 -40 4980 -40 {lab=vbn_cml}
N 4980 -40 6340 -40 {lab=vbn_cml}
N -1300 20 -1240 20 {lab=p}
N -1240 20 -1240 -20 {lab=p}
N -1240 -20 3080 -20 {lab=p}
N 3080 -20 3360 -20 {lab=p}
N 3360 -20 3820 -20 {lab=p}
N -1300 -260 -20 -260 {lab=modin}
N -1300 -310 460 -310 {lab=modinb}
N 460 -310 460 -260 {lab=modinb}
N -260 -440 4620 -440 {lab=out}
N 4620 -440 7360 -440 {lab=out}
N 7360 -440 7420 -440 {lab=out}
N 7420 -440 7420 -500 {lab=out}
N 7420 -500 7500 -500 {lab=out}
N 220 -420 4380 -420 {lab=outb}
N 4380 -420 7300 -420 {lab=outb}
N 7300 -420 7440 -420 {lab=outb}
N 7440 -420 7440 -460 {lab=outb}
N 7440 -460 7500 -460 {lab=outb}
N 1440 -400 7500 -400 {lab=modout}
N 1400 -380 7440 -380 {lab=modoutb}
N 7440 -380 7440 -340 {lab=modoutb}
N 7440 -340 7500 -340 {lab=modoutb}
C {res.sym} -1000 -610 0 0 {name=R9 value=\{30k*res_scale\} m=1}
T {tail reference: (vdd - Vgs) / 30k, about 12 uA at tt,
so that I R of every load stays flat over the resistor spread} -880 -630 0 0 0.2 0.2 {}
N -1000 -580 -1000 -40 {lab=vbn_cml}
C {devices/nmos_lvt.sym} -920 30 0 0 {name=N41 l=40n nfin=4}
T {4 fins at 40 nm: diode of the tail mirrors,
shared with cell 2 and the converters} -820 0 0 0 0.2 0.2 {}
N -940 30 -960 30 {lab=vbn_cml}
N -960 30 -960 -40 {lab=vbn_cml}
N -900 0 -900 -40 {lab=vbn_cml}
N -900 30 -900 60 {lab=vss}
C {devices/pmos_slvt.sym} -200 -610 2 1 {name=N31 l=20n nfin=6}
T {holds modoutb up against N15 while
out is low, as N30} -110 -630 0 0 0.2 0.2 {}
C {devices/pmos_slvt.sym} -200 -530 2 1 {name=N33 l=20n nfin=6}
T {as N32} -90 -540 0 0 0.2 0.2 {}
N -180 -610 -180 -640 {lab=vdd}
N -180 -530 -120 -530 {lab=vdd}
N -120 -530 -120 -640 {lab=vdd}
N -220 -610 -260 -610 {lab=out}
N -260 -610 -260 -440 {lab=out}
N -220 -530 -220 -480 {lab=clk}
N -180 -580 -180 -570 {lab=x2}
N -180 -570 -180 -560 {lab=x2}
N -180 -570 -100 -570 {lab=x2}
N -100 -570 -100 0 {lab=x2}
C {lab_wire.sym} -150 -570 0 0 {name=l1 lab=x2}
C {capa.sym} -100 30 0 0 {name=C19 value=\{0.15f*cap_scale*wire_scale\} m=1}
N -180 -500 -180 -360 {lab=modoutb}
C {res.sym} 140 -610 0 0 {name=R6 value=\{5k*res_scale\} m=1}
T {as R1} 160 -570 0 0 0.2 0.2 {}
N 140 -580 140 -360 {lab=modoutb}
C {res.sym} 380 -610 0 0 {name=R5 value=\{5k*res_scale\} m=1}
T {as R1} 400 -570 0 0 0.2 0.2 {}
N 380 -580 380 -340 {lab=modout}
N -180 -360 20 -360 {lab=modoutb}
N 20 -360 140 -360 {lab=modoutb}
N 140 -360 740 -360 {lab=modoutb}
N 740 -360 940 -360 {lab=modoutb}
N 940 -360 1120 -360 {lab=modoutb}
N 1120 -360 1400 -360 {lab=modoutb}
N 1400 -360 1540 -360 {lab=modoutb}
N 260 -340 380 -340 {lab=modout}
N 380 -340 500 -340 {lab=modout}
N 500 -340 700 -340 {lab=modout}
N 700 -340 980 -340 {lab=modout}
N 980 -340 1300 -340 {lab=modout}
N 1300 -340 1440 -340 {lab=modout}
N 1440 -340 1580 -340 {lab=modout}
N 1400 -360 1400 -380 {lab=modoutb}
N 1440 -340 1440 -400 {lab=modout}
C {devices/nmos_slvt.sym} 0 -260 0 0 {name=N15 l=20n nfin=6}
T {as N2} 30 -240 0 0 0.2 0.2 {}
N 20 -290 20 -360 {lab=modoutb}
N 20 -260 80 -260 {lab=vss}
N 80 -260 80 60 {lab=vss}
C {devices/nmos_slvt.sym} 240 -260 0 0 {name=N16 l=20n nfin=6}
T {OR of outb and modinb,
no extra stack level} 330 -300 0 0 0.2 0.2 {}
N 260 -290 260 -340 {lab=modout}
N 260 -260 320 -260 {lab=vss}
N 320 -260 320 60 {lab=vss}
N 220 -420 220 -260 {lab=outb}
C {devices/nmos_slvt.sym} 480 -260 0 0 {name=N17 l=20n nfin=6}
T {as N16} 510 -240 0 0 0.2 0.2 {}
N 500 -290 500 -340 {lab=modout}
N 500 -260 560 -260 {lab=vss}
N 560 -260 560 -110 {lab=vss}
N 560 -110 560 60 {lab=vss}
N 20 -230 20 -200 {lab=s3}
N 20 -200 140 -200 {lab=s3}
N 140 -200 260 -200 {lab=s3}
N 260 -230 260 -200 {lab=s3}
N 260 -200 380 -200 {lab=s3}
N 380 -200 380 -140 {lab=s3}
N 380 -200 500 -200 {lab=s3}
N 500 -230 500 -200 {lab=s3}
N 140 -200 140 0 {lab=s3}
C {lab_wire.sym} 200 -200 0 0 {name=l2 lab=s3}
C {capa.sym} 140 30 0 0 {name=C11 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/nmos_slvt.sym} 360 -110 0 0 {name=N14 l=20n nfin=8}
T {as N1} 390 -90 0 0 0.2 0.2 {}
N 340 -160 340 -110 {lab=clkb}
N 380 -110 560 -110 {lab=vss}
N 380 -80 380 -60 {lab=t3}
N 380 -60 400 -60 {lab=t3}
N 400 -60 620 -60 {lab=t3}
N 400 -60 400 0 {lab=t3}
N 620 -60 620 0 {lab=t3}
N 620 -60 860 -60 {lab=t3}
N 860 -60 860 -80 {lab=t3}
C {lab_wire.sym} 520 -60 0 0 {name=l3 lab=t3}
C {capa.sym} 400 30 0 0 {name=C22 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/nmos_lvt.sym} 600 30 0 0 {name=N36 l=40n nfin=24}
T {as N34} 700 10 0 0 0.2 0.2 {}
N 580 -40 580 30 {lab=vbn_cml}
N 620 30 620 60 {lab=vss}
C {devices/nmos_slvt.sym} 720 -260 0 0 {name=N19 l=20n nfin=6}
T {as N6} 750 -240 0 0 0.2 0.2 {}
N 740 -290 740 -360 {lab=modoutb}
N 700 -260 700 -340 {lab=modout}
N 740 -260 800 -260 {lab=vss}
N 800 -260 800 60 {lab=vss}
C {devices/nmos_slvt.sym} 960 -260 0 0 {name=N20 l=20n nfin=6}
T {as N6} 990 -240 0 0 0.2 0.2 {}
N 980 -290 980 -340 {lab=modout}
N 940 -260 940 -360 {lab=modoutb}
N 980 -260 1080 -260 {lab=vss}
N 1080 -260 1080 -110 {lab=vss}
N 1080 -110 1080 60 {lab=vss}
N 740 -230 740 -200 {lab=h3}
N 740 -200 860 -200 {lab=h3}
N 860 -200 860 -140 {lab=h3}
N 860 -200 920 -200 {lab=h3}
N 920 -200 980 -200 {lab=h3}
N 980 -230 980 -200 {lab=h3}
N 920 -200 920 0 {lab=h3}
C {lab_wire.sym} 830 -200 0 0 {name=l4 lab=h3}
C {capa.sym} 920 30 0 0 {name=C15 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/nmos_slvt.sym} 840 -110 0 0 {name=N18 l=20n nfin=8}
T {as N1} 870 -90 0 0 0.2 0.2 {}
N 820 -180 820 -110 {lab=clk}
N 860 -110 1080 -110 {lab=vss}
N 1120 -360 1120 0 {lab=modoutb}
C {capa.sym} 1120 30 0 0 {name=C6 value=\{0.15f*cap_scale*wire_scale\} m=1}
N 1300 -340 1300 0 {lab=modout}
C {capa.sym} 1300 30 0 0 {name=C5 value=\{0.15f*cap_scale*wire_scale\} m=1}
N 1540 -360 1540 -310 {lab=modoutb}
N 1540 -310 1820 -310 {lab=modoutb}
N 1820 -310 1820 -260 {lab=modoutb}
N 1580 -340 1580 -260 {lab=modout}
C {res.sym} 1740 -610 0 0 {name=R8 value=\{5k*res_scale\} m=1}
T {as R1} 1760 -570 0 0 0.2 0.2 {}
N 1740 -580 1740 -360 {lab=e2b}
C {res.sym} 1980 -610 0 0 {name=R7 value=\{5k*res_scale\} m=1}
T {as R1} 2000 -570 0 0 0.2 0.2 {}
N 1980 -580 1980 -340 {lab=e2}
N 1620 -360 1740 -360 {lab=e2b}
N 1740 -360 2100 -360 {lab=e2b}
N 2100 -360 2300 -360 {lab=e2b}
N 2300 -360 2840 -360 {lab=e2b}
N 2840 -360 3420 -360 {lab=e2b}
N 1860 -340 1980 -340 {lab=e2}
N 1980 -340 2060 -340 {lab=e2}
N 2060 -340 2340 -340 {lab=e2}
N 2340 -340 2660 -340 {lab=e2}
N 2660 -340 3620 -340 {lab=e2}
C {lab_wire.sym} 3250 -360 0 0 {name=l5 lab=e2b}
C {lab_wire.sym} 2950 -340 0 0 {name=l6 lab=e2}
C {devices/nmos_slvt.sym} 1600 -260 0 0 {name=N22 l=20n nfin=6}
T {as N2} 1630 -240 0 0 0.2 0.2 {}
N 1620 -290 1620 -360 {lab=e2b}
N 1620 -260 1680 -260 {lab=vss}
N 1680 -260 1680 60 {lab=vss}
C {devices/nmos_slvt.sym} 1840 -260 0 0 {name=N23 l=20n nfin=6}
T {as N2} 1870 -240 0 0 0.2 0.2 {}
N 1860 -290 1860 -340 {lab=e2}
N 1860 -260 1920 -260 {lab=vss}
N 1920 -260 1920 -110 {lab=vss}
N 1920 -110 1920 60 {lab=vss}
N 1620 -230 1620 -200 {lab=s4}
N 1620 -200 1740 -200 {lab=s4}
N 1740 -200 1740 -140 {lab=s4}
N 1740 -200 1860 -200 {lab=s4}
N 1860 -230 1860 -200 {lab=s4}
N 1860 -200 1860 0 {lab=s4}
C {lab_wire.sym} 1800 -200 0 0 {name=l7 lab=s4}
C {capa.sym} 1860 30 0 1 {name=C12 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/nmos_slvt.sym} 1720 -110 0 0 {name=N21 l=20n nfin=8}
T {as N1} 1750 -90 0 0 0.2 0.2 {}
N 1700 -180 1700 -110 {lab=clk}
N 1740 -110 1920 -110 {lab=vss}
N 1740 -80 1740 -60 {lab=t4}
N 1740 -60 1980 -60 {lab=t4}
N 1980 -60 1980 0 {lab=t4}
N 1980 -60 2220 -60 {lab=t4}
N 2220 -60 2220 -80 {lab=t4}
N 2220 -60 2480 -60 {lab=t4}
N 2480 -60 2480 0 {lab=t4}
C {lab_wire.sym} 2100 -60 0 0 {name=l8 lab=t4}
C {capa.sym} 2480 30 0 0 {name=C23 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/nmos_lvt.sym} 1960 30 0 0 {name=N37 l=40n nfin=24}
T {as N34, off while
p is low} 2060 0 0 0 0.2 0.2 {}
N 1940 -30 1940 30 {lab=g4}
N 1980 30 1980 60 {lab=vss}
C {devices/nmos_slvt.sym} 2080 -260 0 0 {name=N25 l=20n nfin=6}
T {as N6} 2110 -240 0 0 0.2 0.2 {}
N 2100 -290 2100 -360 {lab=e2b}
N 2060 -260 2060 -340 {lab=e2}
N 2100 -260 2160 -260 {lab=vss}
N 2160 -260 2160 60 {lab=vss}
C {devices/nmos_slvt.sym} 2320 -260 0 0 {name=N26 l=20n nfin=6}
T {as N6} 2350 -240 0 0 0.2 0.2 {}
N 2340 -290 2340 -340 {lab=e2}
N 2300 -260 2300 -360 {lab=e2b}
N 2340 -260 2420 -260 {lab=vss}
N 2420 -260 2420 -110 {lab=vss}
N 2420 -110 2420 60 {lab=vss}
N 2100 -230 2100 -200 {lab=h4}
N 2100 -200 2220 -200 {lab=h4}
N 2220 -200 2220 -140 {lab=h4}
N 2220 -200 2340 -200 {lab=h4}
N 2340 -230 2340 -200 {lab=h4}
N 2340 -200 2340 0 {lab=h4}
C {lab_wire.sym} 2280 -200 0 0 {name=l9 lab=h4}
C {capa.sym} 2340 30 0 1 {name=C16 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/nmos_slvt.sym} 2200 -110 0 0 {name=N24 l=20n nfin=8}
T {as N1} 2230 -90 0 0 0.2 0.2 {}
N 2180 -160 2180 -110 {lab=clkb}
N 2220 -110 2420 -110 {lab=vss}
N 2660 -340 2660 0 {lab=e2}
C {capa.sym} 2660 30 0 0 {name=C7 value=\{0.15f*cap_scale*wire_scale\} m=1}
N 2840 -360 2840 0 {lab=e2b}
C {capa.sym} 2840 30 0 0 {name=C8 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/pmos_lvt.sym} 3100 -610 2 1 {name=N29 l=20n nfin=1}
T {as N28} 3200 -600 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 3100 30 0 0 {name=N28 l=20n nfin=1}
T {1 fin: static program bit,
one gate load} 3130 -90 0 0 0.2 0.2 {}
N 3120 -610 3120 -640 {lab=vdd}
N 3120 30 3120 60 {lab=vss}
N 3080 -610 3080 -20 {lab=p}
N 3080 -20 3080 30 {lab=p}
N 3120 -580 3120 -10 {lab=pb}
N 3120 -10 3120 0 {lab=pb}
N 3120 -10 3200 -10 {lab=pb}
N 3200 -10 3560 -10 {lab=pb}
N 3560 -10 3720 -10 {lab=pb}
N 3200 -10 3200 0 {lab=pb}
C {lab_wire.sym} 3300 -10 0 0 {name=l10 lab=pb}
C {capa.sym} 3200 30 0 0 {name=C17 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/pmos_lvt.sym} 3400 -610 2 1 {name=N40 l=20n nfin=2}
T {2 fins: holds e2b at vdd while
p is low, so N30 stays off} 3500 -630 0 0 0.2 0.2 {}
N 3420 -610 3420 -640 {lab=vdd}
N 3380 -610 3360 -610 {lab=p}
N 3360 -610 3360 -20 {lab=p}
N 3420 -580 3420 -560 {lab=e2b}
N 3420 -560 3420 -360 {lab=e2b}
N 3420 -560 4140 -560 {lab=e2b}
N 4140 -560 4140 -610 {lab=e2b}
N 4140 -610 4180 -610 {lab=e2b}
C {devices/nmos_lvt.sym} 3600 30 0 0 {name=N27 l=20n nfin=2}
T {2 fins: pulls e2 low against
5k while p is low} 3430 -130 0 0 0.2 0.2 {}
N 3620 30 3620 60 {lab=vss}
N 3560 -10 3560 30 {lab=pb}
N 3560 30 3580 30 {lab=pb}
N 3620 -340 3620 -460 {lab=e2}
N 3620 -340 3620 0 {lab=e2}
N 3620 -460 4860 -460 {lab=e2}
N 4860 -460 4860 -260 {lab=e2}
C {devices/nmos_lvt.sym} 3760 30 0 0 {name=N39 l=20n nfin=1}
T {1 fin: swallow latch off while p is low, so that no
current runs from e2b through the pairs into the
clamped e2} 3930 0 0 0 0.2 0.2 {}
N 3780 30 3780 60 {lab=vss}
N 3720 -10 3720 30 {lab=pb}
N 3720 30 3740 30 {lab=pb}
C {devices/nmos_lvt.sym} 3840 -90 0 0 {name=N38 l=20n nfin=1}
T {1 fin: passes the tail bias
while p is high} 3930 -120 0 0 0.2 0.2 {}
N 3860 -60 3860 -40 {lab=vbn_cml}
N 3820 -90 3820 -20 {lab=p}
N 3860 -90 3920 -90 {lab=vss}
N 3920 -90 3920 60 {lab=vss}
N 3860 -120 3860 -140 {lab=g4}
N 3860 -140 3780 -140 {lab=g4}
N 3780 -140 3780 -30 {lab=g4}
N 3780 -30 3780 0 {lab=g4}
N 3780 -30 3400 -30 {lab=g4}
N 3400 -30 1940 -30 {lab=g4}
N 3400 -30 3400 0 {lab=g4}
C {lab_wire.sym} 2600 -30 0 0 {name=l11 lab=g4}
C {capa.sym} 3400 30 0 0 {name=C24 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/pmos_slvt.sym} 4200 -610 2 1 {name=N30 l=20n nfin=6}
T {swallow: holds q1b up while N2 and N4
share the tail, two 6-fin slvt in series} 4290 -630 0 0 0.2 0.2 {}
C {devices/pmos_slvt.sym} 4200 -530 2 1 {name=N32 l=20n nfin=6}
T {only while the master is open, so
the held state is never disturbed} 4310 -550 0 0 0.2 0.2 {}
N 4220 -610 4220 -640 {lab=vdd}
N 4220 -530 4280 -530 {lab=vdd}
N 4280 -530 4280 -640 {lab=vdd}
N 4180 -530 4180 -480 {lab=clk}
N 4220 -580 4220 -570 {lab=x1}
N 4220 -570 4220 -560 {lab=x1}
N 4220 -570 4300 -570 {lab=x1}
N 4300 -570 4300 0 {lab=x1}
C {lab_wire.sym} 4250 -570 0 0 {name=l12 lab=x1}
C {capa.sym} 4300 30 0 0 {name=C18 value=\{0.15f*cap_scale*wire_scale\} m=1}
N 4220 -500 4220 -360 {lab=q1b}
C {res.sym} 4540 -610 0 0 {name=R2 value=\{5k*res_scale\} m=1}
T {as R1} 4560 -570 0 0 0.2 0.2 {}
N 4540 -580 4540 -360 {lab=q1b}
C {res.sym} 4780 -610 0 0 {name=R1 value=\{5k*res_scale\} m=1}
T {5k: about 0.35 V swing with the tail; 4k starved
the stack at ss, 6k was too slow at ff} 4900 -630 0 0 0.2 0.2 {}
N 4780 -580 4780 -340 {lab=q1}
N 4220 -360 4420 -360 {lab=q1b}
N 4420 -360 4540 -360 {lab=q1b}
N 4540 -360 5140 -360 {lab=q1b}
N 5140 -360 5340 -360 {lab=q1b}
N 5340 -360 5520 -360 {lab=q1b}
N 5520 -360 5940 -360 {lab=q1b}
N 4660 -340 4780 -340 {lab=q1}
N 4780 -340 4900 -340 {lab=q1}
N 4900 -340 5100 -340 {lab=q1}
N 5100 -340 5380 -340 {lab=q1}
N 5380 -340 5700 -340 {lab=q1}
N 5700 -340 5980 -340 {lab=q1}
C {lab_wire.sym} 5620 -360 0 0 {name=l13 lab=q1b}
C {lab_wire.sym} 5860 -340 0 0 {name=l14 lab=q1}
C {devices/nmos_slvt.sym} 4400 -260 0 0 {name=N2 l=20n nfin=6}
T {6 slvt fins: a 0.3 V
split steers the
whole tail, and the
common source stays
high enough for the
tail at ss} 4490 -300 0 0 0.2 0.2 {}
N 4420 -290 4420 -360 {lab=q1b}
N 4420 -260 4480 -260 {lab=vss}
N 4480 -260 4480 60 {lab=vss}
N 4380 -420 4380 -260 {lab=outb}
C {devices/nmos_slvt.sym} 4640 -260 0 0 {name=N3 l=20n nfin=6}
T {as N2} 4670 -240 0 0 0.2 0.2 {}
N 4660 -290 4660 -340 {lab=q1}
N 4660 -260 4720 -260 {lab=vss}
N 4720 -260 4720 60 {lab=vss}
N 4620 -440 4620 -260 {lab=out}
C {devices/nmos_slvt.sym} 4880 -260 0 0 {name=N4 l=20n nfin=6}
T {OR of out and e2, no
extra stack level} 4970 -300 0 0 0.2 0.2 {}
N 4900 -290 4900 -340 {lab=q1}
N 4900 -260 4960 -260 {lab=vss}
N 4960 -260 4960 -110 {lab=vss}
N 4960 -110 4960 60 {lab=vss}
N 4420 -230 4420 -200 {lab=s1}
N 4420 -200 4540 -200 {lab=s1}
N 4540 -200 4660 -200 {lab=s1}
N 4660 -230 4660 -200 {lab=s1}
N 4660 -200 4780 -200 {lab=s1}
N 4780 -200 4780 -140 {lab=s1}
N 4780 -200 4900 -200 {lab=s1}
N 4900 -230 4900 -200 {lab=s1}
N 4540 -200 4540 0 {lab=s1}
C {lab_wire.sym} 4600 -200 0 0 {name=l15 lab=s1}
C {capa.sym} 4540 30 0 0 {name=C9 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/nmos_slvt.sym} 4760 -110 0 0 {name=N1 l=20n nfin=8}
T {8 fins: clock switch of
the tail, small drop so
that the tail keeps its
headroom at ss} 4550 -150 0 0 0.2 0.2 {}
N 4740 -160 4740 -110 {lab=clkb}
N 4780 -110 4960 -110 {lab=vss}
N 4780 -80 4780 -60 {lab=t1}
N 4780 -60 4800 -60 {lab=t1}
N 4800 -60 5020 -60 {lab=t1}
N 4800 -60 4800 0 {lab=t1}
N 5020 -60 5020 0 {lab=t1}
N 5020 -60 5260 -60 {lab=t1}
N 5260 -60 5260 -80 {lab=t1}
C {lab_wire.sym} 4920 -60 0 0 {name=l16 lab=t1}
C {capa.sym} 4800 30 0 0 {name=C20 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/nmos_lvt.sym} 5000 30 0 0 {name=N34 l=40n nfin=24}
T {tail: 24 fins at
40 nm, six times
the diode N41} 5100 0 0 0 0.2 0.2 {}
N 4980 -40 4980 30 {lab=vbn_cml}
N 5020 30 5020 60 {lab=vss}
C {devices/nmos_slvt.sym} 5120 -260 0 0 {name=N6 l=20n nfin=6}
T {6 fins: gm R above
one at ss with R
0.8x, where 4 fins
let the latch sit
balanced} 5210 -300 0 0 0.2 0.2 {}
N 5140 -290 5140 -360 {lab=q1b}
N 5100 -260 5100 -340 {lab=q1}
N 5140 -260 5200 -260 {lab=vss}
N 5200 -260 5200 60 {lab=vss}
C {devices/nmos_slvt.sym} 5360 -260 0 0 {name=N7 l=20n nfin=6}
T {as N6} 5390 -240 0 0 0.2 0.2 {}
N 5380 -290 5380 -340 {lab=q1}
N 5340 -260 5340 -360 {lab=q1b}
N 5380 -260 5480 -260 {lab=vss}
N 5480 -260 5480 -110 {lab=vss}
N 5480 -110 5480 60 {lab=vss}
N 5140 -230 5140 -200 {lab=h1}
N 5140 -200 5260 -200 {lab=h1}
N 5260 -200 5260 -140 {lab=h1}
N 5260 -200 5320 -200 {lab=h1}
N 5320 -200 5380 -200 {lab=h1}
N 5380 -230 5380 -200 {lab=h1}
N 5320 -200 5320 0 {lab=h1}
C {lab_wire.sym} 5230 -200 0 0 {name=l17 lab=h1}
C {capa.sym} 5320 30 0 0 {name=C13 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/nmos_slvt.sym} 5240 -110 0 0 {name=N5 l=20n nfin=8}
T {as N1} 5270 -90 0 0 0.2 0.2 {}
N 5220 -180 5220 -110 {lab=clk}
N 5260 -110 5480 -110 {lab=vss}
N 5520 -360 5520 0 {lab=q1b}
C {capa.sym} 5520 30 0 0 {name=C2 value=\{0.15f*cap_scale*wire_scale\} m=1}
N 5700 -340 5700 0 {lab=q1}
C {capa.sym} 5700 30 0 0 {name=C1 value=\{0.15f*cap_scale*wire_scale\} m=1}
N 5940 -360 5940 -310 {lab=q1b}
N 5940 -310 6220 -310 {lab=q1b}
N 6220 -310 6220 -260 {lab=q1b}
N 5980 -340 5980 -260 {lab=q1}
C {res.sym} 6140 -610 0 0 {name=R4 value=\{5k*res_scale\} m=1}
T {as R1} 6160 -570 0 0 0.2 0.2 {}
N 6140 -580 6140 -360 {lab=outb}
C {res.sym} 6380 -610 0 0 {name=R3 value=\{5k*res_scale\} m=1}
T {as R1} 6400 -570 0 0 0.2 0.2 {}
N 6380 -580 6380 -340 {lab=out}
N 6020 -360 6140 -360 {lab=outb}
N 6140 -360 6500 -360 {lab=outb}
N 6500 -360 6700 -360 {lab=outb}
N 6700 -360 7240 -360 {lab=outb}
N 7240 -360 7300 -360 {lab=outb}
N 6260 -340 6380 -340 {lab=out}
N 6380 -340 6460 -340 {lab=out}
N 6460 -340 6740 -340 {lab=out}
N 6740 -340 7060 -340 {lab=out}
N 7060 -340 7360 -340 {lab=out}
N 7300 -360 7300 -420 {lab=outb}
N 7360 -340 7360 -440 {lab=out}
C {devices/nmos_slvt.sym} 6000 -260 0 0 {name=N9 l=20n nfin=6}
T {as N2} 6030 -240 0 0 0.2 0.2 {}
N 6020 -290 6020 -360 {lab=outb}
N 6020 -260 6080 -260 {lab=vss}
N 6080 -260 6080 60 {lab=vss}
C {devices/nmos_slvt.sym} 6240 -260 0 0 {name=N10 l=20n nfin=6}
T {as N2} 6270 -240 0 0 0.2 0.2 {}
N 6260 -290 6260 -340 {lab=out}
N 6260 -260 6320 -260 {lab=vss}
N 6320 -260 6320 -110 {lab=vss}
N 6320 -110 6320 60 {lab=vss}
N 6020 -230 6020 -200 {lab=s2}
N 6020 -200 6140 -200 {lab=s2}
N 6140 -200 6140 -140 {lab=s2}
N 6140 -200 6260 -200 {lab=s2}
N 6260 -230 6260 -200 {lab=s2}
N 6260 -200 6260 0 {lab=s2}
C {lab_wire.sym} 6200 -200 0 0 {name=l18 lab=s2}
C {capa.sym} 6260 30 0 1 {name=C10 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/nmos_slvt.sym} 6120 -110 0 0 {name=N8 l=20n nfin=8}
T {as N1} 6150 -90 0 0 0.2 0.2 {}
N 6100 -180 6100 -110 {lab=clk}
N 6140 -110 6320 -110 {lab=vss}
N 6140 -80 6140 -60 {lab=t2}
N 6140 -60 6380 -60 {lab=t2}
N 6380 -60 6380 0 {lab=t2}
N 6380 -60 6620 -60 {lab=t2}
N 6620 -60 6620 -80 {lab=t2}
N 6620 -60 6880 -60 {lab=t2}
N 6880 -60 6880 0 {lab=t2}
C {lab_wire.sym} 6500 -60 0 0 {name=l19 lab=t2}
C {capa.sym} 6880 30 0 0 {name=C21 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/nmos_lvt.sym} 6360 30 0 0 {name=N35 l=40n nfin=24}
T {as N34} 6460 10 0 0 0.2 0.2 {}
N 6340 -40 6340 30 {lab=vbn_cml}
N 6380 30 6380 60 {lab=vss}
C {devices/nmos_slvt.sym} 6480 -260 0 0 {name=N12 l=20n nfin=6}
T {as N6} 6510 -240 0 0 0.2 0.2 {}
N 6500 -290 6500 -360 {lab=outb}
N 6460 -260 6460 -340 {lab=out}
N 6500 -260 6560 -260 {lab=vss}
N 6560 -260 6560 60 {lab=vss}
C {devices/nmos_slvt.sym} 6720 -260 0 0 {name=N13 l=20n nfin=6}
T {as N6} 6750 -240 0 0 0.2 0.2 {}
N 6740 -290 6740 -340 {lab=out}
N 6700 -260 6700 -360 {lab=outb}
N 6740 -260 6820 -260 {lab=vss}
N 6820 -260 6820 -110 {lab=vss}
N 6820 -110 6820 60 {lab=vss}
N 6500 -230 6500 -200 {lab=h2}
N 6500 -200 6620 -200 {lab=h2}
N 6620 -200 6620 -140 {lab=h2}
N 6620 -200 6740 -200 {lab=h2}
N 6740 -230 6740 -200 {lab=h2}
N 6740 -200 6740 0 {lab=h2}
C {lab_wire.sym} 6680 -200 0 0 {name=l20 lab=h2}
C {capa.sym} 6740 30 0 1 {name=C14 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/nmos_slvt.sym} 6600 -110 0 0 {name=N11 l=20n nfin=8}
T {as N1} 6630 -90 0 0 0.2 0.2 {}
N 6580 -160 6580 -110 {lab=clkb}
N 6620 -110 6820 -110 {lab=vss}
N 7060 -340 7060 0 {lab=out}
C {capa.sym} 7060 30 0 0 {name=C3 value=\{0.15f*cap_scale*wire_scale\} m=1}
N 7240 -360 7240 0 {lab=outb}
C {capa.sym} 7240 30 0 0 {name=C4 value=\{0.15f*cap_scale*wire_scale\} m=1}
