v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1600 -30 2 0 {name=p1 lab=ref}
C {iopin.sym} -1600 2880 2 0 {name=p2 lab=fb}
C {iopin.sym} -1600 -400 2 0 {name=p3 lab=rst}
C {iopin.sym} 6000 970 0 0 {name=p4 lab=up}
C {iopin.sym} 6000 1250 0 0 {name=p5 lab=upb}
C {iopin.sym} 6000 2970 0 0 {name=p6 lab=dn}
C {iopin.sym} 6000 3250 0 0 {name=p7 lab=dnb}
C {iopin.sym} 6000 -30 0 0 {name=p8 lab=phase_ok}
C {iopin.sym} 6000 3970 0 0 {name=p9 lab=ref_missing}
C {iopin.sym} 6000 -300 0 0 {name=p10 lab=vdd}
C {iopin.sym} 6000 5400 0 0 {name=p11 lab=vss}

T {supply spines} -980 -260 0 0 0.2 0.2 {}
N -1000 -300 -1000 700 {lab=vdd}
N -1000 700 -1000 1700 {lab=vdd}
N -1000 1700 -1000 2700 {lab=vdd}
N -1000 2700 -1000 3700 {lab=vdd}
N -1000 3700 -1000 4700 {lab=vdd}
N 5800 400 5800 1400 {lab=vss}
N 5800 1400 5800 2400 {lab=vss}
N 5800 2400 5800 3400 {lab=vss}
N 5800 3400 5800 4400 {lab=vss}
N 5800 4400 5800 5400 {lab=vss}
N 5800 5400 6000 5400 {lab=vss}
N -1600 -400 -1500 -400 {lab=rst}
N -1500 -400 -1500 1780 {lab=rst}
N -1600 -30 -1450 -30 {lab=ref}
N -1450 -30 -1450 880 {lab=ref}
N -1600 2880 -1400 2880 {lab=fb}
N -1400 2880 -1400 3880 {lab=fb}
N -1400 3880 -1400 4970 {lab=fb}

T {phase_ok logic, ref sample and output gates} -900 -560 0 0 0.4 0.4 {}
N -1000 -300 20 -300 {lab=vdd}
N 20 -300 100 -300 {lab=vdd}
N 100 -300 920 -300 {lab=vdd}
N 920 -300 1000 -300 {lab=vdd}
N 1000 -300 1820 -300 {lab=vdd}
N 1820 -300 1900 -300 {lab=vdd}
N 1900 -300 2920 -300 {lab=vdd}
N 2920 -300 3000 -300 {lab=vdd}
N 3000 -300 3520 -300 {lab=vdd}
N 3520 -300 3600 -300 {lab=vdd}
N 3600 -300 4420 -300 {lab=vdd}
N 4420 -300 4500 -300 {lab=vdd}
N 4500 -300 6000 -300 {lab=vdd}
N -600 400 -380 400 {lab=vss}
N -380 400 20 400 {lab=vss}
N 20 400 100 400 {lab=vss}
N 100 400 470 400 {lab=vss}
N 470 400 920 400 {lab=vss}
N 920 400 1000 400 {lab=vss}
N 1000 400 1370 400 {lab=vss}
N 1370 400 1420 400 {lab=vss}
N 1420 400 1820 400 {lab=vss}
N 1820 400 1900 400 {lab=vss}
N 1900 400 2270 400 {lab=vss}
N 2270 400 2320 400 {lab=vss}
N 2320 400 2920 400 {lab=vss}
N 2920 400 3000 400 {lab=vss}
N 3000 400 3480 400 {lab=vss}
N 3480 400 3900 400 {lab=vss}
N 3900 400 4420 400 {lab=vss}
N 4420 400 4500 400 {lab=vss}
N 4500 400 4960 400 {lab=vss}
N 4960 400 5520 400 {lab=vss}
N 5520 400 5600 400 {lab=vss}
N 5600 400 5780 400 {lab=vss}
N 5780 400 5800 400 {lab=vss}

N -1450 -30 -800 -30 {lab=ref}
C {devices/pmos_lvt.sym} 0 780 2 1 {name=N1 l=20n nfin=2}
T {with C1, about 110 ps from
ref to the sample window
at tt} -900 20 0 0 0.2 0.2 {}
N -740 -30 -600 -30 {lab=ref_slow}
N -600 -30 -380 -30 {lab=ref_slow}
N -380 -30 -60 -30 {lab=ref_slow}
C {lab_wire.sym} -600 -30 0 0 {name=l51 lab=ref_slow}
N -600 -30 -600 290 {lab=ref_slow}
C {devices/pmos_lvt.sym} 0 880 2 1 {name=N2 l=20n nfin=2}
N -600 350 -600 400 {lab=vss}
T {with R1, sets the
sample delay} -590 190 0 0 0.2 0.2 {}
N -380 -30 -380 290 {lab=ref_slow}
C {devices/nmos_lvt.sym} 0 1060 0 0 {name=N3 l=20n nfin=2}
N -380 350 -380 400 {lab=vss}

N -60 -30 -60 -220 {lab=ref_slow}
N -60 -220 -20 -220 {lab=ref_slow}
N -60 -30 -60 60 {lab=ref_slow}
N -60 60 -20 60 {lab=ref_slow}
C {devices/pmos_lvt.sym} 900 780 2 1 {name=N4 l=20n nfin=1}
T {1 fin: the delay comes from
R1 C1, the inverter only
squares the edge} 130 -250 0 0 0.2 0.2 {}
N 20 -250 20 -300 {lab=vdd}
N 20 -220 100 -220 {lab=vdd}
N 100 -220 100 -300 {lab=vdd}
N 20 -190 20 -30 {lab=ref_late_b}
N 20 -30 20 30 {lab=ref_late_b}
C {lab_wire.sym} 20 -30 0 0 {name=l52 lab=ref_late_b}
C {devices/nmos_lvt.sym} 900 1060 0 0 {name=N5 l=20n nfin=2}
T {1 fin: as N35} 130 30 0 0 0.2 0.2 {}
N 20 90 20 400 {lab=vss}
N 20 60 100 60 {lab=vss}
N 100 60 100 400 {lab=vss}
N 20 -30 470 -30 {lab=ref_late_b}
N 470 -30 820 -30 {lab=ref_late_b}
N 470 -30 470 290 {lab=ref_late_b}
C {devices/nmos_lvt.sym} 900 1180 0 0 {name=N6 l=20n nfin=2}
N 470 350 470 400 {lab=vss}

N 820 -30 820 -220 {lab=ref_late_b}
N 820 -220 880 -220 {lab=ref_late_b}
N 820 -30 820 60 {lab=ref_late_b}
N 820 60 880 60 {lab=ref_late_b}
N 820 60 820 250 {lab=ref_late_b}
N 1600 970 1600 500 {lab=up_state_b}
N 1600 500 860 500 {lab=up_state_b}
N 860 500 860 -120 {lab=up_state_b}
N 860 -120 880 -120 {lab=up_state_b}
C {devices/pmos_rvt.sym} 1800 780 2 1 {name=N7 l=20n nfin=1}
T {1 fin: clock device at the
supply so no charge is shared
into ref_bad} 1030 -250 0 0 0.2 0.2 {}
N 920 -250 920 -300 {lab=vdd}
N 920 -220 1000 -220 {lab=vdd}
N 1000 -220 1000 -300 {lab=vdd}
N 920 -190 920 -170 {lab=ref_eval}
N 920 -170 920 -150 {lab=ref_eval}
C {lab_wire.sym} 920 -170 0 0 {name=l53 lab=ref_eval}
N 920 -170 1420 -170 {lab=ref_eval}
N 1420 -170 1420 290 {lab=ref_eval}
C {devices/pmos_lvt.sym} 2700 780 2 1 {name=N8 l=20n nfin=2}
N 1420 350 1420 400 {lab=vss}
C {devices/nmos_lvt.sym} 2700 1060 0 0 {name=N9 l=20n nfin=2}
T {1 fin: flags up still high in
the window, one light node} 1030 -150 0 0 0.2 0.2 {}
N 920 -120 1000 -120 {lab=vdd}
N 1000 -120 1000 -220 {lab=vdd}
N 920 -90 920 -30 {lab=ref_bad}
N 920 -30 920 30 {lab=ref_bad}
C {lab_wire.sym} 920 -30 0 0 {name=l54 lab=ref_bad}
C {devices/pmos_lvt.sym} 3600 780 2 1 {name=N10 l=20n nfin=5}
T {1 fin: clears the sample node
between windows, one light
node} 1030 30 0 0 0.2 0.2 {}
N 920 90 920 400 {lab=vss}
N 920 60 1000 60 {lab=vss}
N 1000 60 1000 400 {lab=vss}
N 920 -30 1370 -30 {lab=ref_bad}
N 1370 -30 1720 -30 {lab=ref_bad}
N 1370 -30 1370 290 {lab=ref_bad}
C {devices/nmos_lvt.sym} 3600 1060 0 0 {name=N11 l=20n nfin=4}
N 1370 350 1370 400 {lab=vss}

