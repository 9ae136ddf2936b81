v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 260 0 1 {name=p1 lab=en}
C {iopin.sym} 3900 130 0 0 {name=p2 lab=iref}
C {iopin.sym} 4540 450 0 0 {name=p3 lab=vpark_lo}
C {iopin.sym} 4540 310 0 0 {name=p4 lab=vpark_mid}
C {iopin.sym} 4540 170 0 0 {name=p5 lab=vpark_hi}
C {iopin.sym} 3720 230 0 0 {name=p6 lab=vbn_cml}
C {iopin.sym} -140 0 0 1 {name=p7 lab=vdd}
C {iopin.sym} -140 680 0 1 {name=p8 lab=vss}
N -140 0 120 0 {lab=vdd}
N 120 0 660 0 {lab=vdd}
N 660 0 1000 0 {lab=vdd}
N 1000 0 1340 0 {lab=vdd}
N 1340 0 1780 0 {lab=vdd}
N 1780 0 2180 0 {lab=vdd}
N 2180 0 2580 0 {lab=vdd}
N 2580 0 2920 0 {lab=vdd}
N 2920 0 3260 0 {lab=vdd}
N 3260 0 3600 0 {lab=vdd}
N 3600 0 4400 0 {lab=vdd}
N -140 680 -40 680 {lab=vss}
N -40 680 120 680 {lab=vss}
N 120 680 300 680 {lab=vss}
N 300 680 340 680 {lab=vss}
N 340 680 440 680 {lab=vss}
N 440 680 660 680 {lab=vss}
N 660 680 920 680 {lab=vss}
N 920 680 1000 680 {lab=vss}
N 1000 680 1170 680 {lab=vss}
N 1170 680 1340 680 {lab=vss}
N 1340 680 1500 680 {lab=vss}
N 1500 680 1700 680 {lab=vss}
N 1700 680 1780 680 {lab=vss}
N 1780 680 2050 680 {lab=vss}
N 2050 680 2180 680 {lab=vss}
N 2180 680 2440 680 {lab=vss}
N 2440 680 2920 680 {lab=vss}
N 2920 680 3170 680 {lab=vss}
N 3170 680 3840 680 {lab=vss}
N 3840 680 4000 680 {lab=vss}
N 4000 680 4100 680 {lab=vss}
N 4100 680 4200 680 {lab=vss}
N 4200 680 4400 680 {lab=vss}

C {devices/nmos_lvt.sym} 980 300 0 0 {name=N1 l=40n nfin=4}
T {disable pull-up of the
mirror gate} 200 55 0 0 0.2 0.2 {}
N 120 0 120 50 {lab=vdd}
N 120 80 120 50 {lab=vdd}
N 120 110 120 150 {lab=pg}
N 120 150 120 270 {lab=pg}
C {devices/nmos_lvt.sym} 1320 300 0 0 {name=N2 l=40n nfin=32}
T {start-up kick pulls the
mirror gate down while ng
is low} 200 170 0 0 0.2 0.2 {}
N 120 300 340 300 {lab=vss}
N 340 300 340 680 {lab=vss}
N 120 330 120 370 {lab=sx}
N 120 370 120 410 {lab=sx}
N 120 370 300 370 {lab=sx}
N 300 370 300 550 {lab=sx}
N 300 610 300 680 {lab=vss}
C {devices/pmos_lvt.sym} 1320 80 2 1 {name=N3 l=40n nfin=8}
C {lab_wire.sym} 300 370 0 0 {name=l3 lab=sx}
C {devices/pmos_lvt.sym} 980 80 2 1 {name=N4 l=40n nfin=8}
T {keeps the kick off while
the bias is disabled} 150 478 0 0 0.2 0.2 {}
N 120 440 120 470 {lab=vss}
N 120 470 120 680 {lab=vss}
N 20 80 80 80 {lab=en}
N 20 440 80 440 {lab=en}
N 20 80 20 260 {lab=en}
N 20 260 20 440 {lab=en}
N -100 260 -40 260 {lab=en}
N -40 260 20 260 {lab=en}
N -40 260 -40 550 {lab=en}
N -40 610 -40 680 {lab=vss}
C {res.sym} 1340 440 0 1 {name=Rb value=\{15k*res_scale\} m=1}
N 80 240 80 300 {lab=xs}
N 80 240 440 240 {lab=xs}
N 440 240 660 240 {lab=xs}
N 440 240 440 550 {lab=xs}
N 440 610 440 680 {lab=vss}
C {devices/pmos_rvt.sym} 640 80 2 1 {name=N6 l=400n nfin=1}
C {lab_wire.sym} 440 240 0 0 {name=l4 lab=xs}

