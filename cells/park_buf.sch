v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -220 180 0 1 {name=p1 lab=park_sel0}
C {iopin.sym} -220 160 0 1 {name=p2 lab=park_sel1}
C {iopin.sym} 1690 640 0 1 {name=p3 lab=vpark_lo}
C {iopin.sym} 2110 640 0 1 {name=p4 lab=vpark_mid}
C {iopin.sym} 2530 640 0 1 {name=p5 lab=vpark_hi}
C {iopin.sym} 2980 600 0 1 {name=p6 lab=vbn_cml}
C {iopin.sym} 5700 510 0 0 {name=p7 lab=vctrl1}
C {iopin.sym} -260 0 0 1 {name=p8 lab=vdd}
C {iopin.sym} -260 960 0 1 {name=p9 lab=vss}
N -260 0 120 0 {lab=vdd}
N 120 0 420 0 {lab=vdd}
N 420 0 820 0 {lab=vdd}
N 820 0 1420 0 {lab=vdd}
N 1420 0 2660 0 {lab=vdd}
N 2660 0 3120 0 {lab=vdd}
N 3120 0 3420 0 {lab=vdd}
N 3420 0 3680 0 {lab=vdd}
N 3680 0 3820 0 {lab=vdd}
N 3820 0 4080 0 {lab=vdd}
N 4080 0 4720 0 {lab=vdd}
N 4720 0 5520 0 {lab=vdd}
N -260 960 -180 960 {lab=vss}
N -180 960 20 960 {lab=vss}
N 20 960 120 960 {lab=vss}
N 120 960 220 960 {lab=vss}
N 220 960 420 960 {lab=vss}
N 420 960 520 960 {lab=vss}
N 520 960 820 960 {lab=vss}
N 820 960 920 960 {lab=vss}
N 920 960 1100 960 {lab=vss}
N 1100 960 1200 960 {lab=vss}
N 1200 960 1420 960 {lab=vss}
N 1420 960 1500 960 {lab=vss}
N 1500 960 1820 960 {lab=vss}
N 1820 960 1980 960 {lab=vss}
N 1980 960 2240 960 {lab=vss}
N 2240 960 2400 960 {lab=vss}
N 2400 960 2800 960 {lab=vss}
N 2800 960 2860 960 {lab=vss}
N 2860 960 3040 960 {lab=vss}
N 3040 960 3120 960 {lab=vss}
N 3120 960 3360 960 {lab=vss}
N 3360 960 3500 960 {lab=vss}
N 3500 960 3620 960 {lab=vss}
N 3620 960 3720 960 {lab=vss}
N 3720 960 3900 960 {lab=vss}
N 3900 960 4020 960 {lab=vss}
N 4020 960 4120 960 {lab=vss}
N 4120 960 4300 960 {lab=vss}
N 4300 960 4490 960 {lab=vss}
N 4490 960 4720 960 {lab=vss}
N 4720 960 5220 960 {lab=vss}
N 5220 960 5300 960 {lab=vss}
N 5300 960 5580 960 {lab=vss}

N -220 180 20 180 {lab=park_sel0}
N 20 180 80 180 {lab=park_sel0}
N 80 180 740 180 {lab=park_sel0}
N 740 180 780 180 {lab=park_sel0}
N 780 180 1720 180 {lab=park_sel0}
N 20 180 20 850 {lab=park_sel0}
N 20 910 20 960 {lab=vss}
C {capa.sym} 20 880 0 1 {name=Cw_park_sel0 value=\{0.15f*cap_scale*wire_scale\} m=1}
N -220 160 -180 160 {lab=park_sel1}
N -180 160 380 160 {lab=park_sel1}
N 380 160 760 160 {lab=park_sel1}
N 760 160 1180 160 {lab=park_sel1}
N 1180 160 2110 160 {lab=park_sel1}
N -180 160 -180 850 {lab=park_sel1}
N -180 910 -180 960 {lab=vss}
C {capa.sym} -180 880 0 1 {name=Cw_park_sel1 value=\{0.15f*cap_scale*wire_scale\} m=1}