N 1720 -30 1720 -220 {lab=ref_bad}
N 1720 -220 1780 -220 {lab=ref_bad}
N 1720 -30 1720 60 {lab=ref_bad}
N 1720 60 1780 60 {lab=ref_bad}
N 820 250 1760 250 {lab=ref_late_b}
N 1760 250 1760 -120 {lab=ref_late_b}
N 1760 -120 1780 -120 {lab=ref_late_b}
C {devices/pmos_lvt.sym} 4500 780 2 1 {name=N12 l=20n nfin=4}
T {1 fin: data device at the
supply so the window close
cannot glitch good_ref} 1930 -250 0 0 0.2 0.2 {}
N 1820 -250 1820 -300 {lab=vdd}
N 1820 -220 1900 -220 {lab=vdd}
N 1900 -220 1900 -300 {lab=vdd}
N 1820 -190 1820 -170 {lab=ref_keep}
N 1820 -170 1820 -150 {lab=ref_keep}
C {lab_wire.sym} 1820 -170 0 0 {name=l55 lab=ref_keep}
N 1820 -170 2320 -170 {lab=ref_keep}
N 2320 -170 2320 290 {lab=ref_keep}
C {devices/nmos_lvt.sym} 4500 1060 0 0 {name=N13 l=20n nfin=4}
N 2320 350 2320 400 {lab=vss}
C {devices/pmos_lvt.sym} 0 2780 2 1 {name=N14 l=20n nfin=2}
T {1 fin: status level} 1930 -150 0 0 0.2 0.2 {}
N 1820 -120 1900 -120 {lab=vdd}
N 1900 -120 1900 -220 {lab=vdd}
N 1820 -90 1820 -30 {lab=good_ref}
N 1820 -30 1820 30 {lab=good_ref}
C {lab_wire.sym} 1820 -30 0 0 {name=l56 lab=good_ref}
C {devices/pmos_lvt.sym} 0 2880 2 1 {name=N15 l=20n nfin=2}
T {1 fin: status level, speed
not needed} 1930 30 0 0 0.2 0.2 {}
N 1820 90 1820 400 {lab=vss}
N 1820 60 1900 60 {lab=vss}
N 1900 60 1900 400 {lab=vss}
N 1820 -30 2270 -30 {lab=good_ref}
N 2270 -30 2820 -30 {lab=good_ref}
N 2270 -30 2270 290 {lab=good_ref}
C {devices/nmos_lvt.sym} 0 3060 0 0 {name=N16 l=20n nfin=2}
N 2270 350 2270 400 {lab=vss}

N 2820 -30 2820 -220 {lab=good_ref}
N 2820 -220 2880 -220 {lab=good_ref}
N 2820 -30 2820 60 {lab=good_ref}
N 2820 60 2880 60 {lab=good_ref}
N -1100 600 2780 600 {lab=good_fb}
N 2780 600 3440 600 {lab=good_fb}
N 2780 600 2780 180 {lab=good_fb}
N 2780 180 2880 180 {lab=good_fb}
N 3440 600 3440 -220 {lab=good_fb}
N 3440 -220 3480 -220 {lab=good_fb}
C {devices/pmos_lvt.sym} 900 2780 2 1 {name=N17 l=20n nfin=1}
T {1 fin: status level,
minimum size} 3030 -250 0 0 0.2 0.2 {}
N 2920 -250 2920 -300 {lab=vdd}
N 2920 -220 3000 -220 {lab=vdd}
N 3000 -220 3000 -300 {lab=vdd}
N 2920 -190 2920 -30 {lab=phase_nand}
N 2920 -30 2920 30 {lab=phase_nand}
C {lab_wire.sym} 2920 -30 0 0 {name=l57 lab=phase_nand}
C {devices/nmos_lvt.sym} 900 3060 0 0 {name=N18 l=20n nfin=2}
T {1 fin: as N51} 3630 -250 0 0 0.2 0.2 {}
N 3520 -250 3520 -300 {lab=vdd}
N 3520 -220 3600 -220 {lab=vdd}
N 3600 -220 3600 -300 {lab=vdd}
N 3520 -190 3520 -30 {lab=phase_nand}
C {devices/nmos_lvt.sym} 900 3180 0 0 {name=N19 l=20n nfin=2}
T {1 fin: as N51} 3030 30 0 0 0.2 0.2 {}
N 2920 60 3000 60 {lab=vss}
N 3000 60 3000 180 {lab=vss}
N 2920 90 2920 120 {lab=phase_stack}
N 2920 120 2920 150 {lab=phase_stack}
C {lab_wire.sym} 2920 120 0 0 {name=l58 lab=phase_stack}
N 2920 120 3480 120 {lab=phase_stack}
N 3480 120 3480 290 {lab=phase_stack}
C {devices/pmos_rvt.sym} 1800 2780 2 1 {name=N20 l=20n nfin=1}
N 3480 350 3480 400 {lab=vss}
C {devices/pmos_lvt.sym} 2700 2780 2 1 {name=N21 l=20n nfin=2}
T {1 fin: as N51} 3030 170 0 0 0.2 0.2 {}
N 2920 210 2920 400 {lab=vss}
N 2920 180 3000 180 {lab=vss}
N 3000 180 3000 400 {lab=vss}
N 2920 -30 3520 -30 {lab=phase_nand}
N 3520 -30 3900 -30 {lab=phase_nand}
N 3900 -30 4320 -30 {lab=phase_nand}
N 3900 -30 3900 290 {lab=phase_nand}
C {devices/nmos_lvt.sym} 2700 3060 0 0 {name=N22 l=20n nfin=2}
N 3900 350 3900 400 {lab=vss}

N -1500 -400 4340 -400 {lab=rst}
N 4340 -400 5440 -400 {lab=rst}
N 4340 -400 4340 -220 {lab=rst}
N 4340 -220 4380 -220 {lab=rst}
N 4320 -30 4320 -120 {lab=phase_nand}
N 4320 -120 4380 -120 {lab=phase_nand}
N 4320 -30 4320 60 {lab=phase_nand}
N 4320 60 4380 60 {lab=phase_nand}
C {devices/pmos_lvt.sym} 3600 2780 2 1 {name=N23 l=20n nfin=4}
T {1 fin: as N51} 4530 -250 0 0 0.2 0.2 {}
N 4420 -250 4420 -300 {lab=vdd}
N 4420 -220 4500 -220 {lab=vdd}
N 4500 -220 4500 -300 {lab=vdd}
N 4420 -190 4420 -170 {lab=phase_hold}
N 4420 -170 4420 -150 {lab=phase_hold}
C {lab_wire.sym} 4420 -170 0 0 {name=l59 lab=phase_hold}
N 4420 -170 4960 -170 {lab=phase_hold}
N 4960 -170 4960 290 {lab=phase_hold}
C {devices/nmos_lvt.sym} 3600 3060 0 0 {name=N24 l=20n nfin=4}
N 4960 350 4960 400 {lab=vss}
C {devices/pmos_lvt.sym} 4500 2880 2 1 {name=N25 l=20n nfin=8}
T {1 fin: drives the controller
input (1 fF + wire) in a few
tens of ps} 4530 -150 0 0 0.2 0.2 {}
N 4420 -120 4500 -120 {lab=vdd}
N 4500 -120 4500 -220 {lab=vdd}
N 4420 -90 4420 -30 {lab=phase_ok}
N 4420 -30 4420 30 {lab=phase_ok}
C {devices/nmos_lvt.sym} 4500 3060 0 0 {name=N26 l=20n nfin=4}
T {1 fin: as N51} 4530 30 0 0 0.2 0.2 {}
N 4420 90 4420 400 {lab=vss}
N 4420 60 4500 60 {lab=vss}
N 4500 60 4500 400 {lab=vss}
N 4420 -30 5520 -30 {lab=phase_ok}
N 5520 -30 5780 -30 {lab=phase_ok}
N 5780 -30 6000 -30 {lab=phase_ok}
N 5440 -400 5440 60 {lab=rst}
N 5440 60 5480 60 {lab=rst}
C {devices/nmos_lvt.sym} 3100 2060 0 0 {name=N27 l=20n nfin=1}
T {1 fin: as N51} 5630 30 0 0 0.2 0.2 {}
N 5520 30 5520 -30 {lab=phase_ok}
N 5520 90 5520 400 {lab=vss}
N 5520 60 5600 60 {lab=vss}
N 5600 60 5600 400 {lab=vss}
N 5780 -30 5780 290 {lab=phase_ok}
C {devices/nmos_lvt.sym} 3100 2180 0 0 {name=N28 l=20n nfin=1}
N 5780 350 5780 400 {lab=vss}

T {up state flop} -900 600 0 0 0.4 0.4 {}
N -1000 700 20 700 {lab=vdd}
N 20 700 100 700 {lab=vdd}
N 100 700 920 700 {lab=vdd}
N 920 700 1000 700 {lab=vdd}
N 1000 700 1820 700 {lab=vdd}
N 1820 700 1900 700 {lab=vdd}
N 1900 700 2720 700 {lab=vdd}
N 2720 700 2800 700 {lab=vdd}
N 2800 700 3620 700 {lab=vdd}
N 3620 700 3700 700 {lab=vdd}
N 3700 700 4520 700 {lab=vdd}
N 4520 700 4600 700 {lab=vdd}
N -850 1400 -450 1400 {lab=vss}
N -450 1400 20 1400 {lab=vss}
N 20 1400 100 1400 {lab=vss}
N 100 1400 470 1400 {lab=vss}
N 470 1400 520 1400 {lab=vss}
N 520 1400 920 1400 {lab=vss}
N 920 1400 1000 1400 {lab=vss}
N 1000 1400 1370 1400 {lab=vss}
N 1370 1400 1420 1400 {lab=vss}
N 1420 1400 2720 1400 {lab=vss}
N 2720 1400 2800 1400 {lab=vss}
N 2800 1400 3170 1400 {lab=vss}
N 3170 1400 3220 1400 {lab=vss}
N 3220 1400 3620 1400 {lab=vss}
N 3620 1400 3700 1400 {lab=vss}
N 3700 1400 4080 1400 {lab=vss}
N 4080 1400 4520 1400 {lab=vss}
N 4520 1400 4600 1400 {lab=vss}
N 4600 1400 4980 1400 {lab=vss}
N 4980 1400 5800 1400 {lab=vss}

