v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -420 160 0 1 {name=p1 lab=up}
C {iopin.sym} 3780 200 0 1 {name=p2 lab=upb}
C {iopin.sym} 3780 650 0 1 {name=p3 lab=dn}
C {iopin.sym} -420 100 0 1 {name=p4 lab=dnb}
C {iopin.sym} 590 740 0 1 {name=p5 lab=icp0}
C {iopin.sym} 1090 740 0 1 {name=p6 lab=icp1}
C {iopin.sym} 1590 740 0 1 {name=p7 lab=icp2}
C {iopin.sym} 2090 740 0 1 {name=p8 lab=icp3}
C {iopin.sym} 440 260 0 1 {name=p9 lab=en}
C {iopin.sym} -420 220 0 1 {name=p10 lab=park_sel0}
C {iopin.sym} -420 260 0 1 {name=p11 lab=park_sel1}
C {iopin.sym} 2800 500 0 1 {name=p12 lab=ref_missing}
C {iopin.sym} -200 540 0 1 {name=p13 lab=iref}
C {iopin.sym} -420 300 0 1 {name=p14 lab=vpark_lo}
C {iopin.sym} -420 340 0 1 {name=p15 lab=vpark_mid}
C {iopin.sym} -420 380 0 1 {name=p16 lab=vpark_hi}
C {iopin.sym} 6200 480 0 0 {name=p17 lab=vctrl1}
C {iopin.sym} -560 0 0 1 {name=p18 lab=vdd}
C {iopin.sym} -560 1100 0 1 {name=p19 lab=vss}

N -560 0 20 0 {lab=vdd}
N 20 0 720 0 {lab=vdd}
N 720 0 1220 0 {lab=vdd}
N 1220 0 2920 0 {lab=vdd}
N 2920 0 3220 0 {lab=vdd}
N 3220 0 3520 0 {lab=vdd}
N 3520 0 3920 0 {lab=vdd}
N 3920 0 4220 0 {lab=vdd}
N 4220 0 4580 0 {lab=vdd}
N 4580 0 4920 0 {lab=vdd}
N 4920 0 4980 0 {lab=vdd}
N 4980 0 5480 0 {lab=vdd}
N 5480 0 5620 0 {lab=vdd}
N 5620 0 5880 0 {lab=vdd}
N -560 1100 -340 1100 {lab=vss}
N -340 1100 -300 1100 {lab=vss}
N -300 1100 -80 1100 {lab=vss}
N -80 1100 20 1100 {lab=vss}
N 20 1100 100 1100 {lab=vss}
N 100 1100 320 1100 {lab=vss}
N 320 1100 500 1100 {lab=vss}
N 500 1100 640 1100 {lab=vss}
N 640 1100 720 1100 {lab=vss}
N 720 1100 780 1100 {lab=vss}
N 780 1100 860 1100 {lab=vss}
N 860 1100 1140 1100 {lab=vss}
N 1140 1100 1280 1100 {lab=vss}
N 1280 1100 1360 1100 {lab=vss}
N 1360 1100 1640 1100 {lab=vss}
N 1640 1100 1780 1100 {lab=vss}
N 1780 1100 1860 1100 {lab=vss}
N 1860 1100 2140 1100 {lab=vss}
N 2140 1100 2280 1100 {lab=vss}
N 2280 1100 2360 1100 {lab=vss}
N 2360 1100 2530 1100 {lab=vss}
N 2530 1100 2660 1100 {lab=vss}
N 2660 1100 2840 1100 {lab=vss}
N 2840 1100 2920 1100 {lab=vss}
N 2920 1100 3040 1100 {lab=vss}
N 3040 1100 3260 1100 {lab=vss}
N 3260 1100 3520 1100 {lab=vss}
N 3520 1100 3800 1100 {lab=vss}
N 3800 1100 3840 1100 {lab=vss}
N 3840 1100 3920 1100 {lab=vss}
N 3920 1100 4100 1100 {lab=vss}
N 4100 1100 4220 1100 {lab=vss}
N 4220 1100 4400 1100 {lab=vss}
N 4400 1100 4580 1100 {lab=vss}
N 4580 1100 4640 1100 {lab=vss}
N 4640 1100 4700 1100 {lab=vss}
N 4700 1100 4760 1100 {lab=vss}
N 4760 1100 4920 1100 {lab=vss}
N 4920 1100 4980 1100 {lab=vss}
N 4980 1100 5100 1100 {lab=vss}
N 5100 1100 5420 1100 {lab=vss}
N 5420 1100 5520 1100 {lab=vss}
N 5520 1100 5660 1100 {lab=vss}
N 5660 1100 5820 1100 {lab=vss}
N 5820 1100 5940 1100 {lab=vss}
N 5940 1100 6060 1100 {lab=vss}
T {not used in the pump} -560 420 0 0 0.2 0.2 {}
N -420 220 -360 220 {lab=park_sel0}
N -420 260 -360 260 {lab=park_sel1}
N -420 300 -360 300 {lab=vpark_lo}
N -420 340 -360 340 {lab=vpark_mid}
N -420 380 -360 380 {lab=vpark_hi}
N -420 100 -300 100 {lab=dnb}
N -300 100 -300 890 {lab=dnb}
N -300 950 -300 1100 {lab=vss}
C {devices/nmos_lvt.sym} 300 600 0 0 {name=N1 l=60n nfin=32}
N -420 160 -340 160 {lab=up}
N -340 160 -340 990 {lab=up}
N -340 1050 -340 1100 {lab=vss}
C {devices/nmos_lvt.sym} 700 600 0 0 {name=N2 l=60n nfin=8}