C {devices/nmos_lvt.sym} 640 300 0 0 {name=N7 l=20n nfin=8}
T {weak long pull-up of the
start-up sense node} 740 55 0 0 0.2 0.2 {}
N 660 0 660 50 {lab=vdd}
N 660 80 660 50 {lab=vdd}
N 660 110 660 240 {lab=xs}
N 660 240 660 270 {lab=xs}
C {devices/nmos_lvt.sym} 100 300 0 0 {name=N8 l=20n nfin=2}
T {strong pull-down clears
the sense node once ng
is up} 740 280 0 0 0.2 0.2 {}
N 660 300 660 330 {lab=vss}
N 660 330 660 680 {lab=vss}
N 620 80 620 200 {lab=ng}
N 620 200 620 300 {lab=ng}

C {devices/nmos_lvt.sym} 100 440 0 0 {name=N9 l=20n nfin=2}
T {equal to N3 so both legs
carry the same current} 1080 55 0 0 0.2 0.2 {}
N 1000 0 1000 50 {lab=vdd}
N 1000 80 1000 50 {lab=vdd}
N 1000 110 1000 200 {lab=ng}
N 1000 200 1000 270 {lab=ng}
N 960 80 960 150 {lab=pg}
C {devices/pmos_lvt.sym} 100 80 2 1 {name=N10 l=20n nfin=2}
T {4 fins near 1.3 uA a fin:
weak inversion sets
the PTAT slope} 1080 280 0 0 0.2 0.2 {}
N 1000 300 1000 330 {lab=vss}
N 1000 330 1000 680 {lab=vss}
N 960 200 960 300 {lab=ng}
N 620 200 920 200 {lab=ng}
N 920 200 960 200 {lab=ng}
N 960 200 1000 200 {lab=ng}
N 1000 200 1300 200 {lab=ng}
N 920 200 920 550 {lab=ng}
N 920 610 920 680 {lab=vss}
C {devices/pmos_lvt.sym} 1760 80 2 1 {name=N11 l=40n nfin=8}
C {lab_wire.sym} 920 200 0 0 {name=l1 lab=ng}

C {devices/nmos_slvt.sym} 1800 440 0 1 {name=N12 l=40n nfin=32}
T {diode of the PMOS mirror,
40 nm for output
resistance} 1420 55 0 0 0.2 0.2 {}
N 1340 0 1340 50 {lab=vdd}
N 1340 80 1340 50 {lab=vdd}
N 1340 110 1340 150 {lab=pg}
N 1340 150 1340 270 {lab=pg}
N 1300 80 1300 150 {lab=pg}
C {devices/nmos_lvt.sym} 2160 300 0 0 {name=N13 l=40n nfin=8}
T {8x N1: ln 8 of thermal
voltage across Rb} 1360 225 0 0 0.2 0.2 {}
N 1300 200 1300 300 {lab=ng}
N 1340 300 1440 300 {lab=vss}
N 1440 300 1440 470 {lab=vss}
N 1440 470 1340 470 {lab=vss}
N 1340 330 1340 370 {lab=ns}
N 1340 370 1340 410 {lab=ns}
N 1170 370 1340 370 {lab=ns}
N 1170 370 1170 550 {lab=ns}
N 1170 610 1170 680 {lab=vss}
C {res.sym} 2180 440 0 0 {name=Rc value=\{18.6k*res_scale\} m=1}
C {lab_wire.sym} 1340 370 0 0 {name=l5 lab=ns}
C {devices/pmos_lvt.sym} 2160 80 2 1 {name=N14 l=40n nfin=8}
T {5.2 uA PTAT at tt,
scales with R1} 1350 480 0 0 0.2 0.2 {}
N 1340 470 1340 680 {lab=vss}

N 120 150 960 150 {lab=pg}
N 960 150 1300 150 {lab=pg}
N 1300 150 1340 150 {lab=pg}
N 1340 150 1500 150 {lab=pg}
N 1500 150 1740 150 {lab=pg}
N 1740 150 2540 150 {lab=pg}
N 2540 150 3220 150 {lab=pg}
N 1500 150 1500 550 {lab=pg}
N 1500 610 1500 680 {lab=vss}
C {devices/pmos_lvt.sym} 3240 80 2 1 {name=N5 l=40n nfin=6}
C {lab_wire.sym} 1500 150 0 0 {name=l2 lab=pg}