N -1450 880 -850 880 {lab=ref}
N -850 880 -450 880 {lab=ref}
N -450 880 -150 880 {lab=ref}
N -150 880 -20 880 {lab=ref}
C {devices/nmos_lvt.sym} 2300 2060 0 0 {name=N29 l=20n nfin=1}
N -850 880 -850 1290 {lab=ref}
N -850 1350 -850 1400 {lab=vss}
T {balances the fb load of the
ref_missing flop (about 4 fins
of gate)} -830 1180 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 3100 1880 2 1 {name=N30 l=20n nfin=2}
N -450 880 -450 1290 {lab=ref}
N -450 1350 -450 1400 {lab=vss}
N -150 880 -150 1250 {lab=ref}
N -150 1250 860 1250 {lab=ref}
N 860 1250 860 1060 {lab=ref}
N 860 1060 880 1060 {lab=ref}

N -60 780 -20 780 {lab=reset}
N -60 1060 -20 1060 {lab=reset}
N -60 780 -60 1060 {lab=reset}
N -60 1060 -60 1480 {lab=reset}
C {devices/pmos_lvt.sym} 4300 1880 2 1 {name=N31 l=20n nfin=2}
T {2 fins: recharges the arm node
within 20 ps after ref falls} 130 750 0 0 0.2 0.2 {}
N 20 750 20 700 {lab=vdd}
N 20 780 100 780 {lab=vdd}
N 100 780 100 700 {lab=vdd}
N 20 810 20 830 {lab=up_top}
N 20 830 20 850 {lab=up_top}
C {lab_wire.sym} 20 830 0 0 {name=l1 lab=up_top}
N 20 830 520 830 {lab=up_top}
N 520 830 520 1290 {lab=up_top}
C {devices/pmos_lvt.sym} 2300 1780 2 1 {name=N32 l=20n nfin=3}
N 520 1350 520 1400 {lab=vss}
C {devices/pmos_slvt.sym} 5000 1780 2 1 {name=N33 l=20n nfin=1}
T {2 fins: next to the arm node so
that no charge is shared into
it after reset} 130 850 0 0 0.2 0.2 {}
N 20 880 100 880 {lab=vdd}
N 100 880 100 780 {lab=vdd}
N 20 910 20 970 {lab=up_arm}
N 20 970 20 1030 {lab=up_arm}
C {lab_wire.sym} 20 970 0 0 {name=l2 lab=up_arm}
N 20 970 470 970 {lab=up_arm}
N 470 970 820 970 {lab=up_arm}
N 470 970 470 1290 {lab=up_arm}
C {devices/nmos_lvt.sym} 5000 2060 0 0 {name=N34 l=20n nfin=2}
N 470 1350 470 1400 {lab=vss}
C {res.sym} -770 -30 3 0 {name=R1 value=\{30k*res_scale\} m=1}
T {2 fins: discharges the arm node,
part of the reset pulse} 130 1030 0 0 0.2 0.2 {}
N 20 1090 20 1400 {lab=vss}
N 20 1060 100 1060 {lab=vss}
N 100 1060 100 1400 {lab=vss}

N 820 970 820 780 {lab=up_arm}
N 820 780 880 780 {lab=up_arm}
N 820 970 820 1180 {lab=up_arm}
N 820 1180 880 1180 {lab=up_arm}
C {capa.sym} -600 320 0 0 {name=C1 value=\{4f*cap_scale\} m=1}
T {1 fin: restores the state node,
its delay is part of the 30 to
60 ps reset pulse} 1030 750 0 0 0.2 0.2 {}
N 920 750 920 700 {lab=vdd}
N 920 780 1000 780 {lab=vdd}
N 1000 780 1000 700 {lab=vdd}
N 920 810 920 970 {lab=up_state_b}
N 920 970 920 1030 {lab=up_state_b}
C {lab_wire.sym} 920 970 0 0 {name=l3 lab=up_state_b}
N 920 970 1420 970 {lab=up_state_b}
N 1420 970 1600 970 {lab=up_state_b}
N 1600 970 1820 970 {lab=up_state_b}
N 1820 970 2620 970 {lab=up_state_b}
N 1420 970 1420 1290 {lab=up_state_b}
C {devices/pmos_lvt.sym} 0 -220 2 1 {name=N35 l=20n nfin=1}
N 1420 1350 1420 1400 {lab=vss}
C {devices/nmos_lvt.sym} 0 60 0 0 {name=N36 l=20n nfin=1}
T {2 fins: stacked with N6, sets
the ref-to-up delay} 1030 1030 0 0 0.2 0.2 {}
N 920 1060 1000 1060 {lab=vss}
N 1000 1060 1000 1180 {lab=vss}
N 920 1090 920 1120 {lab=up_mid}
N 920 1120 920 1150 {lab=up_mid}
C {lab_wire.sym} 920 1120 0 0 {name=l4 lab=up_mid}
N 920 1120 1370 1120 {lab=up_mid}
N 1370 1120 1370 1290 {lab=up_mid}
C {devices/nmos_lvt.sym} 900 60 0 0 {name=N37 l=20n nfin=1}
N 1370 1350 1370 1400 {lab=vss}
C {devices/pmos_lvt.sym} 900 -220 2 1 {name=N38 l=20n nfin=1}
T {2 fins: stacked with N5} 1030 1170 0 0 0.2 0.2 {}
N 920 1210 920 1400 {lab=vss}
N 920 1180 1000 1180 {lab=vss}
N 1000 1180 1000 1400 {lab=vss}

C {devices/pmos_lvt.sym} 900 -120 2 1 {name=N39 l=20n nfin=1}
T {1 fin regular vt: keeps
up_state_b high with ref
stopped low, weak against
N5 and N6} 1930 750 0 0 0.2 0.2 {}
N 1820 750 1820 700 {lab=vdd}
N 1820 780 1900 780 {lab=vdd}
N 1900 780 1900 700 {lab=vdd}
N 1820 810 1820 970 {lab=up_state_b}
N 1740 780 1780 780 {lab=up_i}
N 1740 890 1740 780 {lab=up_i}
N 2720 890 1740 890 {lab=up_i}

N 2620 970 2620 780 {lab=up_state_b}
N 2620 780 2680 780 {lab=up_state_b}
N 2620 970 2620 1060 {lab=up_state_b}
N 2620 1060 2680 1060 {lab=up_state_b}
C {devices/nmos_lvt.sym} 1800 60 0 0 {name=N40 l=20n nfin=1}
T {2 fins: light internal load
(reset gate, output driver,
status flop)} 2830 750 0 0 0.2 0.2 {}
N 2720 750 2720 700 {lab=vdd}
N 2720 780 2800 780 {lab=vdd}
N 2800 780 2800 700 {lab=vdd}
N 2720 810 2720 890 {lab=up_i}
N 2720 890 2720 970 {lab=up_i}
N 2720 970 2720 1030 {lab=up_i}
C {lab_wire.sym} 2720 970 0 0 {name=l5 lab=up_i}
C {devices/pmos_lvt.sym} 1800 -220 2 1 {name=N41 l=20n nfin=1}
T {2 fins: as N8} 2830 1030 0 0 0.2 0.2 {}
N 2720 1090 2720 1400 {lab=vss}
N 2720 1060 2800 1060 {lab=vss}
N 2800 1060 2800 1400 {lab=vss}
N 2720 970 3000 970 {lab=up_i}
N 3000 970 3170 970 {lab=up_i}
N 3170 970 3220 970 {lab=up_i}
N 3220 970 3520 970 {lab=up_i}
N 3170 970 3170 1290 {lab=up_i}
C {devices/pmos_lvt.sym} 1800 -120 2 1 {name=N42 l=20n nfin=1}
N 3170 1350 3170 1400 {lab=vss}
T {balances the ref_missing
sample devices on dn_i
(2 fins of gate)} 2830 1170 0 0 0.2 0.2 {}
N 3220 970 3220 1290 {lab=up_i}
C {res.sym} -770 4970 3 0 {name=R2 value=\{30k*res_scale\} m=1}
N 3220 1350 3220 1400 {lab=vss}

N 3520 970 3520 780 {lab=up_i}
N 3520 780 3580 780 {lab=up_i}
N 3520 970 3520 1060 {lab=up_i}
N 3520 1060 3580 1060 {lab=up_i}
C {capa.sym} -600 5320 0 0 {name=C2 value=\{4f*cap_scale\} m=1}
T {5 fins: drives the pump's
24-fin PMOS switch and 4-fin
dummy inverter, one fin above
N11 so that the upb low pulse
matches the dn high pulse} 3730 750 0 0 0.2 0.2 {}
N 3620 750 3620 700 {lab=vdd}
N 3620 780 3700 780 {lab=vdd}
N 3700 780 3700 700 {lab=vdd}
N 3620 810 3620 970 {lab=upb}
N 3620 970 3620 1030 {lab=upb}
C {devices/pmos_lvt.sym} 0 4780 2 1 {name=N43 l=20n nfin=1}
T {4 fins: upb falling edge into
the same load} 3730 1030 0 0 0.2 0.2 {}
N 3620 1090 3620 1400 {lab=vss}
N 3620 1060 3700 1060 {lab=vss}
N 3700 1060 3700 1400 {lab=vss}
N 3620 970 4080 970 {lab=upb}
N 4080 970 4420 970 {lab=upb}
N 4080 970 4080 1290 {lab=upb}
C {devices/nmos_lvt.sym} 0 5060 0 0 {name=N44 l=20n nfin=1}
N 4080 1350 4080 1400 {lab=vss}

