* VILKA pump currents over codes and the window, for the fit: writes pump.dat
.param vlo=0.15 vmid={vdd/2} vhi={vdd-0.15}
.param tper=1.5e-09 pulse_width=4e-10 up_start=2e-10 dn_start=9e-10

* drivers through a 100 ohm source and two inverters
.subckt drive in out outb vdd vss
rs in a 100
np1 outb a vdd vdd pmos_lvt l=20n nfin=4
nn1 outb a vss vss nmos_lvt l=20n nfin=4
np2 out outb vdd vdd pmos_lvt l=20n nfin=4
nn2 out outb vss vss nmos_lvt l=20n nfin=4
ca a vss {0.15f*cap_scale*wire_scale}
cb outb vss {1f*cap_scale*wire_scale}
cc out vss {1f*cap_scale*wire_scale}
.ends

* supplies ramped from zero: the pump's servo has no operating point at ff
vsup vdd 0 pwl(0 0 1n {vdd})
vzero zero 0 0
xbias vdd iref vpark_lo vpark_mid vpark_hi vbn_cml vdd 0 bias_beta
xcp up upb dn dnb icp0 icp1 icp2 icp3 en park0 park1 zero iref vpark_lo vpark_mid vpark_hi
+ vctrl1 vdd 0 cp
xpark park0 park1 vpark_lo vpark_mid vpark_hi vbn_cml vctrl1 vdd 0 park_buf
vpark0 park0 0 0
vpark1 park1 0 0

* 104 slots of one period: a warm-up at code 8, then at each of vlo, vmid and vhi
* 8 periods at code 15 and codes 15 down to 4, two periods each
vicp0 icp0 0 pwl(0 0 1.200000e-08 0 1.220000e-08 {vdd} 2.700000e-08 {vdd} 2.720000e-08 0
+ 3.000000e-08 0 3.020000e-08 {vdd} 3.300000e-08 {vdd} 3.320000e-08 0 3.600000e-08 0 3.620000e-08
+ {vdd} 3.900000e-08 {vdd} 3.920000e-08 0 4.200000e-08 0 4.220000e-08 {vdd} 4.500000e-08 {vdd}
+ 4.520000e-08 0 4.800000e-08 0 4.820000e-08 {vdd} 5.100000e-08 {vdd} 5.120000e-08 0 5.400000e-08 0
+ 5.420000e-08 {vdd} 5.700000e-08 {vdd} 5.720000e-08 0 6.000000e-08 0 6.020000e-08 {vdd}
+ 7.500000e-08 {vdd} 7.520000e-08 0 7.800000e-08 0 7.820000e-08 {vdd} 8.100000e-08 {vdd}
+ 8.120000e-08 0 8.400000e-08 0 8.420000e-08 {vdd} 8.700000e-08 {vdd} 8.720000e-08 0 9.000000e-08 0
+ 9.020000e-08 {vdd} 9.300000e-08 {vdd} 9.320000e-08 0 9.600000e-08 0 9.620000e-08 {vdd}
+ 9.900000e-08 {vdd} 9.920000e-08 0 1.020000e-07 0 1.022000e-07 {vdd} 1.050000e-07 {vdd}
+ 1.052000e-07 0 1.080000e-07 0 1.082000e-07 {vdd} 1.230000e-07 {vdd} 1.232000e-07 0 1.260000e-07 0
+ 1.262000e-07 {vdd} 1.290000e-07 {vdd} 1.292000e-07 0 1.320000e-07 0 1.322000e-07 {vdd}
+ 1.350000e-07 {vdd} 1.352000e-07 0 1.380000e-07 0 1.382000e-07 {vdd} 1.410000e-07 {vdd}
+ 1.412000e-07 0 1.440000e-07 0 1.442000e-07 {vdd} 1.470000e-07 {vdd} 1.472000e-07 0 1.500000e-07 0
+ 1.502000e-07 {vdd} 1.530000e-07 {vdd} 1.532000e-07 0)
vicp1 icp1 0 pwl(0 0 1.200000e-08 0 1.220000e-08 {vdd} 3.000000e-08 {vdd} 3.020000e-08 0
+ 3.600000e-08 0 3.620000e-08 {vdd} 4.200000e-08 {vdd} 4.220000e-08 0 4.800000e-08 0 4.820000e-08
+ {vdd} 5.400000e-08 {vdd} 5.420000e-08 0 6.000000e-08 0 6.020000e-08 {vdd} 7.800000e-08 {vdd}
+ 7.820000e-08 0 8.400000e-08 0 8.420000e-08 {vdd} 9.000000e-08 {vdd} 9.020000e-08 0 9.600000e-08 0
+ 9.620000e-08 {vdd} 1.020000e-07 {vdd} 1.022000e-07 0 1.080000e-07 0 1.082000e-07 {vdd}
+ 1.260000e-07 {vdd} 1.262000e-07 0 1.320000e-07 0 1.322000e-07 {vdd} 1.380000e-07 {vdd}
+ 1.382000e-07 0 1.440000e-07 0 1.442000e-07 {vdd} 1.500000e-07 {vdd} 1.502000e-07 0)
vicp2 icp2 0 pwl(0 0 1.200000e-08 0 1.220000e-08 {vdd} 3.600000e-08 {vdd} 3.620000e-08 0
+ 4.800000e-08 0 4.820000e-08 {vdd} 8.400000e-08 {vdd} 8.420000e-08 0 9.600000e-08 0 9.620000e-08
+ {vdd} 1.320000e-07 {vdd} 1.322000e-07 0 1.440000e-07 0 1.442000e-07 {vdd})
vicp3 icp3 0 pwl(0 {vdd} 4.800000e-08 {vdd} 4.820000e-08 0 6.000000e-08 0 6.020000e-08 {vdd}
+ 9.600000e-08 {vdd} 9.620000e-08 0 1.080000e-07 0 1.082000e-07 {vdd} 1.440000e-07 {vdd}
+ 1.442000e-07 0)
ven en 0 pwl(0 {vdd} 1.560000e-07 {vdd} 1.560200e-07 0)

* separate up and down pulses each period
vupin upin 0 pulse(0 {vdd} {up_start} 20p 20p {pulse_width} {tper} 104)
vdnin dnin 0 pulse(0 {vdd} {dn_start} 20p 20p {pulse_width} {tper} 104)
xdup upin up upb vdd 0 drive
xddn dnin dn dnb vdd 0 drive

vhold vctrl1 0 pwl(0 {vlo} 6.000000e-08 {vlo} 6.002000e-08 {vmid} 1.080000e-07 {vmid} 1.080200e-07
+ {vhi})
cload vctrl1 0 {1f*cap_scale*wire_scale}

* 10 ps steps read every current within 0.3% of what 5 ps steps read (tt)
.control
set wr_singlescale
set wr_vecnames
tran 2p 1.560000e-07 0 10p uic
wrdata pump.dat i(vhold)
.endc
.end
