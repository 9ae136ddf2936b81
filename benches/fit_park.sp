* VILKA park path at the middle level, for the fit: writes park.dat
.param park_mid=0.27 settle=40n dwell=15n test=40u
.csparam stop={settle+2*dwell}

* the buffer at vpark_mid with the whole filter, pushed by +test and then -test for a
* dwell each once settled
vsup vdd 0 pwl(0 0 1n {vdd})
xbias vdd iref vpark_lo vpark_mid vpark_hi vbn_cml vdd 0 bias_beta
xpark park0 park1 vpark_lo vpark_mid vpark_hi vbn_cml vctrl1 vdd 0 park_buf
xlpf vctrl1 vctrl 0 lpf
vpark0 park0 0 0
vpark1 park1 0 {vdd}
Nmirror iref iref 0 0 nmos_lvt l=60n nfin=32
Cvar vctrl 0 {60f*cap_scale}
Cw iref 0 {1f*cap_scale*wire_scale}
Cw1 vctrl1 0 {1f*cap_scale*wire_scale}
itest 0 vctrl1 pwl(0 0 {settle} 0 {settle+100p} {test} {settle+dwell} {test}
+ {settle+dwell+100p} {-test} {settle+2*dwell} {-test})
.ic v(vctrl1)={park_mid} v(xlpf.nz)={park_mid} v(vctrl)={park_mid}

.control
set wr_singlescale
set wr_vecnames
tran 10p $&stop 0 10p uic
wrdata park.dat v(vctrl1)
.endc
.end