N 4420 970 4420 780 {lab=upb}
N 4420 780 4480 780 {lab=upb}
N 4420 970 4420 1060 {lab=upb}
N 4420 1060 4480 1060 {lab=upb}
N 4420 1060 4420 1250 {lab=upb}
N 4420 1250 6000 1250 {lab=upb}
C {devices/nmos_lvt.sym} 900 5060 0 0 {name=N45 l=20n nfin=1}
T {4 fins: same size as the dn
driver, light load in the pump} 4630 750 0 0 0.2 0.2 {}
N 4520 750 4520 700 {lab=vdd}
N 4520 780 4600 780 {lab=vdd}
N 4600 780 4600 700 {lab=vdd}
N 4520 810 4520 970 {lab=up}
N 4520 970 4520 1030 {lab=up}
C {devices/pmos_lvt.sym} 900 4780 2 1 {name=N46 l=20n nfin=1}
T {4 fins: as N12} 4630 1030 0 0 0.2 0.2 {}
N 4520 1090 4520 1400 {lab=vss}
N 4520 1060 4600 1060 {lab=vss}
N 4600 1060 4600 1400 {lab=vss}
N 4520 970 4980 970 {lab=up}
N 4980 970 6000 970 {lab=up}
N 4980 970 4980 1290 {lab=up}
C {devices/pmos_lvt.sym} 900 4880 2 1 {name=N47 l=20n nfin=1}
N 4980 1350 4980 1400 {lab=vss}

T {reset path} 2200 1600 0 0 0.4 0.4 {}
N -1000 1700 2320 1700 {lab=vdd}
N 2320 1700 2400 1700 {lab=vdd}
N 2400 1700 3200 1700 {lab=vdd}
N 3200 1700 4400 1700 {lab=vdd}
N 4400 1700 5020 1700 {lab=vdd}
N 5020 1700 5100 1700 {lab=vdd}
N 2200 2400 2320 2400 {lab=vss}
N 2320 2400 2400 2400 {lab=vss}
N 2400 2400 2780 2400 {lab=vss}
N 2780 2400 3120 2400 {lab=vss}
N 3120 2400 3200 2400 {lab=vss}
N 3200 2400 3600 2400 {lab=vss}
N 3600 2400 4000 2400 {lab=vss}
N 4000 2400 4460 2400 {lab=vss}
N 4460 2400 5020 2400 {lab=vss}
N 5020 2400 5100 2400 {lab=vss}
N 5100 2400 5300 2400 {lab=vss}
N 5300 2400 5800 2400 {lab=vss}

N -1500 1780 2200 1780 {lab=rst}
N 2200 1780 2240 1780 {lab=rst}
N 2200 1780 2200 2290 {lab=rst}
C {devices/nmos_lvt.sym} 1800 5060 0 0 {name=N48 l=20n nfin=1}
N 2200 2350 2200 2400 {lab=vss}
N 2240 1780 2280 1780 {lab=rst}
N 2240 1780 2240 2060 {lab=rst}
N 2240 2060 2280 2060 {lab=rst}
C {devices/pmos_lvt.sym} 1800 4780 2 1 {name=N49 l=20n nfin=1}
T {3 fins: in series with N30
and N31, so wider} 2430 1750 0 0 0.2 0.2 {}
N 2320 1750 2320 1700 {lab=vdd}
N 2320 1780 2400 1780 {lab=vdd}
N 2400 1780 2400 1700 {lab=vdd}
N 2320 1810 2320 1830 {lab=reset_hold}
C {lab_wire.sym} 2320 1830 0 0 {name=l21 lab=reset_hold}
N 2320 1830 2780 1830 {lab=reset_hold}
N 2780 1830 3120 1830 {lab=reset_hold}
N 3120 1830 4320 1830 {lab=reset_hold}
N 2780 1830 2780 2290 {lab=reset_hold}
C {devices/pmos_lvt.sym} 1800 4880 2 1 {name=N50 l=20n nfin=1}
N 2780 2350 2780 2400 {lab=vss}
C {devices/pmos_lvt.sym} 2900 -220 2 1 {name=N51 l=20n nfin=1}
T {1 fin: external reset,
not timing critical} 2430 2030 0 0 0.2 0.2 {}
N 2320 2030 2320 1970 {lab=reset_b}
N 2320 2090 2320 2400 {lab=vss}
N 2320 2060 2400 2060 {lab=vss}
N 2400 2060 2400 2400 {lab=vss}
C {lab_wire.sym} 2320 1970 0 0 {name=l22 lab=reset_b}
N 2320 1970 3120 1970 {lab=reset_b}
N 3120 1970 4000 1970 {lab=reset_b}
N 4000 1970 4320 1970 {lab=reset_b}
N 4320 1970 4460 1970 {lab=reset_b}
N 4460 1970 4920 1970 {lab=reset_b}

N 3000 970 3000 1880 {lab=up_i}
N 3000 1880 3080 1880 {lab=up_i}
N 3000 1880 3000 2060 {lab=up_i}
N 3000 2060 3080 2060 {lab=up_i}
N 3040 2970 3040 2250 {lab=dn_i}
N 3040 2250 3040 2180 {lab=dn_i}
N 3040 2180 3080 2180 {lab=dn_i}
C {devices/pmos_lvt.sym} 3500 -220 2 1 {name=N52 l=20n nfin=1}
T {2 fins: ends the reset pulse
once up falls} 3230 1850 0 0 0.2 0.2 {}
N 3120 1850 3120 1830 {lab=reset_hold}
N 3120 1880 3200 1880 {lab=vdd}
N 3200 1880 3200 1700 {lab=vdd}
N 3120 1910 3120 1970 {lab=reset_b}
N 3120 1970 3120 2030 {lab=reset_b}
C {devices/nmos_lvt.sym} 2900 60 0 0 {name=N53 l=20n nfin=1}
T {1 fin: up AND dn, slow on
purpose to stretch the reset
pulse to 30 ps or more at ff} 3230 2030 0 0 0.2 0.2 {}
N 3120 2060 3200 2060 {lab=vss}
N 3200 2060 3200 2180 {lab=vss}
N 3120 2090 3120 2120 {lab=reset_stack}
N 3120 2120 3120 2150 {lab=reset_stack}
C {lab_wire.sym} 3120 2120 0 0 {name=l23 lab=reset_stack}
N 3120 2120 3600 2120 {lab=reset_stack}
N 3600 2120 3600 2290 {lab=reset_stack}
C {devices/nmos_lvt.sym} 2900 180 0 0 {name=N54 l=20n nfin=1}
N 3600 2350 3600 2400 {lab=vss}
C {devices/pmos_lvt.sym} 4400 -220 2 1 {name=N55 l=20n nfin=1}
T {1 fin: stacked with N27} 3230 2170 0 0 0.2 0.2 {}
N 3120 2210 3120 2400 {lab=vss}
N 3120 2180 3200 2180 {lab=vss}
N 3200 2180 3200 2400 {lab=vss}
N 4000 1970 4000 2290 {lab=reset_b}
C {devices/pmos_lvt.sym} 4400 -120 2 1 {name=N56 l=20n nfin=1}
N 4000 2350 4000 2400 {lab=vss}

N 3040 2250 4240 2250 {lab=dn_i}
N 4240 2250 4240 1880 {lab=dn_i}
N 4240 1880 4280 1880 {lab=dn_i}
C {devices/nmos_lvt.sym} 4400 60 0 0 {name=N57 l=20n nfin=1}
T {2 fins: as N30 for dn} 4430 1850 0 0 0.2 0.2 {}
N 4320 1850 4320 1830 {lab=reset_hold}
N 4320 1880 4400 1880 {lab=vdd}
N 4400 1880 4400 1700 {lab=vdd}
N 4320 1910 4320 1970 {lab=reset_b}
N 4460 1970 4460 2290 {lab=reset_b}
C {devices/nmos_lvt.sym} 5500 60 0 0 {name=N58 l=20n nfin=1}
N 4460 2350 4460 2400 {lab=vss}
T {trims the reset pulse so that
it stays above 30 ps at ff and
under 60 ps at ss} 4480 2170 0 0 0.2 0.2 {}