C {devices/nmos_lvt.sym} 1200 600 0 0 {name=N3 l=60n nfin=16}
T {servo bias diode} 130 250 0 0 0.2 0.2 {}
N 20 0 20 230 {lab=vdd}
N 20 260 20 230 {lab=vdd}
N 20 290 20 310 {lab=pt}
N 20 310 20 400 {lab=pt}
N 20 400 20 570 {lab=pt}
N -20 260 -20 310 {lab=pt}
N -20 310 20 310 {lab=pt}
N 20 400 100 400 {lab=pt}
N 100 60 100 400 {lab=pt}
C {lab_wire.sym} 100 400 0 0 {name=l1 lab=pt}
C {devices/nmos_lvt.sym} 1700 600 0 0 {name=N4 l=60n nfin=32}
T {servo bias, one 12.5 uA
unit from the diode} 40 650 0 0 0.2 0.2 {}
N 20 600 20 630 {lab=vss}
N 20 630 20 1100 {lab=vss}
N -200 540 -80 540 {lab=iref}
N -80 540 -20 540 {lab=iref}
N -20 540 -20 600 {lab=iref}
N -20 540 280 540 {lab=iref}
N -80 540 -80 990 {lab=iref}
N -80 1050 -80 1100 {lab=vss}
C {devices/nmos_lvt.sym} 2200 600 0 0 {name=N5 l=60n nfin=64}
C {devices/nmos_lvt.sym} 700 740 0 0 {name=N6 l=20n nfin=8}
T {diode for the 12.5 uA
unit, 60 nm and 0.4 uA per
fin for a soft knee} 330 650 0 0 0.2 0.2 {}
N 320 600 320 630 {lab=vss}
N 320 630 320 1100 {lab=vss}
N 280 540 280 600 {lab=iref}
N 280 540 320 540 {lab=iref}
N 320 540 320 570 {lab=iref}
N 320 540 680 540 {lab=iref}
N 680 540 1180 540 {lab=iref}
N 1180 540 1680 540 {lab=iref}
N 1680 540 2180 540 {lab=iref}

