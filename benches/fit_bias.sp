* VILKA bias levels at the end of start-up, for the fit: writes bias.dat
vsup vdd 0 pwl(0 0 100n {vdd})
xbias vdd iref vpark_lo vpark_mid vpark_hi vbn_cml vdd 0 bias_beta

* iref into the pump's own mirror device
Nmirror iref iref 0 0 nmos_lvt l=60n nfin=32
Cw iref 0 {1f*cap_scale*wire_scale}

.control
set wr_singlescale
set wr_vecnames
tran 20p 300n 0 100p uic
wrdata bias.dat v(vpark_lo) v(vpark_mid) v(vpark_hi)
.endc
.end
