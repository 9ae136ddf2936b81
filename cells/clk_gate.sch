v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -500 120 -500 {lab=vdd}
N 120 -500 520 -500 {lab=vdd}
N 520 -500 920 -500 {lab=vdd}
N 920 -500 1240 -500 {lab=vdd}
N 1240 -500 1520 -500 {lab=vdd}
N 1520 -500 1800 -500 {lab=vdd}
N 1800 -500 2120 -500 {lab=vdd}
N 2120 -500 2400 -500 {lab=vdd}
N 2400 -500 2680 -500 {lab=vdd}
N 2680 -500 3000 -500 {lab=vdd}
N 3000 -500 3280 -500 {lab=vdd}
N 3280 -500 3560 -500 {lab=vdd}
N 3560 -500 3880 -500 {lab=vdd}
N 3880 -500 4160 -500 {lab=vdd}
N 4160 -500 4440 -500 {lab=vdd}
N 4440 -500 4760 -500 {lab=vdd}
N 4760 -500 5040 -500 {lab=vdd}
N 5040 -500 5340 -500 {lab=vdd}
N -400 500 -300 500 {lab=vss}
N -300 500 -100 500 {lab=vss}
N -100 500 120 500 {lab=vss}
N 120 500 340 500 {lab=vss}
N 340 500 520 500 {lab=vss}
N 520 500 660 500 {lab=vss}
N 660 500 920 500 {lab=vss}
N 920 500 1040 500 {lab=vss}
N 1040 500 1240 500 {lab=vss}
N 1240 500 1520 500 {lab=vss}
N 1520 500 1600 500 {lab=vss}
N 1600 500 1800 500 {lab=vss}
N 1800 500 1920 500 {lab=vss}
N 1920 500 2120 500 {lab=vss}
N 2120 500 2400 500 {lab=vss}
N 2400 500 2480 500 {lab=vss}
N 2480 500 2680 500 {lab=vss}
N 2680 500 2800 500 {lab=vss}
N 2800 500 3000 500 {lab=vss}
N 3000 500 3280 500 {lab=vss}
N 3280 500 3360 500 {lab=vss}
N 3360 500 3560 500 {lab=vss}
N 3560 500 3680 500 {lab=vss}
N 3680 500 3880 500 {lab=vss}
N 3880 500 4160 500 {lab=vss}
N 4160 500 4240 500 {lab=vss}
N 4240 500 4440 500 {lab=vss}
N 4440 500 4560 500 {lab=vss}
N 4560 500 4760 500 {lab=vss}
N 4760 500 5040 500 {lab=vss}
N 5040 500 5120 500 {lab=vss}
N 5120 500 5340 500 {lab=vss}
N 5340 500 5640 500 {lab=vss}
N 5640 500 5780 500 {lab=vss}
N 5780 500 5980 500 {lab=vss}
N 260 -440 980 -440 {lab=ckb}
N 980 -440 1880 -440 {lab=ckb}
N 1880 -440 2740 -440 {lab=ckb}
N 2740 -440 3640 -440 {lab=ckb}
N 3640 -440 4520 -440 {lab=ckb}
N 4520 -440 5220 -440 {lab=ckb}
N 660 -460 1000 -460 {lab=ckd}
N 1000 -460 1860 -460 {lab=ckd}
N 1860 -460 2760 -460 {lab=ckd}
N 2760 -460 3620 -460 {lab=ckd}
N 3620 -460 4500 -460 {lab=ckd}
N -400 0 -100 0 {lab=ck}
N -100 0 80 0 {lab=ck}
N -100 0 -100 270 {lab=ck}
N -100 330 -100 500 {lab=vss}
N 80 -100 80 0 {lab=ck}
N 80 0 80 100 {lab=ck}
N 120 -500 120 -160 {lab=vdd}
N 120 -160 120 -130 {lab=vdd}
N 120 -100 200 -100 {lab=vdd}
N 200 -100 200 -160 {lab=vdd}
N 200 -160 120 -160 {lab=vdd}
N 120 130 120 160 {lab=vss}
N 120 160 120 500 {lab=vss}
N 120 100 200 100 {lab=vss}
N 200 100 200 160 {lab=vss}
N 200 160 120 160 {lab=vss}
N 120 -70 120 0 {lab=ckb}
N 120 0 120 70 {lab=ckb}
N 120 0 260 0 {lab=ckb}
N 260 0 340 0 {lab=ckb}
N 260 0 260 -440 {lab=ckb}
N 340 0 480 0 {lab=ckb}
N 340 0 340 270 {lab=ckb}
N 340 330 340 500 {lab=vss}
N 480 -100 480 0 {lab=ckb}
N 480 0 480 100 {lab=ckb}
N 520 -500 520 -160 {lab=vdd}
N 520 -160 520 -130 {lab=vdd}
N 520 -100 600 -100 {lab=vdd}
N 600 -100 600 -160 {lab=vdd}
N 600 -160 520 -160 {lab=vdd}
N 520 130 520 160 {lab=vss}
N 520 160 520 500 {lab=vss}
N 520 100 600 100 {lab=vss}
N 600 100 600 160 {lab=vss}
N 600 160 520 160 {lab=vss}
N 520 -70 520 0 {lab=ckd}
N 520 0 520 70 {lab=ckd}
N 520 0 660 0 {lab=ckd}
N 660 0 660 -460 {lab=ckd}
N 660 0 660 270 {lab=ckd}
N 660 330 660 500 {lab=vss}
N -400 -200 -300 -200 {lab=en_async}
N -300 -200 890 -200 {lab=en_async}
N -300 -200 -300 270 {lab=en_async}
N -300 330 -300 500 {lab=vss}
N 920 -80 920 -500 {lab=vdd}
N 920 80 920 500 {lab=vss}
N 890 -200 890 -80 {lab=en_async}
N 890 -80 890 80 {lab=en_async}
N 950 -80 950 0 {lab=m1}
N 950 0 950 80 {lab=m1}
N 950 0 1040 0 {lab=m1}
N 1040 0 1200 0 {lab=m1}
N 1040 0 1040 270 {lab=m1}
N 1040 330 1040 500 {lab=vss}
N 920 -40 980 -40 {lab=ckb}
N 980 -40 980 -440 {lab=ckb}
N 920 40 1000 40 {lab=ckd}
N 1000 40 1000 -460 {lab=ckd}
N 1240 -500 1240 -160 {lab=vdd}
N 1240 -160 1240 -130 {lab=vdd}
N 1240 -100 1320 -100 {lab=vdd}
N 1320 -100 1320 -160 {lab=vdd}
N 1320 -160 1240 -160 {lab=vdd}
N 1240 130 1240 160 {lab=vss}
N 1240 160 1240 500 {lab=vss}
N 1240 100 1320 100 {lab=vss}
N 1320 100 1320 160 {lab=vss}
N 1320 160 1240 160 {lab=vss}
N 1200 -100 1200 0 {lab=m1}
N 1200 0 1200 20 {lab=m1}
N 1200 20 1200 100 {lab=m1}
N 1240 -70 1240 -20 {lab=a1}
N 1240 -20 1240 70 {lab=a1}
N 1520 -500 1520 -160 {lab=vdd}
N 1520 -160 1520 -130 {lab=vdd}
N 1520 -100 1440 -100 {lab=vdd}
N 1440 -100 1440 -160 {lab=vdd}
N 1440 -160 1520 -160 {lab=vdd}
N 1520 130 1520 160 {lab=vss}
N 1520 160 1520 500 {lab=vss}
N 1520 100 1440 100 {lab=vss}
N 1440 100 1440 160 {lab=vss}
N 1440 160 1520 160 {lab=vss}
N 1520 -70 1520 20 {lab=m1}
N 1520 20 1520 70 {lab=m1}
N 1560 -100 1560 -20 {lab=a1}
N 1560 -20 1560 100 {lab=a1}
N 1240 -20 1560 -20 {lab=a1}
N 1560 -20 1600 -20 {lab=a1}
N 1600 -20 1770 -20 {lab=a1}
N 1600 -20 1600 270 {lab=a1}
N 1600 330 1600 500 {lab=vss}
N 1520 20 1200 20 {lab=m1}
N 1800 -80 1800 -500 {lab=vdd}
N 1800 80 1800 500 {lab=vss}
N 1770 -80 1770 -20 {lab=a1}
N 1770 -20 1770 80 {lab=a1}
N 1830 -80 1830 0 {lab=m2}
N 1830 0 1830 80 {lab=m2}
N 1830 0 1920 0 {lab=m2}
N 1920 0 2080 0 {lab=m2}
N 1920 0 1920 270 {lab=m2}
N 1920 330 1920 500 {lab=vss}
N 1800 -40 1860 -40 {lab=ckd}
N 1860 -40 1860 -460 {lab=ckd}
N 1800 40 1880 40 {lab=ckb}
N 1880 40 1880 -440 {lab=ckb}
N 2120 -500 2120 -160 {lab=vdd}
N 2120 -160 2120 -130 {lab=vdd}
N 2120 -100 2200 -100 {lab=vdd}
N 2200 -100 2200 -160 {lab=vdd}
N 2200 -160 2120 -160 {lab=vdd}
N 2120 130 2120 160 {lab=vss}
N 2120 160 2120 500 {lab=vss}
N 2120 100 2200 100 {lab=vss}
N 2200 100 2200 160 {lab=vss}
N 2200 160 2120 160 {lab=vss}
N 2080 -100 2080 0 {lab=m2}
N 2080 0 2080 20 {lab=m2}
N 2080 20 2080 100 {lab=m2}
N 2120 -70 2120 -20 {lab=s1}
N 2120 -20 2120 70 {lab=s1}
N 2400 -500 2400 -160 {lab=vdd}
N 2400 -160 2400 -130 {lab=vdd}
N 2400 -100 2320 -100 {lab=vdd}
N 2320 -100 2320 -160 {lab=vdd}
N 2320 -160 2400 -160 {lab=vdd}
N 2400 130 2400 160 {lab=vss}
N 2400 160 2400 500 {lab=vss}
N 2400 100 2320 100 {lab=vss}
N 2320 100 2320 160 {lab=vss}
N 2320 160 2400 160 {lab=vss}
N 2400 -70 2400 20 {lab=m2}
N 2400 20 2400 70 {lab=m2}
N 2440 -100 2440 -20 {lab=s1}
N 2440 -20 2440 100 {lab=s1}
N 2120 -20 2440 -20 {lab=s1}
N 2440 -20 2480 -20 {lab=s1}
N 2480 -20 2650 -20 {lab=s1}
N 2480 -20 2480 270 {lab=s1}
N 2480 330 2480 500 {lab=vss}
N 2400 20 2080 20 {lab=m2}
N 2680 -80 2680 -500 {lab=vdd}
N 2680 80 2680 500 {lab=vss}
N 2650 -80 2650 -20 {lab=s1}
N 2650 -20 2650 80 {lab=s1}
N 2710 -80 2710 0 {lab=m3}
N 2710 0 2710 80 {lab=m3}
N 2710 0 2800 0 {lab=m3}
N 2800 0 2960 0 {lab=m3}
N 2800 0 2800 270 {lab=m3}
N 2800 330 2800 500 {lab=vss}
N 2680 -40 2740 -40 {lab=ckb}
N 2740 -40 2740 -440 {lab=ckb}
N 2680 40 2760 40 {lab=ckd}
N 2760 40 2760 -460 {lab=ckd}
N 3000 -500 3000 -160 {lab=vdd}
N 3000 -160 3000 -130 {lab=vdd}
N 3000 -100 3080 -100 {lab=vdd}
N 3080 -100 3080 -160 {lab=vdd}
N 3080 -160 3000 -160 {lab=vdd}
N 3000 130 3000 160 {lab=vss}
N 3000 160 3000 500 {lab=vss}
N 3000 100 3080 100 {lab=vss}
N 3080 100 3080 160 {lab=vss}
N 3080 160 3000 160 {lab=vss}
N 2960 -100 2960 0 {lab=m3}
N 2960 0 2960 20 {lab=m3}
N 2960 20 2960 100 {lab=m3}
N 3000 -70 3000 -20 {lab=a2}
N 3000 -20 3000 70 {lab=a2}
N 3280 -500 3280 -160 {lab=vdd}
N 3280 -160 3280 -130 {lab=vdd}
N 3280 -100 3200 -100 {lab=vdd}
N 3200 -100 3200 -160 {lab=vdd}
N 3200 -160 3280 -160 {lab=vdd}
N 3280 130 3280 160 {lab=vss}
N 3280 160 3280 500 {lab=vss}
N 3280 100 3200 100 {lab=vss}
N 3200 100 3200 160 {lab=vss}
N 3200 160 3280 160 {lab=vss}
N 3280 -70 3280 20 {lab=m3}
N 3280 20 3280 70 {lab=m3}
N 3320 -100 3320 -20 {lab=a2}
N 3320 -20 3320 100 {lab=a2}
N 3000 -20 3320 -20 {lab=a2}
N 3320 -20 3360 -20 {lab=a2}
N 3360 -20 3530 -20 {lab=a2}
N 3360 -20 3360 270 {lab=a2}
N 3360 330 3360 500 {lab=vss}
N 3280 20 2960 20 {lab=m3}
N 3560 -80 3560 -500 {lab=vdd}
N 3560 80 3560 500 {lab=vss}
N 3530 -80 3530 -20 {lab=a2}
N 3530 -20 3530 80 {lab=a2}
N 3590 -80 3590 0 {lab=m4}
N 3590 0 3590 80 {lab=m4}
N 3590 0 3680 0 {lab=m4}
N 3680 0 3840 0 {lab=m4}
N 3680 0 3680 270 {lab=m4}
N 3680 330 3680 500 {lab=vss}
N 3560 -40 3620 -40 {lab=ckd}
N 3620 -40 3620 -460 {lab=ckd}
N 3560 40 3640 40 {lab=ckb}
N 3640 40 3640 -440 {lab=ckb}
N 3880 -500 3880 -160 {lab=vdd}
N 3880 -160 3880 -130 {lab=vdd}
N 3880 -100 3960 -100 {lab=vdd}
N 3960 -100 3960 -160 {lab=vdd}
N 3960 -160 3880 -160 {lab=vdd}
N 3880 130 3880 160 {lab=vss}
N 3880 160 3880 500 {lab=vss}
N 3880 100 3960 100 {lab=vss}
N 3960 100 3960 160 {lab=vss}
N 3960 160 3880 160 {lab=vss}
N 3840 -100 3840 0 {lab=m4}
N 3840 0 3840 20 {lab=m4}
N 3840 20 3840 100 {lab=m4}
N 3880 -70 3880 -20 {lab=s2}
N 3880 -20 3880 70 {lab=s2}
N 4160 -500 4160 -160 {lab=vdd}
N 4160 -160 4160 -130 {lab=vdd}
N 4160 -100 4080 -100 {lab=vdd}
N 4080 -100 4080 -160 {lab=vdd}
N 4080 -160 4160 -160 {lab=vdd}
N 4160 130 4160 160 {lab=vss}
N 4160 160 4160 500 {lab=vss}
N 4160 100 4080 100 {lab=vss}
N 4080 100 4080 160 {lab=vss}
N 4080 160 4160 160 {lab=vss}
N 4160 -70 4160 20 {lab=m4}
N 4160 20 4160 70 {lab=m4}
N 4200 -100 4200 -20 {lab=s2}
N 4200 -20 4200 100 {lab=s2}
N 3880 -20 4200 -20 {lab=s2}
N 4200 -20 4240 -20 {lab=s2}
N 4240 -20 4410 -20 {lab=s2}
N 4240 -20 4240 270 {lab=s2}
N 4240 330 4240 500 {lab=vss}
N 4160 20 3840 20 {lab=m4}
N 4440 -80 4440 -500 {lab=vdd}
N 4440 80 4440 500 {lab=vss}
N 4410 -80 4410 -20 {lab=s2}
N 4410 -20 4410 80 {lab=s2}
N 4470 -80 4470 0 {lab=m5}
N 4470 0 4470 80 {lab=m5}
N 4470 0 4560 0 {lab=m5}
N 4560 0 4720 0 {lab=m5}
N 4560 0 4560 270 {lab=m5}
N 4560 330 4560 500 {lab=vss}
N 4440 -40 4500 -40 {lab=ckd}
N 4500 -40 4500 -460 {lab=ckd}
N 4440 40 4520 40 {lab=ckb}
N 4520 40 4520 -440 {lab=ckb}
N 4760 -500 4760 -160 {lab=vdd}
N 4760 -160 4760 -130 {lab=vdd}
N 4760 -100 4840 -100 {lab=vdd}
N 4840 -100 4840 -160 {lab=vdd}
N 4840 -160 4760 -160 {lab=vdd}
N 4760 130 4760 160 {lab=vss}
N 4760 160 4760 500 {lab=vss}
N 4760 100 4840 100 {lab=vss}
N 4840 100 4840 160 {lab=vss}
N 4840 160 4760 160 {lab=vss}
N 4720 -100 4720 0 {lab=m5}
N 4720 0 4720 20 {lab=m5}
N 4720 20 4720 100 {lab=m5}
N 4760 -70 4760 -20 {lab=lq}
N 4760 -20 4760 70 {lab=lq}
N 5040 -500 5040 -160 {lab=vdd}
N 5040 -160 5040 -130 {lab=vdd}
N 5040 -100 4960 -100 {lab=vdd}
N 4960 -100 4960 -160 {lab=vdd}
N 4960 -160 5040 -160 {lab=vdd}
N 5040 130 5040 160 {lab=vss}
N 5040 160 5040 500 {lab=vss}
N 5040 100 4960 100 {lab=vss}
N 4960 100 4960 160 {lab=vss}
N 4960 160 5040 160 {lab=vss}
N 5040 -70 5040 20 {lab=m5}
N 5040 20 5040 70 {lab=m5}
N 5080 -100 5080 -20 {lab=lq}
N 5080 -20 5080 100 {lab=lq}
N 4760 -20 5080 -20 {lab=lq}
N 5080 -20 5120 -20 {lab=lq}
N 5120 -20 5260 -20 {lab=lq}
N 5120 -20 5120 270 {lab=lq}
N 5120 330 5120 500 {lab=vss}
N 5040 20 4720 20 {lab=m5}
N 5260 -20 5260 -230 {lab=lq}
N 5260 -230 5300 -230 {lab=lq}
N 5260 -20 5260 200 {lab=lq}
N 5260 200 5580 200 {lab=lq}
N 5580 200 5580 100 {lab=lq}
N 5580 100 5600 100 {lab=lq}
N 5220 -440 5220 0 {lab=ckb}
N 5220 0 5300 0 {lab=ckb}
N 5300 -110 5300 0 {lab=ckb}
N 5300 0 5300 100 {lab=ckb}
N 5340 -500 5340 -290 {lab=vdd}
N 5340 -290 5340 -260 {lab=vdd}
N 5340 -230 5420 -230 {lab=vdd}
N 5420 -230 5420 -290 {lab=vdd}
N 5420 -290 5340 -290 {lab=vdd}
N 5340 -110 5420 -110 {lab=vdd}
N 5420 -110 5420 -230 {lab=vdd}
N 5340 -200 5340 -170 {lab=nx}
N 5340 -170 5340 -140 {lab=nx}
N 5340 -170 5780 -170 {lab=nx}
N 5780 -170 5780 270 {lab=nx}
N 5780 330 5780 500 {lab=vss}
N 5340 -80 5340 0 {lab=gck}
N 5340 0 5340 70 {lab=gck}
N 5340 0 5640 0 {lab=gck}
N 5640 0 5640 70 {lab=gck}
N 5640 0 5980 0 {lab=gck}
N 5980 0 6180 0 {lab=gck}
N 5980 0 5980 270 {lab=gck}
N 5980 330 5980 500 {lab=vss}
N 5340 130 5340 160 {lab=vss}
N 5340 160 5340 500 {lab=vss}
N 5340 100 5420 100 {lab=vss}
N 5420 100 5420 160 {lab=vss}
N 5420 160 5340 160 {lab=vss}
N 5640 130 5640 160 {lab=vss}
N 5640 160 5640 500 {lab=vss}
N 5640 100 5720 100 {lab=vss}
N 5720 100 5720 160 {lab=vss}
N 5720 160 5640 160 {lab=vss}
C {iopin.sym} -400 0 0 1 {name=p1 lab=ck}
C {iopin.sym} -400 -200 0 1 {name=p2 lab=en_async}
C {iopin.sym} 6180 0 0 0 {name=p3 lab=gck}
C {iopin.sym} -400 -500 0 1 {name=p4 lab=vdd}
C {iopin.sym} -400 500 0 1 {name=p5 lab=vss}
C {capa.sym} -100 300 0 0 {name=Cw1 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {capa.sym} -300 300 0 0 {name=Cw2 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/pmos_lvt.sym} 100 -100 2 1 {name=NI1p l=20n nfin=2}
T {2 fins: the ring phase sees 4
fins, ckb fanout about 6} -280 -170 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 100 100 0 0 {name=NI1n l=20n nfin=2}
T {2 fins: the ring phase
sees 4 fins, ckb fanout
about 6} -90 150 0 0 0.2 0.2 {}
C {lab_wire.sym} 340 0 0 0 {name=l1 lab=ckb}
C {capa.sym} 340 300 0 0 {name=Cw4 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/pmos_lvt.sym} 500 -100 2 1 {name=NI2p l=20n nfin=3}
T {3 fins: fast ckd keeps the
ckb to ckd overlap short} 280 -300 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 500 100 0 0 {name=NI2n l=20n nfin=3}
T {3 fins: fast ckd
keeps the ckb to
ckd overlap short} 350 120 0 0 0.2 0.2 {}
C {lab_wire.sym} 660 0 0 0 {name=l2 lab=ckd}
C {capa.sym} 660 300 0 0 {name=Cw5 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/pmos_lvt.sym} 920 -60 1 1 {name=NS1mtp l=20n nfin=2}
T {2 fins: synchroniser master, open
while ck is high, overdrives the
1-fin rvt keeper} 690 -300 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 920 60 1 0 {name=NS1mtn l=20n nfin=2}
T {2 fins: synchroniser
master, open while ck is
high, overdrives the 1-fin
rvt keeper} 730 340 0 0 0.2 0.2 {}
C {lab_wire.sym} 1040 0 0 0 {name=l3 lab=m1}
C {capa.sym} 1040 300 0 0 {name=Cw6 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/pmos_lvt.sym} 1220 -100 2 1 {name=NS1mip l=20n nfin=2}
T {2 fins: writes the next latch
through its pass gate} 1010 -300 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1220 100 0 0 {name=NS1min l=20n nfin=2}
T {2 fins: writes the
next latch through its
pass gate} 1050 340 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 1540 -100 2 0 {name=NS1mkp l=20n nfin=1}
T {1 fin rvt: weak keeper, loses
to the pass gate} 1250 -300 0 0 0.2 0.2 {}
C {devices/nmos_rvt.sym} 1540 100 0 1 {name=NS1mkn l=20n nfin=1}
T {1 fin rvt: weak keeper, loses
to the pass gate} 1250 170 0 0 0.2 0.2 {}
C {lab_wire.sym} 1600 -20 0 0 {name=l4 lab=a1}
C {capa.sym} 1600 300 0 0 {name=Cw7 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/pmos_lvt.sym} 1800 -60 1 1 {name=NS1stp l=20n nfin=2}
T {2 fins: synchroniser slave, open
while ck is low, overdrives the
1-fin rvt keeper} 1570 -300 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1800 60 1 0 {name=NS1stn l=20n nfin=2}
T {2 fins: synchroniser
slave, open while ck is
low, overdrives the 1-fin
rvt keeper} 1610 340 0 0 0.2 0.2 {}
C {lab_wire.sym} 1920 0 0 0 {name=l5 lab=m2}
C {capa.sym} 1920 300 0 0 {name=Cw8 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/pmos_lvt.sym} 2100 -100 2 1 {name=NS1sip l=20n nfin=2}
T {2 fins: writes the next latch
through its pass gate} 1890 -300 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 2100 100 0 0 {name=NS1sin l=20n nfin=2}
T {2 fins: writes the
next latch through its
pass gate} 1930 340 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 2420 -100 2 0 {name=NS1skp l=20n nfin=1}
T {1 fin rvt: weak keeper, loses
to the pass gate} 2130 -300 0 0 0.2 0.2 {}
C {devices/nmos_rvt.sym} 2420 100 0 1 {name=NS1skn l=20n nfin=1}
T {1 fin rvt: weak keeper, loses
to the pass gate} 2130 170 0 0 0.2 0.2 {}
C {lab_wire.sym} 2480 -20 0 0 {name=l6 lab=s1}
C {capa.sym} 2480 300 0 0 {name=Cw9 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/pmos_lvt.sym} 2680 -60 1 1 {name=NS2mtp l=20n nfin=2}
T {2 fins: second flop master,
overdrives the 1-fin rvt
keeper} 2450 -300 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 2680 60 1 0 {name=NS2mtn l=20n nfin=2}
T {2 fins: second flop master,
overdrives the 1-fin rvt
keeper} 2490 340 0 0 0.2 0.2 {}
C {lab_wire.sym} 2800 0 0 0 {name=l7 lab=m3}
C {capa.sym} 2800 300 0 0 {name=Cw10 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/pmos_lvt.sym} 2980 -100 2 1 {name=NS2mip l=20n nfin=2}
T {2 fins: writes the next latch
through its pass gate} 2770 -300 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 2980 100 0 0 {name=NS2min l=20n nfin=2}
T {2 fins: writes the
next latch through its
pass gate} 2810 340 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 3300 -100 2 0 {name=NS2mkp l=20n nfin=1}
T {1 fin rvt: weak keeper, loses
to the pass gate} 3010 -300 0 0 0.2 0.2 {}
C {devices/nmos_rvt.sym} 3300 100 0 1 {name=NS2mkn l=20n nfin=1}
T {1 fin rvt: weak keeper, loses
to the pass gate} 3010 170 0 0 0.2 0.2 {}
C {lab_wire.sym} 3360 -20 0 0 {name=l8 lab=a2}
C {capa.sym} 3360 300 0 0 {name=Cw11 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/pmos_slvt.sym} 3560 -60 1 1 {name=NS2stp l=20n nfin=3}
T {3 fins slvt: s2 to lq settles in
the low half at ss, overdrives
the keeper} 3330 -300 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 3560 60 1 0 {name=NS2stn l=20n nfin=3}
T {3 fins slvt: s2 to lq
settles in the low half at
ss, overdrives the keeper} 3370 340 0 0 0.2 0.2 {}
C {lab_wire.sym} 3680 0 0 0 {name=l9 lab=m4}
C {capa.sym} 3680 300 0 0 {name=Cw12 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/pmos_slvt.sym} 3860 -100 2 1 {name=NS2sip l=20n nfin=3}
T {3 fins slvt: s2 to lq settles
in the low half at ss} 3650 -300 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 3860 100 0 0 {name=NS2sin l=20n nfin=3}
T {3 fins slvt: s2 to lq
settles in the low half
at ss} 3690 340 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 4180 -100 2 0 {name=NS2skp l=20n nfin=1}
T {1 fin rvt: weak keeper, loses
to the pass gate} 3890 -300 0 0 0.2 0.2 {}
C {devices/nmos_rvt.sym} 4180 100 0 1 {name=NS2skn l=20n nfin=1}
T {1 fin rvt: weak keeper, loses
to the pass gate} 3890 170 0 0 0.2 0.2 {}
C {lab_wire.sym} 4240 -20 0 0 {name=l10 lab=s2}
C {capa.sym} 4240 300 0 0 {name=Cw13 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/pmos_slvt.sym} 4440 -60 1 1 {name=NLtp l=20n nfin=3}
T {3 fins slvt: s2 to lq settles in
the low half at ss, overdrives
the keeper} 4210 -300 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 4440 60 1 0 {name=NLtn l=20n nfin=3}
T {3 fins slvt: s2 to lq
settles in the low half at
ss, overdrives the keeper} 4250 340 0 0 0.2 0.2 {}
C {lab_wire.sym} 4560 0 0 0 {name=l11 lab=m5}
C {capa.sym} 4560 300 0 0 {name=Cw14 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/pmos_slvt.sym} 4740 -100 2 1 {name=NLip l=20n nfin=3}
T {3 fins slvt: s2 to lq settles
in the low half at ss} 4530 -300 0 0 0.2 0.2 {}
C {devices/nmos_slvt.sym} 4740 100 0 0 {name=NLin l=20n nfin=3}
T {3 fins slvt: s2 to lq
settles in the low half
at ss} 4570 340 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 5060 -100 2 0 {name=NLkp l=20n nfin=1}
T {1 fin rvt: weak keeper, loses
to the pass gate} 4770 -300 0 0 0.2 0.2 {}
C {devices/nmos_rvt.sym} 5060 100 0 1 {name=NLkn l=20n nfin=1}
T {1 fin rvt: weak keeper, loses
to the pass gate} 4770 170 0 0 0.2 0.2 {}
C {lab_wire.sym} 5120 -20 0 0 {name=l12 lab=lq}
C {capa.sym} 5120 300 0 0 {name=Cw15 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/pmos_lvt.sym} 5320 -230 2 1 {name=NGp1 l=20n nfin=4}
T {4 fins: series pull-up matched
to the 2-fin pull-down} 5440 -330 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 5320 -110 2 1 {name=NGp2 l=20n nfin=4}
T {4 fins: series pull-up matched
to the 2-fin pull-down} 5440 -150 0 0 0.2 0.2 {}
C {lab_wire.sym} 5780 -170 0 0 {name=l13 lab=nx}
C {capa.sym} 5780 300 0 0 {name=Cw16 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/nmos_lvt.sym} 5320 100 0 0 {name=NGn1 l=20n nfin=2}
T {2 fins: gck falls as fast as it
rises into the 3-fin buffer} 5360 220 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 5620 100 0 0 {name=NGn2 l=20n nfin=2}
T {2 fins: holds
gck low while
the gate is off} 5660 180 0 0 0.2 0.2 {}
C {capa.sym} 5980 300 0 0 {name=Cw3 value=\{0.15f*cap_scale*wire_scale\} m=1}