N 440 260 500 260 {lab=en}
N 500 260 680 260 {lab=en}
N 500 260 500 880 {lab=en}
N 500 880 680 880 {lab=en}
N 500 880 500 930 {lab=en}
N 500 990 500 1100 {lab=vss}
C {devices/nmos_lvt.sym} 1200 740 0 0 {name=N7 l=20n nfin=16}
C {devices/nmos_lvt.sym} 1700 740 0 0 {name=N8 l=20n nfin=32}
T {disable: up mirror gate to
vdd once the reference is
cut} 800 230 0 0 0.2 0.2 {}
N 720 0 720 230 {lab=vdd}
N 720 260 720 230 {lab=vdd}
N 720 290 720 320 {lab=pg}
C {devices/nmos_lvt.sym} 2200 740 0 0 {name=N9 l=20n nfin=64}
T {disable: cuts the
reference so the up
mirror gate reaches
vdd, under 1 mV drop} 380 760 0 0 0.2 0.2 {}
N 720 880 720 910 {lab=vss}
N 720 910 720 1100 {lab=vss}
N 720 810 720 850 {lab=bs}
C {devices/nmos_lvt.sym} 700 880 0 0 {name=N48 l=20n nfin=256}
T {reference diode for code
x 3.125 uA, fins for
matching} 1300 230 0 0 0.2 0.2 {}
N 1220 0 1220 230 {lab=vdd}
N 1220 260 1220 230 {lab=vdd}
N 1220 290 1220 320 {lab=pg}
N 1180 260 1180 320 {lab=pg}

C {devices/pmos_lvt.sym} 1200 260 2 1 {name=N10 l=60n nfin=128}
T {bit 0: quarter of the
diode, 3.125 uA} 880 560 0 0 0.2 0.2 {}
N 720 320 720 570 {lab=pg}
N 680 540 680 600 {lab=iref}
N 720 600 780 600 {lab=vss}
N 780 600 780 740 {lab=vss}
N 720 740 780 740 {lab=vss}
N 780 740 780 1100 {lab=vss}
N 720 630 720 670 {lab=b0}
N 720 670 720 710 {lab=b0}
N 720 670 860 670 {lab=b0}
N 860 670 860 990 {lab=b0}
N 860 1050 860 1100 {lab=vss}
C {devices/pmos_lvt.sym} 4900 260 2 1 {name=N11 l=60n nfin=512}
C {lab_wire.sym} 860 670 0 0 {name=l2 lab=b0}
C {devices/pmos_lvt.sym} 3500 260 2 1 {name=N12 l=60n nfin=128}
T {bit switch: 1 mV here is
3% of current in weak
inversion} 880 700 0 0 0.2 0.2 {}
N 590 740 640 740 {lab=icp0}
N 640 740 680 740 {lab=icp0}
N 640 740 640 890 {lab=icp0}
N 640 950 640 1100 {lab=vss}
C {devices/nmos_lvt.sym} 3500 600 0 0 {name=N13 l=60n nfin=128}
N 720 770 720 810 {lab=bs}

C {devices/nmos_lvt.sym} 4940 740 0 1 {name=N14 l=60n nfin=512}
T {bit 1: 6.25 uA} 1380 560 0 0 0.2 0.2 {}
N 1220 320 1220 570 {lab=pg}
N 1180 540 1180 600 {lab=iref}
N 1220 600 1280 600 {lab=vss}
N 1280 600 1280 740 {lab=vss}
N 1220 740 1280 740 {lab=vss}
N 1280 740 1280 1100 {lab=vss}
N 1220 630 1220 670 {lab=b1}
N 1220 670 1220 710 {lab=b1}
N 1220 670 1360 670 {lab=b1}
N 1360 670 1360 990 {lab=b1}
N 1360 1050 1360 1100 {lab=vss}
C {devices/pmos_slvt.sym} 4900 420 2 1 {name=N15 l=20n nfin=24}
C {lab_wire.sym} 1360 670 0 0 {name=l3 lab=b1}
C {devices/pmos_slvt.sym} 4500 420 2 1 {name=N16 l=20n nfin=24}
T {bit switch: 1 mV here is
3% of current in weak
inversion} 1380 700 0 0 0.2 0.2 {}
N 1090 740 1140 740 {lab=icp1}
N 1140 740 1180 740 {lab=icp1}
N 1140 740 1140 890 {lab=icp1}
N 1140 950 1140 1100 {lab=vss}
C {devices/nmos_rvt.sym} 4900 600 0 0 {name=N17 l=20n nfin=32}
N 1220 770 1220 810 {lab=bs}

