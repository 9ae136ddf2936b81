* VILKA PFD reset pulse and charge per period into the pump, for the fit: writes pfd.dat
.param f_ref=312.5e6 start=12n offset=30p hold=0.27 tstep=2p
* reference periods of the bursts: in phase, fb late by offset, fb early by offset
.param burst0=3 burst1=2 burst2=2
* the run ends 50 ps past the last burst's read window
.csparam stop={start+(burst0+burst1+burst2-0.5)/f_ref+50p}
.csparam tstep={tstep}

* pump at code 8 settled with the PFD in reset, then released 1 ns before the first ref edge
vsup vdd 0 pwl(0 0 1n {vdd})
vzero zero 0 0
vrst rst_src 0 pwl(0 {vdd} {start-1n} {vdd} {start-0.98n} 0)
rrst rst_src rst 100

* ref and fb from the same kind of source, so that an offset of zero gives coincident edges
vref ref_src 0 pulse(0 {vdd} {start} 20p 20p {0.5/f_ref-20p} {1/f_ref})
rref ref_src ref_in 100
nrp1 ref_inv ref_in vdd vdd pmos_lvt l=20n nfin=2
nrn1 ref_inv ref_in 0 0 nmos_lvt l=20n nfin=2
nrp2 ref ref_inv vdd vdd pmos_lvt l=20n nfin=3
nrn2 ref ref_inv 0 0 nmos_lvt l=20n nfin=3
vfb0 fb_src fb_0 pulse(0 {vdd} {start} 20p 20p {0.5/f_ref-20p} {1/f_ref} {burst0})
vfb1 fb_0 fb_1 pulse(0 {vdd} {start+burst0/f_ref+offset} 20p 20p {0.5/f_ref-20p} {1/f_ref} {burst1})
vfb2 fb_1 0 pulse(0 {vdd} {start+(burst0+burst1)/f_ref-offset} 20p 20p {0.5/f_ref-20p}
+ {1/f_ref} {burst2})
rfb fb_src fb_in 100
nfp1 fb_inv fb_in vdd vdd pmos_lvt l=20n nfin=2
nfn1 fb_inv fb_in 0 0 nmos_lvt l=20n nfin=2
nfp2 fb fb_inv vdd vdd pmos_lvt l=20n nfin=3
nfn2 fb fb_inv 0 0 nmos_lvt l=20n nfin=3
cref ref 0 {1f*cap_scale*wire_scale}
cfb fb 0 {1f*cap_scale*wire_scale}

xpfd ref fb rst up upb dn dnb phase_ok ref_missing vdd 0 pfd
xbias vdd iref vpark_lo vpark_mid vpark_hi vbn_cml vdd 0 bias_beta
xcp up upb dn dnb zero zero zero vdd vdd zero zero ref_missing iref vpark_lo vpark_mid
+ vpark_hi vctrl1 vdd 0 cp
cup up 0 {1f*cap_scale*wire_scale}
cupb upb 0 {1f*cap_scale*wire_scale}
cdn dn 0 {1f*cap_scale*wire_scale}
cdnb dnb 0 {1f*cap_scale*wire_scale}
cmissing ref_missing 0 {1f*cap_scale*wire_scale}
cphase phase_ok 0 {1f*cap_scale*wire_scale}
ciref iref 0 {1f*cap_scale*wire_scale}
vhold vctrl1 0 {hold}

.control
set wr_singlescale
set wr_vecnames
tran 1p $&stop 0 $&tstep uic
wrdata pfd.dat v(up) v(dn) i(vhold)
.endc
.end