N 4920 1970 4920 1780 {lab=reset_b}
N 4920 1780 4980 1780 {lab=reset_b}
N 4920 1970 4920 2060 {lab=reset_b}
N 4920 2060 4980 2060 {lab=reset_b}
C {devices/pmos_lvt.sym} 0 3780 2 1 {name=N59 l=20n nfin=1}
T {1 fin super-low vt into 10 fins
of reset gates: sets the reset
pulse, low vt spreads least
over corners} 5130 1750 0 0 0.2 0.2 {}
N 5020 1750 5020 1700 {lab=vdd}
N 5020 1780 5100 1780 {lab=vdd}
N 5100 1780 5100 1700 {lab=vdd}
N 5020 1810 5020 1970 {lab=reset}
N 5020 1970 5020 2030 {lab=reset}
C {lab_wire.sym} 5020 1970 0 0 {name=l24 lab=reset}
C {devices/pmos_lvt.sym} 0 3880 2 1 {name=N60 l=20n nfin=1}
T {2 fins: reset
release, not
critical} 5130 2030 0 0 0.2 0.2 {}
N 5020 2090 5020 2400 {lab=vss}
N 5020 2060 5100 2060 {lab=vss}
N 5100 2060 5100 2400 {lab=vss}
N 5020 1970 5300 1970 {lab=reset}
N 5300 1970 5600 1970 {lab=reset}
N 5300 1970 5300 2290 {lab=reset}
C {devices/nmos_lvt.sym} 0 4060 0 0 {name=N61 l=20n nfin=1}
N 5300 2350 5300 2400 {lab=vss}
N 5600 1970 5600 1480 {lab=reset}
N 5600 1480 -60 1480 {lab=reset}

T {down state flop} -900 2600 0 0 0.4 0.4 {}
N -1000 2700 20 2700 {lab=vdd}
N 20 2700 100 2700 {lab=vdd}
N 100 2700 920 2700 {lab=vdd}
N 920 2700 1000 2700 {lab=vdd}
N 1000 2700 1820 2700 {lab=vdd}
N 1820 2700 1900 2700 {lab=vdd}
N 1900 2700 2720 2700 {lab=vdd}
N 2720 2700 2800 2700 {lab=vdd}
N 2800 2700 3620 2700 {lab=vdd}
N 3620 2700 3700 2700 {lab=vdd}
N 3700 2700 4460 2700 {lab=vdd}
N 4460 2700 4520 2700 {lab=vdd}
N 4520 2700 4600 2700 {lab=vdd}
N -450 3400 20 3400 {lab=vss}
N 20 3400 100 3400 {lab=vss}
N 100 3400 470 3400 {lab=vss}
N 470 3400 520 3400 {lab=vss}
N 520 3400 920 3400 {lab=vss}
N 920 3400 1000 3400 {lab=vss}
N 1000 3400 1370 3400 {lab=vss}
N 1370 3400 1420 3400 {lab=vss}
N 1420 3400 2720 3400 {lab=vss}
N 2720 3400 2800 3400 {lab=vss}
N 2800 3400 3220 3400 {lab=vss}
N 3220 3400 3620 3400 {lab=vss}
N 3620 3400 3700 3400 {lab=vss}
N 3700 3400 4080 3400 {lab=vss}
N 4080 3400 4520 3400 {lab=vss}
N 4520 3400 4600 3400 {lab=vss}
N 4600 3400 4980 3400 {lab=vss}
N 4980 3400 5220 3400 {lab=vss}
N 5220 3400 5300 3400 {lab=vss}
N 5300 3400 5400 3400 {lab=vss}
N 5400 3400 5800 3400 {lab=vss}

N -1400 2880 -450 2880 {lab=fb}
N -450 2880 -150 2880 {lab=fb}
N -150 2880 -20 2880 {lab=fb}
C {devices/pmos_lvt.sym} 900 3780 2 1 {name=N62 l=20n nfin=1}
N -450 2880 -450 3290 {lab=fb}
N -450 3350 -450 3400 {lab=vss}
N -150 2880 -150 3250 {lab=fb}
N -150 3250 860 3250 {lab=fb}
N 860 3250 860 3060 {lab=fb}
N 860 3060 880 3060 {lab=fb}

N -60 1480 -60 2780 {lab=reset}
N -60 2780 -20 2780 {lab=reset}
N -60 3060 -20 3060 {lab=reset}
N -60 2780 -60 3060 {lab=reset}
N -60 3060 -60 3480 {lab=reset}
C {devices/pmos_lvt.sym} 900 3880 2 1 {name=N63 l=20n nfin=1}
T {2 fins: as N1, the fb side
mirrors the ref side} 130 2750 0 0 0.2 0.2 {}
N 20 2750 20 2700 {lab=vdd}
N 20 2780 100 2780 {lab=vdd}
N 100 2780 100 2700 {lab=vdd}
N 20 2810 20 2830 {lab=dn_top}
N 20 2830 20 2850 {lab=dn_top}
C {lab_wire.sym} 20 2830 0 0 {name=l11 lab=dn_top}
N 20 2830 520 2830 {lab=dn_top}
N 520 2830 520 3290 {lab=dn_top}
C {devices/nmos_lvt.sym} 900 4060 0 0 {name=N64 l=20n nfin=1}
N 520 3350 520 3400 {lab=vss}
C {devices/nmos_lvt.sym} 900 4180 0 0 {name=N65 l=20n nfin=1}
T {2 fins: as N2} 130 2850 0 0 0.2 0.2 {}
N 20 2880 100 2880 {lab=vdd}
N 100 2880 100 2780 {lab=vdd}
N 20 2910 20 2970 {lab=dn_arm}
N 20 2970 20 3030 {lab=dn_arm}
C {lab_wire.sym} 20 2970 0 0 {name=l12 lab=dn_arm}
N 20 2970 470 2970 {lab=dn_arm}
N 470 2970 820 2970 {lab=dn_arm}
N 470 2970 470 3290 {lab=dn_arm}
C {devices/nmos_lvt.sym} 1800 4060 0 0 {name=N66 l=20n nfin=1}
N 470 3350 470 3400 {lab=vss}
C {devices/pmos_lvt.sym} 2700 3780 2 1 {name=N67 l=20n nfin=1}
T {2 fins: as N3} 130 3030 0 0 0.2 0.2 {}
N 20 3090 20 3400 {lab=vss}
N 20 3060 100 3060 {lab=vss}
N 100 3060 100 3400 {lab=vss}

N 820 2970 820 2780 {lab=dn_arm}
N 820 2780 880 2780 {lab=dn_arm}
N 820 2970 820 3180 {lab=dn_arm}
N 820 3180 880 3180 {lab=dn_arm}
C {devices/nmos_lvt.sym} 2700 4060 0 0 {name=N68 l=20n nfin=1}
T {1 fin: as N4} 1030 2750 0 0 0.2 0.2 {}
N 920 2750 920 2700 {lab=vdd}
N 920 2780 1000 2780 {lab=vdd}
N 1000 2780 1000 2700 {lab=vdd}
N 920 2810 920 2970 {lab=dn_state_b}
N 920 2970 920 3030 {lab=dn_state_b}
C {lab_wire.sym} 920 2970 0 0 {name=l13 lab=dn_state_b}
N 920 2970 1420 2970 {lab=dn_state_b}
N 1420 2970 1600 2970 {lab=dn_state_b}
N 1600 2970 1820 2970 {lab=dn_state_b}
N 1820 2970 2240 2970 {lab=dn_state_b}
N 2240 2970 2620 2970 {lab=dn_state_b}
N 1420 2970 1420 3290 {lab=dn_state_b}
C {devices/nmos_lvt.sym} 2700 4180 0 0 {name=N69 l=20n nfin=1}
N 1420 3350 1420 3400 {lab=vss}
C {devices/pmos_lvt.sym} 3600 3780 2 1 {name=N70 l=20n nfin=2}
T {2 fins: as N5} 1030 3030 0 0 0.2 0.2 {}
N 920 3060 1000 3060 {lab=vss}
N 1000 3060 1000 3180 {lab=vss}
N 920 3090 920 3120 {lab=dn_mid}
N 920 3120 920 3150 {lab=dn_mid}
C {lab_wire.sym} 920 3120 0 0 {name=l14 lab=dn_mid}
N 920 3120 1370 3120 {lab=dn_mid}
N 1370 3120 1370 3290 {lab=dn_mid}
C {devices/nmos_lvt.sym} 3600 4060 0 0 {name=N71 l=20n nfin=1}
N 1370 3350 1370 3400 {lab=vss}
C {capa.sym} -850 1320 0 0 {name=C3 value=\{0.2f*cap_scale\} m=1}
T {2 fins: as N6} 1030 3170 0 0 0.2 0.2 {}
N 920 3210 920 3400 {lab=vss}
N 920 3180 1000 3180 {lab=vss}
N 1000 3180 1000 3400 {lab=vss}

C {capa.sym} 3170 1320 0 1 {name=C4 value=\{0.1f*cap_scale\} m=1}
T {1 fin regular vt: as N7} 1930 2750 0 0 0.2 0.2 {}
N 1820 2750 1820 2700 {lab=vdd}
N 1820 2780 1900 2780 {lab=vdd}
N 1900 2780 1900 2700 {lab=vdd}
N 1820 2810 1820 2970 {lab=dn_state_b}
N 1740 2780 1780 2780 {lab=dn_i}
N 1740 2890 1740 2780 {lab=dn_i}
N 2720 2890 1740 2890 {lab=dn_i}