C {devices/nmos_rvt.sym} 4500 600 0 0 {name=N18 l=20n nfin=32}
T {bit 2: 12.5 uA} 1880 560 0 0 0.2 0.2 {}
N 1720 320 1720 570 {lab=pg}
N 1680 540 1680 600 {lab=iref}
N 1720 600 1780 600 {lab=vss}
N 1780 600 1780 740 {lab=vss}
N 1720 740 1780 740 {lab=vss}
N 1780 740 1780 1100 {lab=vss}
N 1720 630 1720 670 {lab=b2}
N 1720 670 1720 710 {lab=b2}
N 1720 670 1860 670 {lab=b2}
N 1860 670 1860 990 {lab=b2}
N 1860 1050 1860 1100 {lab=vss}
C {capa.sym} 5100 1020 0 1 {name=Cd value=\{1p*cap_scale\} m=1}
C {lab_wire.sym} 1860 670 0 0 {name=l4 lab=b2}
C {devices/pmos_lvt.sym} 3900 260 2 1 {name=N39 l=20n nfin=4}
T {bit switch: 1 mV here is
3% of current in weak
inversion} 1880 700 0 0 0.2 0.2 {}
N 1590 740 1640 740 {lab=icp2}
N 1640 740 1680 740 {lab=icp2}
N 1640 740 1640 890 {lab=icp2}
N 1640 950 1640 1100 {lab=vss}
C {devices/nmos_lvt.sym} 3900 600 0 0 {name=N40 l=20n nfin=4}
N 1720 770 1720 810 {lab=bs}

C {devices/pmos_lvt.sym} 4200 260 2 1 {name=N41 l=20n nfin=4}
T {bit 3: 25 uA} 2380 560 0 0 0.2 0.2 {}
N 2220 320 2220 570 {lab=pg}
N 2180 540 2180 600 {lab=iref}
N 2220 600 2280 600 {lab=vss}
N 2280 600 2280 740 {lab=vss}
N 2220 740 2280 740 {lab=vss}
N 2280 740 2280 1100 {lab=vss}
N 2220 630 2220 670 {lab=b3}
N 2220 670 2220 710 {lab=b3}
N 2220 670 2360 670 {lab=b3}
N 2360 670 2360 990 {lab=b3}
N 2360 1050 2360 1100 {lab=vss}
C {devices/nmos_lvt.sym} 4200 600 0 0 {name=N42 l=20n nfin=4}
C {lab_wire.sym} 2360 670 0 0 {name=l5 lab=b3}
C {devices/pmos_lvt.sym} 5400 420 2 1 {name=N43 l=60n nfin=64}
T {bit switch: 1 mV here is
3% of current in weak
inversion} 2380 700 0 0 0.2 0.2 {}
N 2090 740 2140 740 {lab=icp3}
N 2140 740 2180 740 {lab=icp3}
N 2140 740 2140 890 {lab=icp3}
N 2140 950 2140 1100 {lab=vss}
C {devices/pmos_lvt.sym} 5800 420 2 1 {name=N44 l=60n nfin=64}
N 2220 770 2220 810 {lab=bs}

N 720 810 1220 810 {lab=bs}
N 1220 810 1720 810 {lab=bs}
N 1720 810 2220 810 {lab=bs}
N 2220 810 2530 810 {lab=bs}
N 2530 810 2530 890 {lab=bs}
N 2530 950 2530 1100 {lab=vss}
C {devices/nmos_lvt.sym} 5400 600 0 0 {name=N45 l=60n nfin=32}
C {lab_wire.sym} 2530 810 0 0 {name=l6 lab=bs}