C {devices/pmos_lvt.sym} 100 260 2 1 {name=N1 l=20n nfin=1}
T {1 fin: select decode} 240 240 0 0 0.2 0.2 {}
N 120 0 120 230 {lab=vdd}
N 120 260 120 230 {lab=vdd}
N 120 290 120 430 {lab=sel0_b}
N 120 430 120 570 {lab=sel0_b}
C {devices/nmos_lvt.sym} 100 600 0 0 {name=N2 l=20n nfin=1}
T {1 fin: as N1} 240 585 0 0 0.2 0.2 {}
N 120 600 120 630 {lab=vss}
N 120 630 120 960 {lab=vss}
N 80 180 80 260 {lab=park_sel0}
N 80 260 80 600 {lab=park_sel0}
N 120 430 220 430 {lab=sel0_b}
N 220 130 220 430 {lab=sel0_b}
N 220 430 220 850 {lab=sel0_b}
N 220 910 220 960 {lab=vss}
C {capa.sym} 220 880 0 0 {name=Cw_sel0_b value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 220 130 0 0 {name=l1 lab=sel0_b}
N 220 130 2140 130 {lab=sel0_b}
N 2140 130 2560 130 {lab=sel0_b}

C {devices/pmos_lvt.sym} 400 260 2 1 {name=N3 l=20n nfin=1}
T {1 fin: select decode} 540 240 0 0 0.2 0.2 {}
N 420 0 420 230 {lab=vdd}
N 420 260 420 230 {lab=vdd}
N 420 290 420 430 {lab=sel1_b}
N 420 430 420 570 {lab=sel1_b}
C {devices/nmos_lvt.sym} 400 600 0 0 {name=N4 l=20n nfin=1}
T {1 fin: as N3} 540 585 0 0 0.2 0.2 {}
N 420 600 420 630 {lab=vss}
N 420 630 420 960 {lab=vss}
N 380 160 380 260 {lab=park_sel1}
N 380 260 380 600 {lab=park_sel1}
N 420 430 520 430 {lab=sel1_b}
N 520 110 520 430 {lab=sel1_b}
N 520 430 520 850 {lab=sel1_b}
N 520 910 520 960 {lab=vss}
C {capa.sym} 520 880 0 0 {name=Cw_sel1_b value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 520 110 0 0 {name=l2 lab=sel1_b}
N 520 110 1690 110 {lab=sel1_b}
N 1690 110 2530 110 {lab=sel1_b}

C {devices/pmos_lvt.sym} 800 260 2 1 {name=N5 l=20n nfin=1}
T {1 fin: NOR of the
selects, the buffer runs
for any level} 900 240 0 0 0.2 0.2 {}
N 820 0 820 230 {lab=vdd}
N 820 260 820 230 {lab=vdd}
N 780 180 780 260 {lab=park_sel0}
N 820 290 820 340 {lab=nor_mid}
N 820 340 820 390 {lab=nor_mid}
N 820 340 920 340 {lab=nor_mid}
N 920 340 920 850 {lab=nor_mid}
N 920 910 920 960 {lab=vss}
C {capa.sym} 920 880 0 0 {name=Cw_nor_mid value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 920 340 0 0 {name=l3 lab=nor_mid}
C {devices/pmos_lvt.sym} 800 420 2 1 {name=N6 l=20n nfin=1}
T {1 fin: stacked with N5} 940 400 0 0 0.2 0.2 {}
N 820 420 880 420 {lab=vdd}
N 880 420 880 260 {lab=vdd}
N 880 260 820 260 {lab=vdd}
N 780 420 760 420 {lab=park_sel1}
N 760 160 760 420 {lab=park_sel1}
N 820 450 820 510 {lab=on_b}
N 820 510 820 570 {lab=on_b}
C {devices/nmos_lvt.sym} 800 600 0 0 {name=N7 l=20n nfin=1}
T {1 fin: NOR pull-down} 940 650 0 0 0.2 0.2 {}
N 820 600 820 630 {lab=vss}
N 820 630 820 960 {lab=vss}
N 780 600 740 600 {lab=park_sel0}
N 740 180 740 600 {lab=park_sel0}
C {devices/nmos_lvt.sym} 1120 600 0 1 {name=N8 l=20n nfin=1}
T {1 fin: NOR pull-down} 1210 560 0 0 0.2 0.2 {}
N 1100 600 1100 630 {lab=vss}
N 1100 630 1100 960 {lab=vss}
N 1140 600 1180 600 {lab=park_sel1}
N 1180 160 1180 600 {lab=park_sel1}
N 820 510 1100 510 {lab=on_b}
N 1100 510 1100 570 {lab=on_b}
N 1100 510 1200 510 {lab=on_b}
N 1200 510 1380 510 {lab=on_b}
N 1200 510 1200 850 {lab=on_b}
N 1200 910 1200 960 {lab=vss}
C {capa.sym} 1200 880 0 0 {name=Cw_on_b value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 1200 510 0 0 {name=l4 lab=on_b}

C {devices/pmos_lvt.sym} 1400 260 2 1 {name=N9 l=20n nfin=1}
T {1 fin: enable} 1520 240 0 0 0.2 0.2 {}
N 1420 0 1420 230 {lab=vdd}
N 1420 260 1420 230 {lab=vdd}
N 1420 290 1420 430 {lab=on}
N 1420 430 1420 570 {lab=on}
C {devices/nmos_lvt.sym} 1400 600 0 0 {name=N10 l=20n nfin=1}
T {1 fin: as N9} 1520 585 0 0 0.2 0.2 {}
N 1420 600 1420 630 {lab=vss}
N 1420 630 1420 960 {lab=vss}
N 1380 70 1380 260 {lab=on_b}
N 1380 260 1380 510 {lab=on_b}
N 1380 510 1380 600 {lab=on_b}
N 1420 430 1500 430 {lab=on}
N 1500 50 1500 430 {lab=on}
N 1500 430 1500 850 {lab=on}
N 1500 910 1500 960 {lab=vss}
C {capa.sym} 1500 880 0 0 {name=Cw_on value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 1500 50 0 0 {name=l5 lab=on}
N 1500 50 3060 50 {lab=on}
N 3060 50 3380 50 {lab=on}
N 3380 50 4600 50 {lab=on}
N 4600 50 5460 50 {lab=on}
N 1380 70 4240 70 {lab=on_b}
N 4240 70 4640 70 {lab=on_b}
N 4640 70 5160 70 {lab=on_b}

C {devices/nmos_rvt.sym} 1740 420 0 0 {name=N11 l=20n nfin=2}
T {2 fins: vpark_lo for 01,
into a gate, so no DC
current and no ladder
error} 1840 395 0 0 0.2 0.2 {}
N 1720 180 1720 420 {lab=park_sel0}
N 1760 390 1760 340 {lab=target}
N 1760 420 1820 420 {lab=vss}
N 1820 420 1820 560 {lab=vss}
N 1760 450 1760 490 {lab=pick_lo}
N 1760 490 1760 530 {lab=pick_lo}
N 1760 490 1980 490 {lab=pick_lo}
N 1980 490 1980 850 {lab=pick_lo}
N 1980 910 1980 960 {lab=vss}
C {capa.sym} 1980 880 0 0 {name=Cw_pick_lo value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 1980 490 0 0 {name=l6 lab=pick_lo}
C {devices/nmos_rvt.sym} 1740 560 0 0 {name=N12 l=20n nfin=2}
T {2 fins: stacked with N11} 1840 540 0 0 0.2 0.2 {}
N 1690 110 1690 560 {lab=sel1_b}
N 1690 560 1720 560 {lab=sel1_b}
N 1760 560 1820 560 {lab=vss}
N 1820 560 1820 960 {lab=vss}
N 1760 590 1760 640 {lab=vpark_lo}
N 1690 640 1760 640 {lab=vpark_lo}

C {devices/nmos_lvt.sym} 2160 420 0 0 {name=N13 l=20n nfin=2}
T {2 fins: vpark_mid for 10} 2260 395 0 0 0.2 0.2 {}
N 2140 130 2140 420 {lab=sel0_b}
N 2180 390 2180 340 {lab=target}
N 2180 420 2240 420 {lab=vss}
N 2240 420 2240 560 {lab=vss}
N 2180 450 2180 490 {lab=pick_mid}
N 2180 490 2180 530 {lab=pick_mid}
N 2180 490 2400 490 {lab=pick_mid}
N 2400 490 2400 850 {lab=pick_mid}
N 2400 910 2400 960 {lab=vss}
C {capa.sym} 2400 880 0 0 {name=Cw_pick_mid value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 2400 490 0 0 {name=l7 lab=pick_mid}
C {devices/nmos_lvt.sym} 2160 560 0 0 {name=N14 l=20n nfin=2}
T {2 fins: stacked with N13} 2260 540 0 0 0.2 0.2 {}
N 2110 160 2110 560 {lab=park_sel1}
N 2110 560 2140 560 {lab=park_sel1}
N 2180 560 2240 560 {lab=vss}
N 2240 560 2240 960 {lab=vss}
N 2180 590 2180 640 {lab=vpark_mid}
N 2110 640 2180 640 {lab=vpark_mid}

C {devices/pmos_rvt.sym} 2580 420 0 0 {name=N15 l=20n nfin=2}
T {2 fins: vpark_hi for 11,
pmos for the higher level} 2680 395 0 0 0.2 0.2 {}
N 2560 130 2560 420 {lab=sel0_b}
N 2600 390 2600 340 {lab=target}
N 2600 420 2660 420 {lab=vdd}
N 2660 420 2660 0 {lab=vdd}
N 2600 450 2600 490 {lab=pick_hi}
N 2600 490 2600 530 {lab=pick_hi}
N 2600 490 2800 490 {lab=pick_hi}
N 2800 490 2800 850 {lab=pick_hi}
N 2800 910 2800 960 {lab=vss}
C {capa.sym} 2800 880 0 1 {name=Cw_pick_hi value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 2800 490 0 0 {name=l8 lab=pick_hi}
C {devices/pmos_rvt.sym} 2580 560 0 0 {name=N16 l=20n nfin=2}
T {2 fins: stacked with N15} 2680 540 0 0 0.2 0.2 {}
N 2530 110 2530 560 {lab=sel1_b}
N 2530 560 2560 560 {lab=sel1_b}
N 2600 560 2660 560 {lab=vdd}
N 2660 560 2660 420 {lab=vdd}
N 2600 590 2600 640 {lab=vpark_hi}
N 2530 640 2600 640 {lab=vpark_hi}

N 1760 340 2180 340 {lab=target}
N 2180 340 2600 340 {lab=target}
N 2600 340 2860 340 {lab=target}
N 2860 340 2860 480 {lab=target}
N 2860 480 3940 480 {lab=target}
N 3940 480 3940 420 {lab=target}
N 3940 420 3980 420 {lab=target}
N 2860 480 2860 850 {lab=target}
N 2860 910 2860 960 {lab=vss}
C {capa.sym} 2860 880 0 0 {name=Cw_target value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 2860 340 0 0 {name=l9 lab=target}

N 2980 600 3040 600 {lab=vbn_cml}
N 3040 600 3080 600 {lab=vbn_cml}
N 3040 600 3040 750 {lab=vbn_cml}
N 3040 810 3040 960 {lab=vss}
C {capa.sym} 3040 780 0 1 {name=C2 value=\{20f*cap_scale\} m=1}
T {decouples the shared bias
line from the switch-on
step} 2880 640 0 0 0.2 0.2 {}

C {devices/pmos_lvt.sym} 3100 260 2 1 {name=N19 l=60n nfin=8}
T {8 fins, 60 nm: diode for
the tail and the output
source} 3200 240 0 0 0.2 0.2 {}
N 3120 0 3120 230 {lab=vdd}
N 3120 260 3120 230 {lab=vdd}
N 3120 290 3120 310 {lab=bias_p}
N 3120 310 3120 570 {lab=bias_p}
N 3080 260 3080 310 {lab=bias_p}
N 3080 310 3120 310 {lab=bias_p}
C {devices/nmos_lvt.sym} 3100 600 0 0 {name=N17 l=40n nfin=4}
T {4 fins, 40 nm: copies the
12.5 uA unit of the
vbn_cml diode} 3200 580 0 0 0.2 0.2 {}
N 3120 600 3180 600 {lab=vss}
N 3180 600 3180 740 {lab=vss}
N 3180 740 3120 740 {lab=vss}
N 3120 630 3120 670 {lab=feed}
N 3120 670 3120 710 {lab=feed}
N 3120 670 3360 670 {lab=feed}
N 3360 670 3360 850 {lab=feed}
N 3360 910 3360 960 {lab=vss}
C {capa.sym} 3360 880 0 1 {name=Cw_feed value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 3360 670 0 0 {name=l10 lab=feed}
C {devices/nmos_lvt.sym} 3100 740 0 0 {name=N18 l=20n nfin=4}
T {4 fins: cuts the copy when
the park is off, vbn_cml
itself is never switched} 3200 720 0 0 0.2 0.2 {}
N 3120 740 3120 770 {lab=vss}
N 3120 770 3120 960 {lab=vss}
N 3060 50 3060 740 {lab=on}
N 3060 740 3080 740 {lab=on}
C {devices/pmos_lvt.sym} 3400 260 2 1 {name=N20 l=20n nfin=2}
T {2 fins: holds the pmos
bias at vdd when off} 3430 370 0 0 0.2 0.2 {}
N 3420 0 3420 230 {lab=vdd}
N 3420 260 3420 230 {lab=vdd}
N 3420 290 3420 310 {lab=bias_p}
N 3380 50 3380 260 {lab=on}
N 3120 310 3420 310 {lab=bias_p}
N 3420 310 3500 310 {lab=bias_p}
N 3500 310 3780 310 {lab=bias_p}
N 3780 310 4680 310 {lab=bias_p}
N 3500 310 3500 750 {lab=bias_p}
N 3500 810 3500 960 {lab=vss}
C {capa.sym} 3500 780 0 1 {name=Cw_bias_p value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 3500 310 0 0 {name=l11 lab=bias_p}

C {devices/pmos_lvt.sym} 3800 260 2 1 {name=N21 l=60n nfin=16}
T {16 fins, 60 nm: 25 uA tail} 3900 240 0 0 0.2 0.2 {}
N 3820 0 3820 230 {lab=vdd}
N 3820 260 3820 230 {lab=vdd}
N 3780 260 3780 310 {lab=bias_p}
N 3820 290 3820 350 {lab=tail}
N 3620 350 3720 350 {lab=tail}
N 3720 350 3820 350 {lab=tail}
N 3820 350 4020 350 {lab=tail}
N 3620 350 3620 390 {lab=tail}
N 4020 350 4020 390 {lab=tail}
N 3720 350 3720 750 {lab=tail}
N 3720 810 3720 960 {lab=vss}
C {capa.sym} 3720 780 0 0 {name=Cw_tail value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 3720 350 0 0 {name=l12 lab=tail}
C {devices/pmos_slvt.sym} 3600 420 2 1 {name=N22 l=80n nfin=16}
T {16 fins, 80 nm: feedback input on the
diode side; super-low vt keeps about
0.15 V across the tail at the top park
level at ss} 3140 380 0 0 0.2 0.2 {}
N 3620 420 3680 420 {lab=vdd}
N 3680 420 3680 0 {lab=vdd}
N 3560 200 3560 420 {lab=vctrl1}
N 3560 420 3580 420 {lab=vctrl1}
C {devices/pmos_slvt.sym} 4000 420 2 1 {name=N23 l=80n nfin=16}
T {16 fins, 80 nm: as N22,
input from the selected
level} 4100 395 0 0 0.2 0.2 {}
N 4020 420 4080 420 {lab=vdd}
N 4080 420 4080 0 {lab=vdd}
N 3620 450 3620 520 {lab=mirror}
N 3620 520 3620 570 {lab=mirror}
N 4020 450 4020 540 {lab=drive}
N 4020 540 4020 570 {lab=drive}
C {devices/nmos_slvt.sym} 3600 600 0 0 {name=N24 l=60n nfin=8}
T {8 fins, 60 nm: super-low vt
diode so that the pair keeps
0.1 V at the 0.17 V level
at ss} 3740 640 0 0 0.2 0.2 {}
N 3620 600 3620 630 {lab=vss}
N 3620 630 3620 960 {lab=vss}
N 3580 600 3580 520 {lab=mirror}
N 3580 520 3620 520 {lab=mirror}
N 3620 520 3900 520 {lab=mirror}
N 3900 520 3960 520 {lab=mirror}
N 3960 520 3960 600 {lab=mirror}
N 3960 600 3980 600 {lab=mirror}
N 3900 520 3900 850 {lab=mirror}
N 3900 910 3900 960 {lab=vss}
C {capa.sym} 3900 880 0 1 {name=Cw_mirror value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 3900 520 0 0 {name=l13 lab=mirror}
C {devices/nmos_slvt.sym} 4000 600 0 0 {name=N25 l=60n nfin=8}
T {8 fins, 60 nm: as N24} 4140 660 0 0 0.2 0.2 {}
N 4020 600 4020 630 {lab=vss}
N 4020 630 4020 960 {lab=vss}
N 4020 540 4120 540 {lab=drive}
N 4120 540 4300 540 {lab=drive}
N 4300 540 4300 570 {lab=drive}
N 4300 540 4380 540 {lab=drive}
N 4380 540 4410 540 {lab=drive}
N 4120 540 4120 850 {lab=drive}
N 4120 910 4120 960 {lab=vss}
C {capa.sym} 4120 880 0 0 {name=Cw_drive value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 4120 540 0 0 {name=l14 lab=drive}
C {devices/nmos_lvt.sym} 4280 600 0 0 {name=N26 l=20n nfin=2}
T {2 fins: holds the pull-down
gate low when off} 4140 720 0 0 0.2 0.2 {}
N 4300 600 4300 630 {lab=vss}
N 4300 630 4300 960 {lab=vss}
N 4240 70 4240 600 {lab=on_b}
N 4240 600 4260 600 {lab=on_b}


C {res.sym} 4440 540 3 0 {name=R1 value=\{1k*res_scale\} m=1}
T {nulling resistor
in series with C1} 4390 570 0 0 0.2 0.2 {}
N 4470 540 4490 540 {lab=comp}
N 4490 540 4520 540 {lab=comp}
N 4490 540 4490 850 {lab=comp}
N 4490 910 4490 960 {lab=vss}
C {lab_wire.sym} 4490 540 0 0 {name=l17 lab=comp}
C {capa.sym} 4490 880 0 0 {name=Cw_comp value=\{0.15f*cap_scale*wire_scale\} m=1}
C {capa.sym} 4550 540 3 0 {name=C1 value=\{0.3p*cap_scale\} m=1}
T {Miller
compensation
around the output
stage} 4390 615 0 0 0.2 0.2 {}
N 4580 540 4720 540 {lab=vctrl1}
N 4380 540 4380 740 {lab=drive}
N 4380 740 4680 740 {lab=drive}

C {devices/pmos_lvt.sym} 4700 260 2 1 {name=N27 l=60n nfin=768}
T {768 fins, 60 nm: class A source,
96 times the diode, so it meets
N30 at zero input} 4800 225 0 0 0.2 0.2 {}
N 4720 0 4720 230 {lab=vdd}
N 4720 260 4720 230 {lab=vdd}
N 4680 260 4680 310 {lab=bias_p}
N 4720 290 4720 340 {lab=pull_up}
N 4720 340 4720 390 {lab=pull_up}
N 4720 340 5220 340 {lab=pull_up}
N 5220 340 5300 340 {lab=pull_up}
N 5300 340 5300 850 {lab=pull_up}
N 5300 910 5300 960 {lab=vss}
C {capa.sym} 5300 880 0 0 {name=Cw_pull_up value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 5220 340 0 0 {name=l15 lab=pull_up}
C {devices/pmos_rvt.sym} 4700 420 2 1 {name=N28 l=20n nfin=128}
T {128 fins: output switch,
regular vt for low leakage} 4800 380 0 0 0.2 0.2 {}
N 4720 420 4780 420 {lab=vdd}
N 4780 420 4780 260 {lab=vdd}
N 4780 260 4720 260 {lab=vdd}
N 4640 70 4640 420 {lab=on_b}
N 4640 420 4680 420 {lab=on_b}
N 4720 450 4720 510 {lab=vctrl1}
N 4720 510 4720 540 {lab=vctrl1}
N 4720 540 4720 570 {lab=vctrl1}
C {devices/nmos_rvt.sym} 4700 600 0 0 {name=N29 l=20n nfin=512}
T {512 fins: output switch,
0.03 V drop at the lowest
level} 4800 590 0 0 0.2 0.2 {}
N 4720 600 4780 600 {lab=vss}
N 4780 600 4780 740 {lab=vss}
N 4780 740 4720 740 {lab=vss}
N 4600 50 4600 600 {lab=on}
N 4600 600 4680 600 {lab=on}
N 4720 630 4720 670 {lab=pull_down}
N 4720 670 4720 710 {lab=pull_down}
N 4720 670 5520 670 {lab=pull_down}
N 5520 670 5580 670 {lab=pull_down}
N 5580 670 5580 850 {lab=pull_down}
N 5580 910 5580 960 {lab=vss}
C {capa.sym} 5580 880 0 0 {name=Cw_pull_down value=\{0.15f*cap_scale*wire_scale\} m=1}
C {lab_wire.sym} 5580 670 0 0 {name=l16 lab=pull_down}
C {devices/nmos_slvt.sym} 4700 740 0 0 {name=N30 l=60n nfin=768}
T {768 fins, 60 nm: 96 times the mirror;
sinks the 150 uA that C1 returns at
the lowest level at ss} 4800 760 0 0 0.2 0.2 {}
N 4720 740 4720 770 {lab=vss}
N 4720 770 4720 960 {lab=vss}

C {devices/nmos_lvt.sym} 5200 420 0 0 {name=N31 l=20n nfin=2}
T {2 fins: pulls the switch's inner node low
when off, so N28 is reverse biased and
vctrl1 sees under 3 nA at 125 C} 5240 225 0 0 0.2 0.2 {}
N 5220 340 5220 390 {lab=pull_up}
N 5220 420 5220 450 {lab=vss}
N 5220 450 5220 960 {lab=vss}
N 5160 70 5160 420 {lab=on_b}
N 5160 420 5180 420 {lab=on_b}
C {devices/pmos_lvt.sym} 5500 600 2 1 {name=N32 l=20n nfin=2}
T {2 fins: as N31 for N29} 5590 585 0 0 0.2 0.2 {}
N 5520 0 5520 570 {lab=vdd}
N 5520 600 5520 570 {lab=vdd}
N 5520 630 5520 670 {lab=pull_down}
N 5460 50 5460 600 {lab=on}
N 5460 600 5480 600 {lab=on}
N 4720 510 5640 510 {lab=vctrl1}
N 5640 510 5700 510 {lab=vctrl1}
N 5640 200 5640 510 {lab=vctrl1}
N 3560 200 5640 200 {lab=vctrl1}