C {devices/pmos_lvt.sym} 3580 80 2 1 {name=N15 l=40n nfin=8}
T {PTAT current into the Vgs
device, so this leg has no
zero-current state of its
own} 1860 55 0 0 0.2 0.2 {}
N 1780 0 1780 50 {lab=vdd}
N 1780 80 1780 50 {lab=vdd}
N 1740 80 1740 150 {lab=pg}
N 1780 110 1780 250 {lab=cb}
N 1780 250 1780 300 {lab=cb}
N 1780 300 1780 410 {lab=cb}
N 1700 250 1780 250 {lab=cb}
N 1700 250 1700 450 {lab=cb}
N 1700 510 1700 680 {lab=vss}
C {devices/pmos_lvt.sym} 2560 80 2 1 {name=N16 l=40n nfin=6}
C {lab_wire.sym} 1780 250 0 0 {name=l6 lab=cb}
N 1780 300 2140 300 {lab=cb}
C {devices/pmos_lvt.sym} 2900 80 2 1 {name=N17 l=40n nfin=8}
T {slvt, 32 fins at 0.16 uA a
fin: deep weak inversion,
so its Vgs falls with
temperature} 1860 420 0 0 0.2 0.2 {}
N 1780 440 1780 470 {lab=vss}
N 1780 470 1780 680 {lab=vss}
N 1820 440 1840 440 {lab=ca}
N 1840 370 1840 440 {lab=ca}
N 1840 370 2050 370 {lab=ca}
N 2050 370 2180 370 {lab=ca}
N 2050 370 2050 550 {lab=ca}
N 2050 610 2050 680 {lab=vss}
C {devices/nmos_lvt.sym} 2900 300 0 0 {name=N18 l=40n nfin=4}
C {lab_wire.sym} 2050 370 0 0 {name=l7 lab=ca}

C {res.sym} 4400 100 0 0 {name=Ra value=\{68k*res_scale\} m=1}
T {diode of the CTAT mirror} 2260 55 0 0 0.2 0.2 {}
N 2180 0 2180 50 {lab=vdd}
N 2180 80 2180 50 {lab=vdd}
N 2180 110 2180 170 {lab=cc}
N 2180 170 2180 270 {lab=cc}
N 2140 80 2140 170 {lab=cc}
N 2140 170 2180 170 {lab=cc}
N 2180 170 2440 170 {lab=cc}
N 2440 170 2880 170 {lab=cc}
N 2880 170 3560 170 {lab=cc}
N 2440 170 2440 550 {lab=cc}
N 2440 610 2440 680 {lab=vss}
C {res.sym} 4400 240 0 0 {name=Rm1 value=\{18k*res_scale\} m=1}
C {lab_wire.sym} 2440 170 0 0 {name=l8 lab=cc}
C {res.sym} 4400 380 0 0 {name=Rm2 value=\{18k*res_scale\} m=1}
T {closes the loop that holds
Vgs of N12 across Rc} 2220 215 0 0 0.2 0.2 {}
N 2180 330 2180 370 {lab=ca}
N 2180 370 2180 410 {lab=ca}
N 2180 300 2360 300 {lab=vss}
N 2360 300 2360 470 {lab=vss}
N 2360 470 2180 470 {lab=vss}
C {res.sym} 4400 520 0 0 {name=Rl value=\{36k*res_scale\} m=1}
T {Vgs of N12 over Rc: 8.6 uA
CTAT at tt, scales with R1} 2200 480 0 0 0.2 0.2 {}
N 2180 470 2180 680 {lab=vss}