N 720 320 1180 320 {lab=pg}
N 1180 320 1220 320 {lab=pg}
N 1220 320 1720 320 {lab=pg}
N 1720 320 2220 320 {lab=pg}
N 2220 320 2660 320 {lab=pg}
N 2660 320 3220 320 {lab=pg}
N 3220 320 3480 320 {lab=pg}
N 3480 320 4880 320 {lab=pg}
N 2660 320 2660 990 {lab=pg}
N 2660 1050 2660 1100 {lab=vss}
C {devices/nmos_lvt.sym} 5800 600 0 0 {name=N46 l=60n nfin=32}
C {lab_wire.sym} 2660 320 0 0 {name=l7 lab=pg}

N 2800 500 2840 500 {lab=ref_missing}
N 2840 500 2880 500 {lab=ref_missing}
N 2840 500 2840 890 {lab=ref_missing}
N 2840 950 2840 1100 {lab=vss}
C {devices/nmos_lvt.sym} 0 600 0 0 {name=N47 l=60n nfin=32}
C {devices/pmos_lvt.sym} 0 260 2 1 {name=N49 l=60n nfin=32}
T {ref_missing inverter, 2
fins} 3000 225 0 0 0.2 0.2 {}
N 2920 0 2920 230 {lab=vdd}
N 2920 260 2920 230 {lab=vdd}
N 2880 260 2880 500 {lab=ref_missing}
N 2880 500 2880 600 {lab=ref_missing}
N 2880 600 2880 680 {lab=ref_missing}
N 2920 290 2920 440 {lab=rmb}
N 2920 440 2920 570 {lab=rmb}
C {devices/pmos_lvt.sym} 5600 260 2 1 {name=N50 l=60n nfin=32}
T {ref_missing
inverter} 2950 700 0 0 0.2 0.2 {}
N 2920 600 2920 630 {lab=vss}
N 2920 630 2920 1100 {lab=vss}
N 2920 440 3040 440 {lab=rmb}
N 3040 440 3140 440 {lab=rmb}
N 3140 440 3140 260 {lab=rmb}
N 3140 260 3180 260 {lab=rmb}
N 3040 440 3040 990 {lab=rmb}
N 3040 1050 3040 1100 {lab=vss}
C {devices/pmos_lvt.sym} 2900 260 2 1 {name=N23 l=20n nfin=2}
C {lab_wire.sym} 3040 440 0 0 {name=l8 lab=rmb}
C {devices/nmos_lvt.sym} 2900 600 0 0 {name=N24 l=20n nfin=2}
T {ref_missing: up mirror gate
to vdd, 16 fins for a fast
kill} 3300 225 0 0 0.2 0.2 {}
N 3220 0 3220 230 {lab=vdd}
N 3220 260 3220 230 {lab=vdd}
N 3220 290 3220 320 {lab=pg}
C {devices/pmos_rvt.sym} 700 260 2 1 {name=N25 l=20n nfin=8}
T {ref_missing: down mirror
gate to vss, 16 fins for a
fast kill} 3100 720 0 0 0.2 0.2 {}
N 3260 600 3260 630 {lab=vss}
N 3260 630 3260 1100 {lab=vss}
N 2880 680 3200 680 {lab=ref_missing}
N 3200 680 3200 600 {lab=ref_missing}
N 3200 600 3220 600 {lab=ref_missing}
N 3260 520 3260 570 {lab=ng}
N 3260 520 3280 520 {lab=ng}
N 3280 520 3480 520 {lab=ng}
N 3480 520 3520 520 {lab=ng}
N 3280 140 3280 520 {lab=ng}
C {devices/pmos_lvt.sym} 3200 260 2 1 {name=N26 l=20n nfin=16}
T {feed of the down mirror,
equal to the diode} 3600 225 0 0 0.2 0.2 {}
N 3520 0 3520 230 {lab=vdd}
N 3520 260 3520 230 {lab=vdd}
N 3480 260 3480 320 {lab=pg}
N 3520 290 3520 520 {lab=ng}
N 3520 520 3520 570 {lab=ng}
C {devices/nmos_lvt.sym} 3240 600 0 0 {name=N28 l=20n nfin=16}
T {down mirror diode, same
density as the sink} 3600 580 0 0 0.2 0.2 {}
N 3520 600 3520 630 {lab=vss}
N 3520 630 3520 1100 {lab=vss}
N 3480 520 3480 600 {lab=ng}
C {lab_wire.sym} 3280 520 0 0 {name=l9 lab=ng}

