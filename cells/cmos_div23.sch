v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -720 220 -720 {lab=vdd}
N 220 -720 700 -720 {lab=vdd}
N 700 -720 1700 -720 {lab=vdd}
N 1700 -720 2200 -720 {lab=vdd}
N 2200 -720 3200 -720 {lab=vdd}
N 3200 -720 3700 -720 {lab=vdd}
N 3700 -720 4700 -720 {lab=vdd}
N 4700 -720 5200 -720 {lab=vdd}
N 5200 -720 6200 -720 {lab=vdd}
N -200 900 220 900 {lab=vss}
N 220 900 380 900 {lab=vss}
N 380 900 700 900 {lab=vss}
N 700 900 780 900 {lab=vss}
N 780 900 980 900 {lab=vss}
N 980 900 1180 900 {lab=vss}
N 1180 900 1600 900 {lab=vss}
N 1600 900 1700 900 {lab=vss}
N 1700 900 1820 900 {lab=vss}
N 1820 900 2200 900 {lab=vss}
N 2200 900 2280 900 {lab=vss}
N 2280 900 2480 900 {lab=vss}
N 2480 900 2680 900 {lab=vss}
N 2680 900 3100 900 {lab=vss}
N 3100 900 3200 900 {lab=vss}
N 3200 900 3320 900 {lab=vss}
N 3320 900 3700 900 {lab=vss}
N 3700 900 3780 900 {lab=vss}
N 3780 900 3980 900 {lab=vss}
N 3980 900 4600 900 {lab=vss}
N 4600 900 4700 900 {lab=vss}
N 4700 900 4820 900 {lab=vss}
N 4820 900 5200 900 {lab=vss}
N 5200 900 5280 900 {lab=vss}
N 5280 900 5480 900 {lab=vss}
N 5480 900 5680 900 {lab=vss}
N 5680 900 6100 900 {lab=vss}
N 6100 900 6200 900 {lab=vss}
N 6200 900 6320 900 {lab=vss}
N -200 -680 540 -680 {lab=p}
N 100 -660 520 -660 {lab=clk}
N 520 -660 3520 -660 {lab=clk}
N 340 -640 2020 -640 {lab=clkb}
N 2020 -640 5020 -640 {lab=clkb}
N -200 -620 5040 -620 {lab=modin}
N -200 -600 5080 -600 {lab=modinb}
N 1020 -580 2080 -580 {lab=e2}
N 1300 -560 2040 -560 {lab=e2b}
N 2520 -540 3600 -540 {lab=q1}
N 2800 -520 3560 -520 {lab=q1b}
N 2100 -500 4300 -500 {lab=out}
N 4300 -500 5060 -500 {lab=out}
N 5060 -500 6600 -500 {lab=out}
N 2060 -480 4020 -480 {lab=outb}
N 4020 -480 5100 -480 {lab=outb}
N 560 -460 5520 -460 {lab=modout}
N 5520 -460 6600 -460 {lab=modout}
N 600 -440 5800 -440 {lab=modoutb}
N 5800 -440 6600 -440 {lab=modoutb}
N -200 0 100 0 {lab=clk}
N 100 0 180 0 {lab=clk}
N 100 0 100 -660 {lab=clk}
N 180 -100 180 0 {lab=clk}
N 180 0 180 100 {lab=clk}
N 220 -720 220 -160 {lab=vdd}
N 220 -160 220 -130 {lab=vdd}
N 220 -100 300 -100 {lab=vdd}
N 300 -100 300 -160 {lab=vdd}
N 300 -160 220 -160 {lab=vdd}
N 220 -70 220 0 {lab=clkb}
N 220 0 220 70 {lab=clkb}
N 220 0 340 0 {lab=clkb}
N 340 0 380 0 {lab=clkb}
N 340 0 340 -640 {lab=clkb}
N 380 0 380 470 {lab=clkb}
N 380 530 380 900 {lab=vss}
N 220 130 220 160 {lab=vss}
N 220 160 220 900 {lab=vss}
N 220 100 300 100 {lab=vss}
N 300 100 300 160 {lab=vss}
N 300 160 220 160 {lab=vss}
N 700 -720 700 -330 {lab=vdd}
N 700 -330 700 -280 {lab=vdd}
N 700 -250 620 -250 {lab=vdd}
N 620 -250 620 -330 {lab=vdd}
N 620 -330 700 -330 {lab=vdd}
N 1700 -720 1700 -330 {lab=vdd}
N 1700 -330 1700 -280 {lab=vdd}
N 1700 -250 1780 -250 {lab=vdd}
N 1780 -250 1780 -330 {lab=vdd}
N 1780 -330 1700 -330 {lab=vdd}
N 700 780 700 820 {lab=vss}
N 700 820 700 900 {lab=vss}
N 700 750 620 750 {lab=vss}
N 620 750 620 820 {lab=vss}
N 620 820 700 820 {lab=vss}
N 1700 780 1700 820 {lab=vss}
N 1700 820 1700 900 {lab=vss}
N 1700 750 1780 750 {lab=vss}
N 1780 750 1780 820 {lab=vss}
N 1780 820 1700 820 {lab=vss}
N 700 -220 700 -150 {lab=e2}
N 700 -150 700 600 {lab=e2}
N 700 600 700 720 {lab=e2}
N 1700 -220 1700 -130 {lab=e2b}
N 1700 -130 1700 600 {lab=e2b}
N 1700 600 1700 720 {lab=e2b}
N 740 -250 740 -130 {lab=e2b}
N 740 -130 740 750 {lab=e2b}
N 1660 -250 1660 -150 {lab=e2}
N 1660 -150 1660 750 {lab=e2}
N 700 -150 840 -150 {lab=e2}
N 840 -150 1020 -150 {lab=e2}
N 1020 -150 1660 -150 {lab=e2}
N 1700 -130 1400 -130 {lab=e2b}
N 1400 -130 1300 -130 {lab=e2b}
N 1300 -130 740 -130 {lab=e2b}
N 1020 -150 1020 -580 {lab=e2}
N 1300 -130 1300 -560 {lab=e2b}
N 840 -150 840 -70 {lab=e2}
N 840 -10 840 350 {lab=th2}
N 840 -40 1600 -40 {lab=vss}
N 1400 -130 1400 130 {lab=e2b}
N 1400 190 1400 210 {lab=x3}
N 1400 210 1400 230 {lab=x3}
N 1400 210 1180 210 {lab=x3}
N 1180 210 1180 620 {lab=x3}
N 1180 680 1180 900 {lab=vss}
N 1400 160 1600 160 {lab=vss}
N 1400 260 1600 260 {lab=vss}
N 1400 290 1400 350 {lab=th2}
N 840 350 980 350 {lab=th2}
N 980 350 1400 350 {lab=th2}
N 1400 350 1520 350 {lab=th2}
N 1520 390 1520 350 {lab=th2}
N 1520 420 1600 420 {lab=vss}
N 1520 450 1520 480 {lab=vss}
N 1520 480 1600 480 {lab=vss}
N 1600 -40 1600 160 {lab=vss}
N 1600 160 1600 260 {lab=vss}
N 1600 260 1600 420 {lab=vss}
N 1600 420 1600 480 {lab=vss}
N 1600 480 1600 900 {lab=vss}
N 980 350 980 620 {lab=th2}
N 980 680 980 900 {lab=vss}
N 700 600 780 600 {lab=e2}
N 780 600 780 620 {lab=e2}
N 780 680 780 900 {lab=vss}
N 1700 600 1820 600 {lab=e2b}
N 1820 600 1820 620 {lab=e2b}
N 1820 680 1820 900 {lab=vss}
N 600 -440 600 -40 {lab=modoutb}
N 600 -40 800 -40 {lab=modoutb}
N 560 -460 560 160 {lab=modout}
N 560 160 1360 160 {lab=modout}
N 540 -680 540 260 {lab=p}
N 540 260 1360 260 {lab=p}
N 520 -660 520 420 {lab=clk}
N 520 420 1480 420 {lab=clk}
N 2200 -720 2200 -330 {lab=vdd}
N 2200 -330 2200 -280 {lab=vdd}
N 2200 -250 2120 -250 {lab=vdd}
N 2120 -250 2120 -330 {lab=vdd}
N 2120 -330 2200 -330 {lab=vdd}
N 3200 -720 3200 -330 {lab=vdd}
N 3200 -330 3200 -280 {lab=vdd}
N 3200 -250 3280 -250 {lab=vdd}
N 3280 -250 3280 -330 {lab=vdd}
N 3280 -330 3200 -330 {lab=vdd}
N 2200 780 2200 820 {lab=vss}
N 2200 820 2200 900 {lab=vss}
N 2200 750 2120 750 {lab=vss}
N 2120 750 2120 820 {lab=vss}
N 2120 820 2200 820 {lab=vss}
N 3200 780 3200 820 {lab=vss}
N 3200 820 3200 900 {lab=vss}
N 3200 750 3280 750 {lab=vss}
N 3280 750 3280 820 {lab=vss}
N 3280 820 3200 820 {lab=vss}
N 2200 -220 2200 -150 {lab=q1}
N 2200 -150 2200 600 {lab=q1}
N 2200 600 2200 720 {lab=q1}
N 3200 -220 3200 -130 {lab=q1b}
N 3200 -130 3200 600 {lab=q1b}
N 3200 600 3200 720 {lab=q1b}
N 2240 -250 2240 -130 {lab=q1b}
N 2240 -130 2240 750 {lab=q1b}
N 3160 -250 3160 -150 {lab=q1}
N 3160 -150 3160 750 {lab=q1}
N 2200 -150 2340 -150 {lab=q1}
N 2340 -150 2520 -150 {lab=q1}
N 2520 -150 2620 -150 {lab=q1}
N 2620 -150 3160 -150 {lab=q1}
N 3200 -130 2900 -130 {lab=q1b}
N 2900 -130 2800 -130 {lab=q1b}
N 2800 -130 2240 -130 {lab=q1b}
N 2520 -150 2520 -540 {lab=q1}
N 2800 -130 2800 -520 {lab=q1b}
N 2340 -150 2340 -70 {lab=q1}
N 2340 -10 2340 350 {lab=tl1}
N 2340 -40 3100 -40 {lab=vss}
N 2620 -150 2620 30 {lab=q1}
N 2620 90 2620 350 {lab=tl1}
N 2620 60 3100 60 {lab=vss}
N 2900 -130 2900 130 {lab=q1b}
N 2900 190 2900 210 {lab=x1}
N 2900 210 2900 230 {lab=x1}
N 2900 210 2680 210 {lab=x1}
N 2680 210 2680 620 {lab=x1}
N 2680 680 2680 900 {lab=vss}
N 2900 160 3100 160 {lab=vss}
N 2900 260 3100 260 {lab=vss}
N 2900 290 2900 350 {lab=tl1}
N 2340 350 2480 350 {lab=tl1}
N 2480 350 2620 350 {lab=tl1}
N 2620 350 2900 350 {lab=tl1}
N 2900 350 3020 350 {lab=tl1}
N 3020 390 3020 350 {lab=tl1}
N 3020 420 3100 420 {lab=vss}
N 3020 450 3020 480 {lab=vss}
N 3020 480 3100 480 {lab=vss}
N 3100 -40 3100 60 {lab=vss}
N 3100 60 3100 160 {lab=vss}
N 3100 160 3100 260 {lab=vss}
N 3100 260 3100 420 {lab=vss}
N 3100 420 3100 480 {lab=vss}
N 3100 480 3100 900 {lab=vss}
N 2480 350 2480 620 {lab=tl1}
N 2480 680 2480 900 {lab=vss}
N 2200 600 2280 600 {lab=q1}
N 2280 600 2280 620 {lab=q1}
N 2280 680 2280 900 {lab=vss}
N 3200 600 3320 600 {lab=q1b}
N 3320 600 3320 620 {lab=q1b}
N 3320 680 3320 900 {lab=vss}
N 2100 -500 2100 -40 {lab=out}
N 2100 -40 2300 -40 {lab=out}
N 2080 -580 2080 60 {lab=e2}
N 2080 60 2580 60 {lab=e2}
N 2060 -480 2060 160 {lab=outb}
N 2060 160 2860 160 {lab=outb}
N 2040 -560 2040 260 {lab=e2b}
N 2040 260 2860 260 {lab=e2b}
N 2020 -640 2020 420 {lab=clkb}
N 2020 420 2980 420 {lab=clkb}
N 3700 -720 3700 -330 {lab=vdd}
N 3700 -330 3700 -280 {lab=vdd}
N 3700 -250 3620 -250 {lab=vdd}
N 3620 -250 3620 -330 {lab=vdd}
N 3620 -330 3700 -330 {lab=vdd}
N 4700 -720 4700 -330 {lab=vdd}
N 4700 -330 4700 -280 {lab=vdd}
N 4700 -250 4780 -250 {lab=vdd}
N 4780 -250 4780 -330 {lab=vdd}
N 4780 -330 4700 -330 {lab=vdd}
N 3700 780 3700 820 {lab=vss}
N 3700 820 3700 900 {lab=vss}
N 3700 750 3620 750 {lab=vss}
N 3620 750 3620 820 {lab=vss}
N 3620 820 3700 820 {lab=vss}
N 4700 780 4700 820 {lab=vss}
N 4700 820 4700 900 {lab=vss}
N 4700 750 4780 750 {lab=vss}
N 4780 750 4780 820 {lab=vss}
N 4780 820 4700 820 {lab=vss}
N 3700 -220 3700 -150 {lab=outb}
N 3700 -150 3700 600 {lab=outb}
N 3700 600 3700 720 {lab=outb}
N 4700 -220 4700 -130 {lab=out}
N 4700 -130 4700 600 {lab=out}
N 4700 600 4700 720 {lab=out}
N 3740 -250 3740 -130 {lab=out}
N 3740 -130 3740 750 {lab=out}
N 4660 -250 4660 -150 {lab=outb}
N 4660 -150 4660 750 {lab=outb}
N 3700 -150 3840 -150 {lab=outb}
N 3840 -150 4020 -150 {lab=outb}
N 4020 -150 4660 -150 {lab=outb}
N 4700 -130 4400 -130 {lab=out}
N 4400 -130 4300 -130 {lab=out}
N 4300 -130 3740 -130 {lab=out}
N 4020 -150 4020 -480 {lab=outb}
N 4300 -130 4300 -500 {lab=out}
N 3840 -150 3840 -70 {lab=outb}
N 3840 -10 3840 350 {lab=th1}
N 3840 -40 4600 -40 {lab=vss}
N 4400 -130 4400 130 {lab=out}
N 4400 190 4400 350 {lab=th1}
N 4400 160 4600 160 {lab=vss}
N 3840 350 3980 350 {lab=th1}
N 3980 350 4400 350 {lab=th1}
N 4400 350 4520 350 {lab=th1}
N 4520 390 4520 350 {lab=th1}
N 4520 420 4600 420 {lab=vss}
N 4520 450 4520 480 {lab=vss}
N 4520 480 4600 480 {lab=vss}
N 4600 -40 4600 160 {lab=vss}
N 4600 160 4600 420 {lab=vss}
N 4600 420 4600 480 {lab=vss}
N 4600 480 4600 900 {lab=vss}
N 3980 350 3980 620 {lab=th1}
N 3980 680 3980 900 {lab=vss}
N 3700 600 3780 600 {lab=outb}
N 3780 600 3780 620 {lab=outb}
N 3780 680 3780 900 {lab=vss}
N 4700 600 4820 600 {lab=out}
N 4820 600 4820 620 {lab=out}
N 4820 680 4820 900 {lab=vss}
N 3600 -540 3600 -40 {lab=q1}
N 3600 -40 3800 -40 {lab=q1}
N 3560 -520 3560 160 {lab=q1b}
N 3560 160 4360 160 {lab=q1b}
N 3520 -660 3520 420 {lab=clk}
N 3520 420 4480 420 {lab=clk}
N 5200 -720 5200 -330 {lab=vdd}
N 5200 -330 5200 -280 {lab=vdd}
N 5200 -250 5120 -250 {lab=vdd}
N 5120 -250 5120 -330 {lab=vdd}
N 5120 -330 5200 -330 {lab=vdd}
N 6200 -720 6200 -330 {lab=vdd}
N 6200 -330 6200 -280 {lab=vdd}
N 6200 -250 6280 -250 {lab=vdd}
N 6280 -250 6280 -330 {lab=vdd}
N 6280 -330 6200 -330 {lab=vdd}
N 5200 780 5200 820 {lab=vss}
N 5200 820 5200 900 {lab=vss}
N 5200 750 5120 750 {lab=vss}
N 5120 750 5120 820 {lab=vss}
N 5120 820 5200 820 {lab=vss}
N 6200 780 6200 820 {lab=vss}
N 6200 820 6200 900 {lab=vss}
N 6200 750 6280 750 {lab=vss}
N 6280 750 6280 820 {lab=vss}
N 6280 820 6200 820 {lab=vss}
N 5200 -220 5200 -150 {lab=modout}
N 5200 -150 5200 600 {lab=modout}
N 5200 600 5200 720 {lab=modout}
N 6200 -220 6200 -130 {lab=modoutb}
N 6200 -130 6200 600 {lab=modoutb}
N 6200 600 6200 720 {lab=modoutb}
N 5240 -250 5240 -130 {lab=modoutb}
N 5240 -130 5240 750 {lab=modoutb}
N 6160 -250 6160 -150 {lab=modout}
N 6160 -150 6160 750 {lab=modout}
N 5200 -150 5340 -150 {lab=modout}
N 5340 -150 5520 -150 {lab=modout}
N 5520 -150 5620 -150 {lab=modout}
N 5620 -150 6160 -150 {lab=modout}
N 6200 -130 5900 -130 {lab=modoutb}
N 5900 -130 5800 -130 {lab=modoutb}
N 5800 -130 5240 -130 {lab=modoutb}
N 5520 -150 5520 -460 {lab=modout}
N 5800 -130 5800 -440 {lab=modoutb}
N 5340 -150 5340 -70 {lab=modout}
N 5340 -10 5340 350 {lab=tl2}
N 5340 -40 6100 -40 {lab=vss}
N 5620 -150 5620 30 {lab=modout}
N 5620 90 5620 350 {lab=tl2}
N 5620 60 6100 60 {lab=vss}
N 5900 -130 5900 130 {lab=modoutb}
N 5900 190 5900 210 {lab=x2}
N 5900 210 5900 230 {lab=x2}
N 5900 210 5680 210 {lab=x2}
N 5680 210 5680 620 {lab=x2}
N 5680 680 5680 900 {lab=vss}
N 5900 160 6100 160 {lab=vss}
N 5900 260 6100 260 {lab=vss}
N 5900 290 5900 350 {lab=tl2}
N 5340 350 5480 350 {lab=tl2}
N 5480 350 5620 350 {lab=tl2}
N 5620 350 5900 350 {lab=tl2}
N 5900 350 6020 350 {lab=tl2}
N 6020 390 6020 350 {lab=tl2}
N 6020 420 6100 420 {lab=vss}
N 6020 450 6020 480 {lab=vss}
N 6020 480 6100 480 {lab=vss}
N 6100 -40 6100 60 {lab=vss}
N 6100 60 6100 160 {lab=vss}
N 6100 160 6100 260 {lab=vss}
N 6100 260 6100 420 {lab=vss}
N 6100 420 6100 480 {lab=vss}
N 6100 480 6100 900 {lab=vss}
N 5480 350 5480 620 {lab=tl2}
N 5480 680 5480 900 {lab=vss}
N 5200 600 5280 600 {lab=modout}
N 5280 600 5280 620 {lab=modout}
N 5280 680 5280 900 {lab=vss}
N 6200 600 6320 600 {lab=modoutb}
N 6320 600 6320 620 {lab=modoutb}
N 6320 680 6320 900 {lab=vss}
N 5100 -480 5100 -40 {lab=outb}
N 5100 -40 5300 -40 {lab=outb}
N 5080 -600 5080 60 {lab=modinb}
N 5080 60 5580 60 {lab=modinb}
N 5060 -500 5060 160 {lab=out}
N 5060 160 5860 160 {lab=out}
N 5040 -620 5040 260 {lab=modin}
N 5040 260 5860 260 {lab=modin}
N 5020 -640 5020 420 {lab=clkb}
N 5020 420 5980 420 {lab=clkb}
C {iopin.sym} -200 0 0 1 {name=p1 lab=clk}
C {iopin.sym} -200 -680 0 1 {name=p2 lab=p}
C {iopin.sym} -200 -620 0 1 {name=p3 lab=modin}
C {iopin.sym} -200 -600 0 1 {name=p4 lab=modinb}
C {iopin.sym} 6600 -500 0 0 {name=p5 lab=out}
C {iopin.sym} 6600 -460 0 0 {name=p6 lab=modout}
C {iopin.sym} 6600 -440 0 0 {name=p7 lab=modoutb}
C {iopin.sym} -200 -720 0 1 {name=p8 lab=vdd}
C {iopin.sym} -200 900 0 1 {name=p9 lab=vss}
C {devices/pmos_lvt.sym} 200 -100 2 1 {name=N2 l=20n nfin=1}
T {as N1} 360 -110 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 200 100 0 0 {name=N1 l=20n nfin=1}
T {1 fin: two 2-fin footer
gates and the local wire} -180 120 0 0 0.2 0.2 {}
C {lab_wire.sym} 340 0 0 0 {name=l1 lab=clkb}
C {capa.sym} 380 500 0 0 {name=C1 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/pmos_rvt.sym} 720 -250 2 0 {name=N32 l=20n nfin=1}
T {as N11} 760 -215 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 1680 -250 2 1 {name=N33 l=20n nfin=1}
T {as N11} 1320 -215 0 0 0.2 0.2 {}
C {lab_wire.sym} 1020 -150 0 0 {name=l2 lab=e2}
C {lab_wire.sym} 1300 -130 0 0 {name=l3 lab=e2b}
C {devices/nmos_lvt.sym} 820 -40 0 0 {name=N27 l=20n nfin=1}
T {as N5} 920 -118 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1380 160 0 0 {name=N28 l=20n nfin=2}
T {2 fins: two in series
with the program bit,
as strong as N27} 1440 90 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1380 260 0 0 {name=N29 l=20n nfin=2}
T {as N28} 1440 290 0 0 0.2 0.2 {}
C {lab_wire.sym} 1180 210 0 0 {name=l4 lab=x3}
C {devices/nmos_lvt.sym} 1500 420 0 0 {name=N34 l=20n nfin=2}
T {as N3} 1200 440 0 0 0.2 0.2 {}
C {lab_wire.sym} 980 350 0 0 {name=l5 lab=th2}
C {capa.sym} 780 650 0 0 {name=C12 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {capa.sym} 980 650 0 0 {name=C15 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {capa.sym} 1180 650 0 0 {name=C14 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {capa.sym} 1820 650 0 0 {name=C13 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/nmos_lvt.sym} 720 750 0 1 {name=N30 l=20n nfin=1}
T {1 fin: holds the low
side, flipped by the
write once the high
side falls} 800 700 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1680 750 0 0 {name=N31 l=20n nfin=1}
T {1 fin: holds the low
side, flipped by the
write once the high
side falls} 1360 700 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 2220 -250 2 0 {name=N11 l=20n nfin=1}
T {1 fin rvt: weak, so that
a 1-fin lvt write wins} 2260 -215 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 3180 -250 2 1 {name=N12 l=20n nfin=1}
T {as N11} 2820 -215 0 0 0.2 0.2 {}
C {lab_wire.sym} 2520 -150 0 0 {name=l6 lab=q1}
C {lab_wire.sym} 2800 -130 0 0 {name=l7 lab=q1b}
C {devices/nmos_lvt.sym} 2320 -40 0 0 {name=N5 l=20n nfin=1}
T {1 fin lvt: writes through
the footer against a
1-fin rvt keeper} 2420 -118 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 2600 60 0 0 {name=N6 l=20n nfin=1}
T {as N5} 2700 -10 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 2880 160 0 0 {name=N7 l=20n nfin=2}
T {2 fins: two in series,
as strong as N5} 2940 90 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 2880 260 0 0 {name=N8 l=20n nfin=2}
T {as N7} 2940 290 0 0 0.2 0.2 {}
C {lab_wire.sym} 2680 210 0 0 {name=l8 lab=x1}
C {devices/nmos_lvt.sym} 3000 420 0 0 {name=N4 l=20n nfin=2}
T {as N3} 2700 440 0 0 0.2 0.2 {}
C {lab_wire.sym} 2480 350 0 0 {name=l9 lab=tl1}
C {capa.sym} 2280 650 0 0 {name=C4 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {capa.sym} 2480 650 0 0 {name=C3 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {capa.sym} 2680 650 0 0 {name=C6 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {capa.sym} 3320 650 0 0 {name=C5 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/nmos_lvt.sym} 2220 750 0 1 {name=N9 l=20n nfin=1}
T {1 fin: holds the low
side, flipped by the
write once the high
side falls} 2300 700 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 3180 750 0 0 {name=N10 l=20n nfin=1}
T {1 fin: holds the low
side, flipped by the
write once the high
side falls} 2860 700 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 3720 -250 2 0 {name=N18 l=20n nfin=1}
T {as N11} 3760 -215 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 4680 -250 2 1 {name=N17 l=20n nfin=1}
T {as N11} 4320 -215 0 0 0.2 0.2 {}
C {lab_wire.sym} 4020 -150 0 0 {name=l10 lab=outb}
C {lab_wire.sym} 4300 -130 0 0 {name=l11 lab=out}
C {devices/nmos_lvt.sym} 3820 -40 0 0 {name=N13 l=20n nfin=1}
T {as N5} 3920 -118 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 4380 160 0 0 {name=N14 l=20n nfin=1}
T {as N5} 4440 90 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 4500 420 0 0 {name=N3 l=20n nfin=2}
T {2 fins: one write path at a
time; one footer per latch,
so that an idle footer node
joins no two latches} 4200 440 0 0 0.2 0.2 {}
C {lab_wire.sym} 3980 350 0 0 {name=l12 lab=th1}
C {capa.sym} 3780 650 0 0 {name=C8 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {capa.sym} 3980 650 0 0 {name=C2 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {capa.sym} 4820 650 0 0 {name=C7 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/nmos_lvt.sym} 3720 750 0 1 {name=N16 l=20n nfin=1}
T {1 fin: holds the low
side, flipped by the
write once the high
side falls} 3800 700 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 4680 750 0 0 {name=N15 l=20n nfin=1}
T {1 fin: holds the low
side, flipped by the
write once the high
side falls} 4360 700 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 5220 -250 2 0 {name=N25 l=20n nfin=1}
T {as N11} 5260 -215 0 0 0.2 0.2 {}
C {devices/pmos_rvt.sym} 6180 -250 2 1 {name=N26 l=20n nfin=1}
T {as N11} 5820 -215 0 0 0.2 0.2 {}
C {lab_wire.sym} 5520 -150 0 0 {name=l13 lab=modout}
C {lab_wire.sym} 5800 -130 0 0 {name=l14 lab=modoutb}
C {devices/nmos_lvt.sym} 5320 -40 0 0 {name=N19 l=20n nfin=1}
T {as N5} 5420 -118 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 5600 60 0 0 {name=N20 l=20n nfin=1}
T {as N5} 5700 -10 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 5880 160 0 0 {name=N21 l=20n nfin=2}
T {two in series, so twice
N19} 5940 90 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 5880 260 0 0 {name=N22 l=20n nfin=2}
T {as N21} 5940 290 0 0 0.2 0.2 {}
C {lab_wire.sym} 5680 210 0 0 {name=l15 lab=x2}
C {devices/nmos_lvt.sym} 6000 420 0 0 {name=N35 l=20n nfin=2}
T {as N3} 5700 440 0 0 0.2 0.2 {}
C {lab_wire.sym} 5480 350 0 0 {name=l16 lab=tl2}
C {capa.sym} 5280 650 0 0 {name=C9 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {capa.sym} 5480 650 0 0 {name=C16 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {capa.sym} 5680 650 0 0 {name=C11 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {capa.sym} 6320 650 0 0 {name=C10 value=\{0.15f*cap_scale*wire_scale\} m=1}
C {devices/nmos_lvt.sym} 5220 750 0 1 {name=N23 l=20n nfin=1}
T {1 fin: holds the low
side, flipped by the
write once the high
side falls} 5300 700 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 6180 750 0 0 {name=N24 l=20n nfin=1}
T {1 fin: holds the low
side, flipped by the
write once the high
side falls} 5860 700 0 0 0.2 0.2 {}