N 2620 2970 2620 2780 {lab=dn_state_b}
N 2620 2780 2680 2780 {lab=dn_state_b}
N 2620 2970 2620 3060 {lab=dn_state_b}
N 2620 3060 2680 3060 {lab=dn_state_b}
C {capa.sym} 4460 2320 0 0 {name=C5 value=\{0.05f*cap_scale\} m=1}
T {2 fins: as N8} 2830 2750 0 0 0.2 0.2 {}
N 2720 2750 2720 2700 {lab=vdd}
N 2720 2780 2800 2780 {lab=vdd}
N 2800 2780 2800 2700 {lab=vdd}
N 2720 2810 2720 2890 {lab=dn_i}
N 2720 2890 2720 2970 {lab=dn_i}
N 2720 2970 2720 3030 {lab=dn_i}
C {lab_wire.sym} 2720 2970 0 0 {name=l15 lab=dn_i}
C {capa.sym} 520 1320 0 0 {name=Cw_up_top value=\{0.15f*cap_scale*wire_scale\} m=1}
T {2 fins: as N9} 2830 3030 0 0 0.2 0.2 {}
N 2720 3090 2720 3400 {lab=vss}
N 2720 3060 2800 3060 {lab=vss}
N 2800 3060 2800 3400 {lab=vss}
N 2720 2970 3040 2970 {lab=dn_i}
N 3040 2970 3220 2970 {lab=dn_i}
N 3220 2970 3300 2970 {lab=dn_i}
N 3300 2970 3520 2970 {lab=dn_i}
N 3300 2970 3300 3520 {lab=dn_i}
N 3300 3520 -100 3520 {lab=dn_i}
N 3220 2970 3220 3290 {lab=dn_i}
C {capa.sym} 5300 2320 0 0 {name=Cw_reset value=\{0.15f*cap_scale*wire_scale\} m=1}
N 3220 3350 3220 3400 {lab=vss}

N 3520 2970 3520 2780 {lab=dn_i}
N 3520 2780 3580 2780 {lab=dn_i}
N 3520 2970 3520 3060 {lab=dn_i}
N 3520 3060 3580 3060 {lab=dn_i}
C {capa.sym} 470 1320 0 1 {name=Cw_up_arm value=\{0.15f*cap_scale*wire_scale\} m=1}
T {4 fins: light load in the pump,
same size as the up driver} 3730 2750 0 0 0.2 0.2 {}
N 3620 2750 3620 2700 {lab=vdd}
N 3620 2780 3700 2780 {lab=vdd}
N 3700 2780 3700 2700 {lab=vdd}
N 3620 2810 3620 2970 {lab=dnb}
N 3620 2970 3620 3030 {lab=dnb}
C {capa.sym} -450 1320 0 0 {name=Cw_ref value=\{0.15f*cap_scale*wire_scale\} m=1}
T {4 fins: as N23} 3730 3030 0 0 0.2 0.2 {}
N 3620 3090 3620 3400 {lab=vss}
N 3620 3060 3700 3060 {lab=vss}
N 3700 3060 3700 3400 {lab=vss}
N 3620 2970 4080 2970 {lab=dnb}
N 4080 2970 4420 2970 {lab=dnb}
N 4080 2970 4080 3290 {lab=dnb}
C {capa.sym} 1420 1320 0 0 {name=Cw_up_state_b value=\{0.15f*cap_scale*wire_scale\} m=1}
N 4080 3350 4080 3400 {lab=vss}

N 4420 2970 4420 2880 {lab=dnb}
N 4420 2880 4480 2880 {lab=dnb}
N 4420 2970 4420 3060 {lab=dnb}
N 4420 3060 4480 3060 {lab=dnb}
N 4420 3060 4420 3250 {lab=dnb}
N 4420 3250 6000 3250 {lab=dnb}
C {capa.sym} 1370 1320 0 1 {name=Cw_up_mid value=\{0.15f*cap_scale*wire_scale\} m=1}
T {8 fins: opens the dn drive on
ref_missing, so the down switch
no longer joins the pump's
source node to vctrl1 while
the reference is lost} 4630 2560 0 0 0.2 0.2 {}
N 4520 2750 4520 2700 {lab=vdd}
N 4520 2780 4460 2780 {lab=vdd}
N 4460 2780 4460 2700 {lab=vdd}
N 4520 2810 4520 2830 {lab=dn_hold}
N 4520 2830 4520 2850 {lab=dn_hold}
C {lab_wire.sym} 4980 2830 0 0 {name=l16 lab=dn_hold}
N 4520 2830 4980 2830 {lab=dn_hold}
N 4980 2830 4980 3290 {lab=dn_hold}
C {capa.sym} 3220 1320 0 0 {name=Cw_up_i value=\{0.15f*cap_scale*wire_scale\} m=1}
N 4980 3350 4980 3400 {lab=vss}
C {capa.sym} 4080 1320 0 1 {name=Cw_upb value=\{0.15f*cap_scale*wire_scale\} m=1}
T {8 fins: drives the pump's
32-fin NMOS switch and 4-fin
dummy inverter, in series
with N72} 4630 2860 0 0 0.2 0.2 {}
N 4520 2880 4600 2880 {lab=vdd}
N 4600 2880 4600 2700 {lab=vdd}
N 4520 2910 4520 2970 {lab=dn}
N 4520 2970 4520 3030 {lab=dn}
C {capa.sym} 4980 1320 0 1 {name=Cw_up value=\{0.15f*cap_scale*wire_scale\} m=1}
T {4 fins: as N13} 4630 3100 0 0 0.2 0.2 {}
N 4520 3090 4520 3400 {lab=vss}
N 4520 3060 4600 3060 {lab=vss}
N 4600 3060 4600 3400 {lab=vss}
N 4520 2970 5220 2970 {lab=dn}
N 5220 2970 5400 2970 {lab=dn}
N 5400 2970 6000 2970 {lab=dn}
N 5140 3060 5180 3060 {lab=ref_missing}
N 5140 2780 5140 3060 {lab=ref_missing}
N 5140 2780 4560 2780 {lab=ref_missing}
N 5140 3060 5140 3560 {lab=ref_missing}
C {capa.sym} 520 3320 0 0 {name=Cw_dn_top value=\{0.15f*cap_scale*wire_scale\} m=1}
T {1 fin: holds dn low
on ref_missing} 5330 2880 0 0 0.2 0.2 {}
N 5220 3030 5220 2970 {lab=dn}
N 5220 3090 5220 3400 {lab=vss}
N 5220 3060 5300 3060 {lab=vss}
N 5300 3060 5300 3400 {lab=vss}
N 5400 2970 5400 3290 {lab=dn}
C {capa.sym} 470 3320 0 1 {name=Cw_dn_arm value=\{0.15f*cap_scale*wire_scale\} m=1}
N 5400 3350 5400 3400 {lab=vss}

T {ref_missing flop} -900 3600 0 0 0.4 0.4 {}
N -1000 3700 20 3700 {lab=vdd}
N 20 3700 100 3700 {lab=vdd}
N 100 3700 920 3700 {lab=vdd}
N 920 3700 1000 3700 {lab=vdd}
N 1000 3700 2720 3700 {lab=vdd}
N 2720 3700 2800 3700 {lab=vdd}
N 2800 3700 3620 3700 {lab=vdd}
N 3620 3700 3700 3700 {lab=vdd}
N 20 4400 100 4400 {lab=vss}
N 100 4400 470 4400 {lab=vss}
N 470 4400 520 4400 {lab=vss}
N 520 4400 920 4400 {lab=vss}
N 920 4400 1000 4400 {lab=vss}
N 1000 4400 1380 4400 {lab=vss}
N 1380 4400 1430 4400 {lab=vss}
N 1430 4400 1820 4400 {lab=vss}
N 1820 4400 1900 4400 {lab=vss}
N 1900 4400 2300 4400 {lab=vss}
N 2300 4400 2720 4400 {lab=vss}
N 2720 4400 2800 4400 {lab=vss}
N 2800 4400 3180 4400 {lab=vss}
N 3180 4400 3230 4400 {lab=vss}
N 3230 4400 3620 4400 {lab=vss}
N 3620 4400 3700 4400 {lab=vss}
N 3700 4400 4080 4400 {lab=vss}
N 4080 4400 5800 4400 {lab=vss}

N -1400 3880 -200 3880 {lab=fb}
N -200 3880 -20 3880 {lab=fb}
N -200 3880 -200 4250 {lab=fb}
N -200 4250 760 4250 {lab=fb}
N 760 4250 2660 4250 {lab=fb}
N 760 4250 760 4180 {lab=fb}
N 760 4180 880 4180 {lab=fb}
N 760 4180 760 3780 {lab=fb}
N 760 3780 880 3780 {lab=fb}
N 2660 4250 2660 4060 {lab=fb}
N 2660 4060 2680 4060 {lab=fb}