N 3780 200 3840 200 {lab=upb}
N 3840 200 3880 200 {lab=upb}
N 3840 200 3840 890 {lab=upb}
N 3840 950 3840 1100 {lab=vss}
C {capa.sym} -80 1020 0 1 {name=Cw1 value=\{0.15f*cap_scale*wire_scale\} m=1}
N 3880 200 3880 260 {lab=upb}
N 3880 260 3880 600 {lab=upb}
N 3880 200 4840 200 {lab=upb}
N 4840 200 4840 420 {lab=upb}
N 4840 420 4880 420 {lab=upb}
C {capa.sym} 2660 1020 0 0 {name=Cw2 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {late up for the dummy: the
branch makes before it
breaks} 4000 225 0 0 0.2 0.2 {}
N 3920 0 3920 230 {lab=vdd}
N 3920 260 3920 230 {lab=vdd}
N 3920 290 3920 420 {lab=upl}
N 3920 420 3920 570 {lab=upl}
C {capa.sym} 860 1020 0 0 {name=Cw3 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {late up for the dummy,
4 fins for about 10 ps
into the switch gate} 3960 700 0 0 0.2 0.2 {}
N 3920 600 3920 630 {lab=vss}
N 3920 630 3920 1100 {lab=vss}
N 3920 420 4100 420 {lab=upl}
N 4100 420 4480 420 {lab=upl}
N 4100 420 4100 990 {lab=upl}
N 4100 1050 4100 1100 {lab=vss}
C {capa.sym} 1360 1020 0 0 {name=Cw4 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 4100 420 0 0 {name=l10 lab=upl}

N 3780 650 3800 650 {lab=dn}
N 3800 650 4180 650 {lab=dn}
N 4180 650 4840 650 {lab=dn}
N 4840 650 4840 600 {lab=dn}
N 4840 600 4880 600 {lab=dn}
N 3800 650 3800 990 {lab=dn}
N 3800 1050 3800 1100 {lab=vss}
C {capa.sym} 1860 1020 0 0 {name=Cw5 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {capa.sym} 2360 1020 0 0 {name=Cw6 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {late dnb for the dummy,
mirror of the up side} 4300 225 0 0 0.2 0.2 {}
N 4220 0 4220 230 {lab=vdd}
N 4220 260 4220 230 {lab=vdd}
N 4180 260 4180 600 {lab=dn}
N 4180 600 4180 650 {lab=dn}
N 4220 290 4220 500 {lab=dnl}
N 4220 500 4220 570 {lab=dnl}
C {capa.sym} 640 920 0 1 {name=Cw7 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {late dnb for the dummy,
mirror of the up side} 4240 700 0 0 0.2 0.2 {}
N 4220 600 4220 630 {lab=vss}
N 4220 630 4220 1100 {lab=vss}
N 4220 500 4400 500 {lab=dnl}
N 4400 500 4440 500 {lab=dnl}
N 4440 500 4440 600 {lab=dnl}
N 4440 600 4480 600 {lab=dnl}
N 4400 500 4400 990 {lab=dnl}
N 4400 1050 4400 1100 {lab=vss}
C {capa.sym} 1140 920 0 1 {name=Cw8 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 4400 500 0 0 {name=l11 lab=dnl}

C {capa.sym} 1640 920 0 1 {name=Cw9 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {dummy twin of the up
switch} 4600 380 0 0 0.2 0.2 {}
N 4520 420 4580 420 {lab=vdd}
N 4580 420 4580 0 {lab=vdd}
N 4520 340 4520 390 {lab=ps}
N 4520 450 4520 510 {lab=dummy}
N 4520 510 4520 570 {lab=dummy}
C {capa.sym} 2140 920 0 1 {name=Cw10 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {dummy twin of the down
switch} 4600 560 0 0 0.2 0.2 {}
N 4520 600 4580 600 {lab=vss}
N 4580 600 4580 1100 {lab=vss}
N 4520 630 4520 670 {lab=ns}
N 4520 510 4700 510 {lab=dummy}
N 4700 510 5100 510 {lab=dummy}
N 5100 510 5360 510 {lab=dummy}
N 5360 510 5360 420 {lab=dummy}
N 5360 420 5380 420 {lab=dummy}
N 4700 510 4700 990 {lab=dummy}
N 4700 1050 4700 1100 {lab=vss}
C {capa.sym} 4760 920 0 0 {name=Cw11 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 4700 510 0 0 {name=l12 lab=dummy}
N 5100 510 5100 990 {lab=dummy}
N 5100 1050 5100 1100 {lab=vss}
C {capa.sym} 5940 1020 0 0 {name=Cw12 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {dominant pole of the
current servo} 5120 920 0 0 0.2 0.2 {}

C {capa.sym} 4640 780 0 1 {name=Cw13 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {up source 4x the diode, 512 fins
for 0.7 mV of mismatch} 5120 225 0 0 0.2 0.2 {}
N 4920 0 4920 230 {lab=vdd}
N 4920 260 4920 230 {lab=vdd}
N 4880 260 4880 320 {lab=pg}
N 4920 290 4920 340 {lab=ps}
N 4920 340 4920 390 {lab=ps}
N 4520 340 4760 340 {lab=ps}
N 4760 340 4920 340 {lab=ps}
N 4760 340 4760 890 {lab=ps}
N 4760 950 4760 1100 {lab=vss}
C {capa.sym} 6060 920 0 0 {name=Cw14 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 4760 340 0 0 {name=l13 lab=ps}
C {capa.sym} 3840 920 0 1 {name=Cw15 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {up switch, slvt for drive with
only 0.35 V on its gate} 5120 380 0 0 0.2 0.2 {}
N 4920 420 4980 420 {lab=vdd}
N 4980 420 4980 0 {lab=vdd}
N 4920 450 4920 480 {lab=vctrl1}
N 4920 480 4920 570 {lab=vctrl1}
C {capa.sym} 4700 1020 0 0 {name=Cw16 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {down switch, rvt so it turns on as
late as the slower PMOS side} 5120 560 0 0 0.2 0.2 {}
N 4920 600 4980 600 {lab=vss}
N 4980 600 4980 1100 {lab=vss}
N 4920 630 4920 670 {lab=ns}
N 4920 670 4920 710 {lab=ns}
N 4520 670 4640 670 {lab=ns}
N 4640 670 4920 670 {lab=ns}
N 4640 670 4640 750 {lab=ns}
N 4640 810 4640 1100 {lab=vss}
C {capa.sym} -340 1020 0 1 {name=Cw17 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 4640 670 0 0 {name=l14 lab=ns}
C {capa.sym} 3800 1020 0 1 {name=Cw18 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {down sink 4x the diode, trimmed to
the up current by the servo} 5120 760 0 0 0.2 0.2 {}
N 4920 740 4920 770 {lab=vss}
N 4920 770 4920 1100 {lab=vss}
N 4960 740 5040 740 {lab=ng}
N 5040 140 5040 740 {lab=ng}

C {capa.sym} -300 920 0 0 {name=Cw19 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {servo input pair, PMOS so
its output can sit at the
down mirror gate} 5540 400 0 0 0.2 0.2 {}
N 5420 420 5480 420 {lab=vdd}
N 5480 420 5480 0 {lab=vdd}
C {capa.sym} 500 960 0 1 {name=Cw21 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {servo tail, stays on when
disabled so the dummy keeps
following vctrl} 5680 225 0 0 0.2 0.2 {}
N 5620 0 5620 230 {lab=vdd}
N 5620 260 5620 230 {lab=vdd}
N 5580 60 5580 260 {lab=pt}
N 5620 290 5620 350 {lab=ft}
N 5420 350 5520 350 {lab=ft}
N 5520 350 5620 350 {lab=ft}
N 5620 350 5820 350 {lab=ft}
N 5420 350 5420 390 {lab=ft}
N 5820 350 5820 390 {lab=ft}
N 5520 350 5520 890 {lab=ft}
N 5520 950 5520 1100 {lab=vss}
C {capa.sym} 3040 1020 0 0 {name=Cw22 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 5520 350 0 0 {name=l15 lab=ft}
C {capa.sym} 2840 920 0 1 {name=Cw23 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {servo input pair, 64 fins
for 2.7 mV of offset} 5960 380 0 0 0.2 0.2 {}
N 5820 420 5880 420 {lab=vdd}
N 5880 420 5880 0 {lab=vdd}
N 5740 420 5780 420 {lab=vctrl1}
N 5740 480 5740 420 {lab=vctrl1}
C {capa.sym} 4100 1020 0 1 {name=Cw34 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {servo load mirror} 5540 650 0 0 0.2 0.2 {}
N 5420 600 5420 630 {lab=vss}
N 5420 630 5420 1100 {lab=vss}
N 5420 450 5420 520 {lab=fa}
N 5420 520 5420 570 {lab=fa}
N 5380 600 5380 520 {lab=fa}
N 5380 520 5420 520 {lab=fa}
N 5420 520 5660 520 {lab=fa}
N 5660 520 5760 520 {lab=fa}
N 5760 520 5760 600 {lab=fa}
N 5760 600 5780 600 {lab=fa}
N 5660 520 5660 750 {lab=fa}
N 5660 810 5660 1100 {lab=vss}
C {capa.sym} 4400 1020 0 0 {name=Cw35 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 5660 520 0 0 {name=l16 lab=fa}
C {capa.sym} 5660 780 0 1 {name=Cw36 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {servo load mirror, trims the
down mirror current} 5960 580 0 0 0.2 0.2 {}
N 5820 600 5820 630 {lab=vss}
N 5820 630 5820 1100 {lab=vss}
N 5820 450 5820 540 {lab=ng}
N 5820 540 5820 570 {lab=ng}
N 5820 540 5940 540 {lab=ng}
N 5940 140 5940 540 {lab=ng}
N 5940 540 5940 990 {lab=ng}
N 5940 1050 5940 1100 {lab=vss}
C {capa.sym} 5520 920 0 1 {name=Cw37 value=\{0.15f*cap_scale*wire_scale\} m=1}
N 3280 140 5040 140 {lab=ng}
N 5040 140 5940 140 {lab=ng}
N 4920 480 5740 480 {lab=vctrl1}
N 5740 480 6060 480 {lab=vctrl1}
N 6060 480 6200 480 {lab=vctrl1}
N 6060 480 6060 890 {lab=vctrl1}
N 6060 950 6060 1100 {lab=vss}
C {capa.sym} 2530 920 0 1 {name=Cw38 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 5940 140 0 0 {name=l17 lab=ng}
N 100 60 5580 60 {lab=pt}
N 100 400 100 990 {lab=pt}
N 100 1050 100 1100 {lab=vss}
C {capa.sym} 100 1020 0 0 {name=Cw39 value=\{0.15f*cap_scale*wire_scale\} m=1}