C {capa.sym} -40 580 0 1 {name=C1 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {same sum as iref for the
park buffer's bias} 2660 55 0 0 0.2 0.2 {}
N 2580 0 2580 50 {lab=vdd}
N 2580 80 2580 50 {lab=vdd}
N 2540 80 2540 150 {lab=pg}
N 2580 110 2580 230 {lab=vbn_cml}
C {capa.sym} 3840 580 0 1 {name=C2 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {same sum as iref for the
park buffer's bias} 3000 55 0 0 0.2 0.2 {}
N 2920 0 2920 50 {lab=vdd}
N 2920 80 2920 50 {lab=vdd}
N 2880 80 2880 170 {lab=cc}
N 2920 110 2920 230 {lab=vbn_cml}
N 2920 230 2920 250 {lab=vbn_cml}
N 2920 250 2920 270 {lab=vbn_cml}
N 2580 230 2920 230 {lab=vbn_cml}
C {capa.sym} 4200 510 0 0 {name=C3 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {NMOS diode that the park
buffer copies, 12.5 uA in
4 fins at tt} 3000 280 0 0 0.2 0.2 {}
N 2880 250 2880 300 {lab=vbn_cml}
N 2880 250 2920 250 {lab=vbn_cml}
N 2920 300 2920 330 {lab=vss}
N 2920 330 2920 680 {lab=vss}
N 2920 230 3170 230 {lab=vbn_cml}
N 3170 230 3720 230 {lab=vbn_cml}
N 3170 230 3170 550 {lab=vbn_cml}
N 3170 610 3170 680 {lab=vss}
C {capa.sym} 4100 370 0 0 {name=C4 value=\{0.15f*cap_scale*wire_scale\} m=1}

C {capa.sym} 4000 230 0 0 {name=C5 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {6/8 of the PTAT leg: the
PTAT to CTAT ratio that
holds Icp R1 flat over
temperature} 3340 55 0 0 0.2 0.2 {}
N 3260 0 3260 50 {lab=vdd}
N 3260 80 3260 50 {lab=vdd}
N 3220 80 3220 150 {lab=pg}
N 3260 110 3260 130 {lab=iref}
C {capa.sym} 3170 580 0 1 {name=C6 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {1:1 copy of the CTAT leg,
12.5 uA in all at tt} 3680 55 0 0 0.2 0.2 {}
N 3600 0 3600 50 {lab=vdd}
N 3600 80 3600 50 {lab=vdd}
N 3560 80 3560 170 {lab=cc}
N 3600 110 3600 130 {lab=iref}
N 3260 130 3600 130 {lab=iref}
N 3600 130 3840 130 {lab=iref}
N 3840 130 3900 130 {lab=iref}
N 3840 130 3840 550 {lab=iref}
N 3840 610 3840 680 {lab=vss}
C {capa.sym} 920 580 0 1 {name=C7 value=\{0.15f*cap_scale*wire_scale\} m=1}

C {capa.sym} 1170 580 0 1 {name=C9 value=\{0.15f*cap_scale*wire_scale\} m=1}
T {ladder 68:18:18:36 of vdd
gives 0.18, 0.27 and 0.36 V
at 0.7 V} 4240 70 0 0 0.2 0.2 {}
C {capa.sym} 1500 580 0 0 {name=C10 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {capa.sym} 440 580 0 0 {name=C11 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {capa.sym} 300 580 0 1 {name=C12 value=\{0.15f*cap_scale*wire_scale\} m=1}
N 4400 0 4400 70 {lab=vdd}
N 4400 130 4400 170 {lab=vpark_hi}
N 4400 170 4400 210 {lab=vpark_hi}
N 4400 270 4400 310 {lab=vpark_mid}
N 4400 310 4400 350 {lab=vpark_mid}
N 4400 410 4400 450 {lab=vpark_lo}
N 4400 450 4400 490 {lab=vpark_lo}
N 4400 550 4400 680 {lab=vss}
N 4400 170 4540 170 {lab=vpark_hi}
N 4400 310 4540 310 {lab=vpark_mid}
N 4400 450 4540 450 {lab=vpark_lo}
N 4000 170 4400 170 {lab=vpark_hi}
N 4000 170 4000 200 {lab=vpark_hi}
N 4000 260 4000 680 {lab=vss}
C {capa.sym} 1700 480 0 1 {name=C13 value=\{0.15f*cap_scale*wire_scale\} m=1}
N 4100 310 4400 310 {lab=vpark_mid}
N 4100 310 4100 340 {lab=vpark_mid}
N 4100 400 4100 680 {lab=vss}
C {capa.sym} 2050 580 0 1 {name=C14 value=\{0.15f*cap_scale*wire_scale\} m=1}
N 4200 450 4400 450 {lab=vpark_lo}
N 4200 450 4200 480 {lab=vpark_lo}
N 4200 540 4200 680 {lab=vss}
C {capa.sym} 2440 580 0 1 {name=C15 value=\{0.15f*cap_scale*wire_scale\} m=1}