N -100 3520 -100 3780 {lab=dn_i}
N -100 3780 -20 3780 {lab=dn_i}
N -100 3780 -100 4060 {lab=dn_i}
N -100 4060 -20 4060 {lab=dn_i}
C {capa.sym} -450 3320 0 0 {name=Cw_fb value=\{0.15f*cap_scale*wire_scale\} m=1}
T {1 fin: slow sample of dn gives
hold margin against the fb
edge that sets dn} 130 3750 0 0 0.2 0.2 {}
N 20 3750 20 3700 {lab=vdd}
N 20 3780 100 3780 {lab=vdd}
N 100 3780 100 3700 {lab=vdd}
N 20 3810 20 3830 {lab=miss_top}
N 20 3830 20 3850 {lab=miss_top}
C {lab_wire.sym} 20 3830 0 0 {name=l41 lab=miss_top}
N 20 3830 520 3830 {lab=miss_top}
N 520 3830 520 4290 {lab=miss_top}
C {capa.sym} 1420 3320 0 0 {name=Cw_dn_state_b value=\{0.15f*cap_scale*wire_scale\} m=1}
N 520 4350 520 4400 {lab=vss}
C {capa.sym} 1370 3320 0 1 {name=Cw_dn_mid value=\{0.15f*cap_scale*wire_scale\} m=1}
T {1 fin: as N59} 130 3850 0 0 0.2 0.2 {}
N 20 3880 100 3880 {lab=vdd}
N 100 3880 100 3780 {lab=vdd}
N 20 3910 20 3970 {lab=miss_first}
N 20 3970 20 4030 {lab=miss_first}
C {lab_wire.sym} 20 3970 0 0 {name=l42 lab=miss_first}
N 20 3970 470 3970 {lab=miss_first}
N 470 3970 820 3970 {lab=miss_first}
N 470 3970 470 4290 {lab=miss_first}
C {capa.sym} 3220 3320 0 1 {name=Cw_dn_i value=\{0.15f*cap_scale*wire_scale\} m=1}
N 470 4350 470 4400 {lab=vss}
C {capa.sym} 4080 3320 0 1 {name=Cw_dnb value=\{0.15f*cap_scale*wire_scale\} m=1}
T {1 fin: as N59} 130 4030 0 0 0.2 0.2 {}
N 20 4090 20 4400 {lab=vss}
N 20 4060 100 4060 {lab=vss}
N 100 4060 100 4400 {lab=vss}

N -60 3480 840 3480 {lab=reset}
N 840 3480 1740 3480 {lab=reset}
N 840 3480 840 3880 {lab=reset}
N 840 3880 880 3880 {lab=reset}
N 820 3970 820 4060 {lab=miss_first}
N 820 4060 880 4060 {lab=miss_first}
C {capa.sym} 5400 3320 0 0 {name=Cw_dn value=\{0.15f*cap_scale*wire_scale\} m=1}
T {1 fin: precharge, kept slower
than the fb pull-down to avoid
a glitch on fb falling} 1030 3750 0 0 0.2 0.2 {}
N 920 3750 920 3700 {lab=vdd}
N 920 3780 1000 3780 {lab=vdd}
N 1000 3780 1000 3700 {lab=vdd}
N 920 3810 920 3830 {lab=miss_pre}
N 920 3830 920 3850 {lab=miss_pre}
C {lab_wire.sym} 920 3830 0 0 {name=l43 lab=miss_pre}
N 920 3830 1430 3830 {lab=miss_pre}
N 1430 3830 1430 4290 {lab=miss_pre}
C {capa.sym} 4000 2320 0 0 {name=Cw_reset_b value=\{0.15f*cap_scale*wire_scale\} m=1}
N 1430 4350 1430 4400 {lab=vss}
C {capa.sym} 3600 2320 0 0 {name=Cw_reset_stack value=\{0.15f*cap_scale*wire_scale\} m=1}
T {1 fin: blocks the precharge
while reset clears the flop} 1030 3850 0 0 0.2 0.2 {}
N 920 3880 1000 3880 {lab=vdd}
N 1000 3880 1000 3780 {lab=vdd}
N 920 3910 920 3970 {lab=miss_second}
N 920 3970 920 4030 {lab=miss_second}
C {lab_wire.sym} 920 3970 0 0 {name=l44 lab=miss_second}
N 920 3970 1820 3970 {lab=miss_second}
N 1820 3970 2300 3970 {lab=miss_second}
N 2300 3970 2620 3970 {lab=miss_second}
N 2300 3970 2300 4290 {lab=miss_second}
C {capa.sym} 2200 2320 0 1 {name=Cw_rst value=\{0.15f*cap_scale*wire_scale\} m=1}
N 2300 4350 2300 4400 {lab=vss}
C {capa.sym} 2780 2320 0 1 {name=Cw_reset_hold value=\{0.15f*cap_scale*wire_scale\} m=1}
T {1 fin: evaluates within 20 ps
of fb, before dn rises} 1030 4030 0 0 0.2 0.2 {}
N 920 4060 1000 4060 {lab=vss}
N 1000 4060 1000 4180 {lab=vss}
N 920 4090 920 4120 {lab=miss_stack}
N 920 4120 920 4150 {lab=miss_stack}
C {lab_wire.sym} 920 4120 0 0 {name=l45 lab=miss_stack}
N 920 4120 1380 4120 {lab=miss_stack}
N 1380 4120 1380 4290 {lab=miss_stack}
C {capa.sym} -380 320 0 0 {name=Cw_ref_slow value=\{0.15f*cap_scale*wire_scale\} m=1}
N 1380 4350 1380 4400 {lab=vss}
C {capa.sym} 470 320 0 1 {name=Cw_ref_late_b value=\{0.15f*cap_scale*wire_scale\} m=1}
T {1 fin: as N64} 1030 4170 0 0 0.2 0.2 {}
N 920 4210 920 4400 {lab=vss}
N 920 4180 1000 4180 {lab=vss}
N 1000 4180 1000 4400 {lab=vss}

N 1740 3480 1740 4060 {lab=reset}
N 1740 4060 1780 4060 {lab=reset}
C {capa.sym} 1370 320 0 1 {name=Cw_ref_bad value=\{0.15f*cap_scale*wire_scale\} m=1}
T {1 fin: clears the sample
within the 30 ps reset
pulse, P side blocked
by N63} 1930 4030 0 0 0.2 0.2 {}
N 1820 4030 1820 3970 {lab=miss_second}
N 1820 4090 1820 4400 {lab=vss}
N 1820 4060 1900 4060 {lab=vss}
N 1900 4060 1900 4400 {lab=vss}

N 2620 3970 2620 3780 {lab=miss_second}
N 2620 3780 2680 3780 {lab=miss_second}
N 2620 3970 2620 4180 {lab=miss_second}
N 2620 4180 2680 4180 {lab=miss_second}
C {capa.sym} 1420 320 0 0 {name=Cw_ref_eval value=\{0.15f*cap_scale*wire_scale\} m=1}
T {1 fin: status level} 2830 3750 0 0 0.2 0.2 {}
N 2720 3750 2720 3700 {lab=vdd}
N 2720 3780 2800 3780 {lab=vdd}
N 2800 3780 2800 3700 {lab=vdd}
N 2720 3810 2720 3970 {lab=miss_b}
N 2720 3970 2720 4030 {lab=miss_b}
C {lab_wire.sym} 2720 3970 0 0 {name=l46 lab=miss_b}
C {capa.sym} 2270 320 0 1 {name=Cw_good_ref value=\{0.15f*cap_scale*wire_scale\} m=1}
T {1 fin: status level} 2830 4030 0 0 0.2 0.2 {}
N 2720 4060 2800 4060 {lab=vss}
N 2800 4060 2800 4180 {lab=vss}
N 2720 4090 2720 4120 {lab=miss_low}
N 2720 4120 2720 4150 {lab=miss_low}
C {lab_wire.sym} 2720 4120 0 0 {name=l47 lab=miss_low}
N 2720 4120 3180 4120 {lab=miss_low}
N 3180 4120 3180 4290 {lab=miss_low}
C {capa.sym} 2320 320 0 0 {name=Cw_ref_keep value=\{0.15f*cap_scale*wire_scale\} m=1}
N 3180 4350 3180 4400 {lab=vss}
C {capa.sym} -380 5320 0 0 {name=Cw_fb_slow value=\{0.15f*cap_scale*wire_scale\} m=1}
T {1 fin: status level} 2830 4170 0 0 0.2 0.2 {}
N 2720 4210 2720 4400 {lab=vss}
N 2720 4180 2800 4180 {lab=vss}
N 2800 4180 2800 4400 {lab=vss}
N 2720 3970 3230 3970 {lab=miss_b}
N 3230 3970 3520 3970 {lab=miss_b}
N 3230 3970 3230 4290 {lab=miss_b}
C {capa.sym} 470 5320 0 1 {name=Cw_fb_late_b value=\{0.15f*cap_scale*wire_scale\} m=1}
N 3230 4350 3230 4400 {lab=vss}

N 3520 3970 3520 3780 {lab=miss_b}
N 3520 3780 3580 3780 {lab=miss_b}
N 3520 3970 3520 4060 {lab=miss_b}
N 3520 4060 3580 4060 {lab=miss_b}
C {capa.sym} 1370 5320 0 1 {name=Cw_fb_bad value=\{0.15f*cap_scale*wire_scale\} m=1}
T {2 fins: drives the pump's
16-fin clear device and its
inverter} 3730 3750 0 0 0.2 0.2 {}
N 3620 3750 3620 3700 {lab=vdd}
N 3620 3780 3700 3780 {lab=vdd}
N 3700 3780 3700 3700 {lab=vdd}
N 3620 3810 3620 3970 {lab=ref_missing}
N 3620 3970 3620 4030 {lab=ref_missing}
C {capa.sym} 1420 5320 0 0 {name=Cw_fb_eval value=\{0.15f*cap_scale*wire_scale\} m=1}
T {1 fin: release of
ref_missing, not critical} 3730 4030 0 0 0.2 0.2 {}
N 3620 4090 3620 4400 {lab=vss}
N 3620 4060 3700 4060 {lab=vss}
N 3700 4060 3700 4400 {lab=vss}
N 3620 3970 4080 3970 {lab=ref_missing}
N 4080 3970 5140 3970 {lab=ref_missing}
N 5140 3970 6000 3970 {lab=ref_missing}
N 5140 3970 5140 3560 {lab=ref_missing}
N 4080 3970 4080 4290 {lab=ref_missing}
C {capa.sym} 2270 5320 0 1 {name=Cw_good_fb value=\{0.15f*cap_scale*wire_scale\} m=1}
N 4080 4350 4080 4400 {lab=vss}

