* VILKA divider and retimer at N = 20, fb loaded by the PFD, for the fit: writes divider.dat
.include $ROOT/spice/divider.sp
.param f_ref=312.5e6 f_ring={20*f_ref} periods=2.6
.csparam stop={0.5n+periods/f_ref}

vsup vdd 0 pwl(0 0 300p {vdd})
vring src 0 pulse(0 {vdd} 500p 20p 20p {0.5/f_ring-20p} {1/f_ring})
rring src ckin 100
cin ckin 0 {2f*cap_scale*wire_scale}
nd1n mid ckin 0 0 nmos_lvt l=20n nfin=2
nd1p mid ckin vdd vdd pmos_lvt l=20n nfin=3
nd2n ck mid 0 0 nmos_lvt l=20n nfin=4
nd2p ck mid vdd vdd pmos_lvt l=20n nfin=6
cck ck 0 {2f*cap_scale*wire_scale}

* program bits of N - 16 = 4
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 {vdd}
vp3 p3 0 0
xdiv ck p0 p1 p2 p3 fb vdd 0 divider
cfb fb 0 {1f*cap_scale*wire_scale}

* the PFD's fb input, held in reset
vzero zero 0 0
xpfd zero fb vdd up upb dn dnb phase_ok ref_missing vdd 0 pfd

.control
set wr_singlescale
set wr_vecnames
tran 3p $&stop 0 3p uic
wrdata divider.dat v(ck) v(fb)
.endc
.end