T {phase_ok logic, fb sample} -900 4600 0 0 0.4 0.4 {}
N -1000 4700 20 4700 {lab=vdd}
N 20 4700 100 4700 {lab=vdd}
N 100 4700 920 4700 {lab=vdd}
N 920 4700 1000 4700 {lab=vdd}
N 1000 4700 1820 4700 {lab=vdd}
N 1820 4700 1900 4700 {lab=vdd}
N -600 5400 -380 5400 {lab=vss}
N -380 5400 20 5400 {lab=vss}
N 20 5400 100 5400 {lab=vss}
N 100 5400 470 5400 {lab=vss}
N 470 5400 920 5400 {lab=vss}
N 920 5400 1000 5400 {lab=vss}
N 1000 5400 1370 5400 {lab=vss}
N 1370 5400 1420 5400 {lab=vss}
N 1420 5400 1820 5400 {lab=vss}
N 1820 5400 1900 5400 {lab=vss}
N 1900 5400 2270 5400 {lab=vss}
N 2270 5400 2320 5400 {lab=vss}
N 2320 5400 5800 5400 {lab=vss}

N -1400 4970 -800 4970 {lab=fb}
C {capa.sym} 2320 5320 0 0 {name=Cw_fb_keep value=\{0.15f*cap_scale*wire_scale\} m=1}
T {as R1 for the fb side} -900 5020 0 0 0.2 0.2 {}
N -740 4970 -600 4970 {lab=fb_slow}
N -600 4970 -380 4970 {lab=fb_slow}
N -380 4970 -60 4970 {lab=fb_slow}
C {lab_wire.sym} -600 4970 0 0 {name=l61 lab=fb_slow}
N -600 4970 -600 5290 {lab=fb_slow}
C {capa.sym} 3900 320 0 0 {name=Cw_phase_nand value=\{0.15f*cap_scale*wire_scale\} m=1}
N -600 5350 -600 5400 {lab=vss}
T {as C1} -590 5190 0 0 0.2 0.2 {}
N -380 4970 -380 5290 {lab=fb_slow}
C {capa.sym} 3480 320 0 0 {name=Cw_phase_stack value=\{0.15f*cap_scale*wire_scale\} m=1}
N -380 5350 -380 5400 {lab=vss}

N -60 4970 -60 4780 {lab=fb_slow}
N -60 4780 -20 4780 {lab=fb_slow}
N -60 4970 -60 5060 {lab=fb_slow}
N -60 5060 -20 5060 {lab=fb_slow}
C {capa.sym} 4960 320 0 0 {name=Cw_phase_hold value=\{0.15f*cap_scale*wire_scale\} m=1}
T {1 fin: as N35} 130 4750 0 0 0.2 0.2 {}
N 20 4750 20 4700 {lab=vdd}
N 20 4780 100 4780 {lab=vdd}
N 100 4780 100 4700 {lab=vdd}
N 20 4810 20 4970 {lab=fb_late_b}
N 20 4970 20 5030 {lab=fb_late_b}
C {lab_wire.sym} 20 4970 0 0 {name=l62 lab=fb_late_b}
C {capa.sym} 5780 320 0 0 {name=Cw_phase_ok value=\{0.15f*cap_scale*wire_scale\} m=1}
T {1 fin: as N36} 130 5030 0 0 0.2 0.2 {}
N 20 5090 20 5400 {lab=vss}
N 20 5060 100 5060 {lab=vss}
N 100 5060 100 5400 {lab=vss}
N 20 4970 470 4970 {lab=fb_late_b}
N 470 4970 820 4970 {lab=fb_late_b}
N 470 4970 470 5290 {lab=fb_late_b}
C {capa.sym} 520 4320 0 0 {name=Cw_miss_top value=\{0.15f*cap_scale*wire_scale\} m=1}
N 470 5350 470 5400 {lab=vss}

N 820 4970 820 4780 {lab=fb_late_b}
N 820 4780 880 4780 {lab=fb_late_b}
N 820 4970 820 5060 {lab=fb_late_b}
N 820 5060 880 5060 {lab=fb_late_b}
N 820 5060 820 5250 {lab=fb_late_b}
N 2240 2970 2240 4560 {lab=dn_state_b}
N 2240 4560 860 4560 {lab=dn_state_b}
N 860 4560 860 4880 {lab=dn_state_b}
N 860 4880 880 4880 {lab=dn_state_b}
C {capa.sym} 470 4320 0 1 {name=Cw_miss_first value=\{0.15f*cap_scale*wire_scale\} m=1}
T {1 fin: as N38} 1030 4750 0 0 0.2 0.2 {}
N 920 4750 920 4700 {lab=vdd}
N 920 4780 1000 4780 {lab=vdd}
N 1000 4780 1000 4700 {lab=vdd}
N 920 4810 920 4830 {lab=fb_eval}
N 920 4830 920 4850 {lab=fb_eval}
C {lab_wire.sym} 920 4830 0 0 {name=l63 lab=fb_eval}
N 920 4830 1420 4830 {lab=fb_eval}
N 1420 4830 1420 5290 {lab=fb_eval}
C {capa.sym} 1430 4320 0 0 {name=Cw_miss_pre value=\{0.15f*cap_scale*wire_scale\} m=1}
N 1420 5350 1420 5400 {lab=vss}
C {capa.sym} 2300 4320 0 0 {name=Cw_miss_second value=\{0.15f*cap_scale*wire_scale\} m=1}
T {1 fin: as N39 for dn} 1030 4850 0 0 0.2 0.2 {}
N 920 4880 1000 4880 {lab=vdd}
N 1000 4880 1000 4780 {lab=vdd}
N 920 4910 920 4970 {lab=fb_bad}
N 920 4970 920 5030 {lab=fb_bad}
C {lab_wire.sym} 920 4970 0 0 {name=l64 lab=fb_bad}
C {capa.sym} 1380 4320 0 1 {name=Cw_miss_stack value=\{0.15f*cap_scale*wire_scale\} m=1}
T {1 fin: as N37} 1030 5030 0 0 0.2 0.2 {}
N 920 5090 920 5400 {lab=vss}
N 920 5060 1000 5060 {lab=vss}
N 1000 5060 1000 5400 {lab=vss}
N 920 4970 1370 4970 {lab=fb_bad}
N 1370 4970 1720 4970 {lab=fb_bad}
N 1370 4970 1370 5290 {lab=fb_bad}
C {capa.sym} 3230 4320 0 0 {name=Cw_miss_b value=\{0.15f*cap_scale*wire_scale\} m=1}
N 1370 5350 1370 5400 {lab=vss}

N 1720 4970 1720 4780 {lab=fb_bad}
N 1720 4780 1780 4780 {lab=fb_bad}
N 1720 4970 1720 5060 {lab=fb_bad}
N 1720 5060 1780 5060 {lab=fb_bad}
N 820 5250 1760 5250 {lab=fb_late_b}
N 1760 5250 1760 4880 {lab=fb_late_b}
N 1760 4880 1780 4880 {lab=fb_late_b}
C {capa.sym} 3180 4320 0 1 {name=Cw_miss_low value=\{0.15f*cap_scale*wire_scale\} m=1}
T {1 fin: as N41} 1930 4750 0 0 0.2 0.2 {}
N 1820 4750 1820 4700 {lab=vdd}
N 1820 4780 1900 4780 {lab=vdd}
N 1900 4780 1900 4700 {lab=vdd}
N 1820 4810 1820 4830 {lab=fb_keep}
N 1820 4830 1820 4850 {lab=fb_keep}
C {lab_wire.sym} 1820 4830 0 0 {name=l65 lab=fb_keep}
N 1820 4830 2320 4830 {lab=fb_keep}
N 2320 4830 2320 5290 {lab=fb_keep}
C {capa.sym} 4080 4320 0 1 {name=Cw_ref_missing value=\{0.15f*cap_scale*wire_scale\} m=1}
N 2320 5350 2320 5400 {lab=vss}
C {devices/pmos_lvt.sym} 4540 2780 2 0 {name=N72 l=20n nfin=8}
T {1 fin: as N42} 1930 4850 0 0 0.2 0.2 {}
N 1820 4880 1900 4880 {lab=vdd}
N 1900 4880 1900 4780 {lab=vdd}
N 1820 4910 1820 4970 {lab=good_fb}
N 1820 4970 1820 5030 {lab=good_fb}
C {lab_wire.sym} 1820 4970 0 0 {name=l66 lab=good_fb}
C {devices/nmos_lvt.sym} 5200 3060 0 0 {name=N73 l=20n nfin=1}
T {1 fin: as N40} 1930 5030 0 0 0.2 0.2 {}
N 1820 5090 1820 5400 {lab=vss}
N 1820 5060 1900 5060 {lab=vss}
N 1900 5060 1900 5400 {lab=vss}
N 1820 4970 2270 4970 {lab=good_fb}
N 2270 4970 2700 4970 {lab=good_fb}
N 2270 4970 2270 5290 {lab=good_fb}
C {capa.sym} 4980 3320 0 1 {name=Cw_dn_hold value=\{0.15f*cap_scale*wire_scale\} m=1}
N 2270 5350 2270 5400 {lab=vss}
N 2700 4970 2700 5500 {lab=good_fb}
N 2700 5500 -1100 5500 {lab=good_fb}
N -1100 5500 -1100 600 {lab=good_fb}
