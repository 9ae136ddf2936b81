* Controller through d_cosim: ref and fb in phase, phase_ok held high
.param vdd=0.7
vref ref 0 pulse(0 {vdd} 1n 20p 20p 1.58n 3.2n)
vfb fb 0 pulse(0 {vdd} 1n 20p 20p 1.58n 3.2n)
vphase phase_ok 0 {vdd}
vmissing ref_missing 0 0
.include ctrl_lines.spice
.control
tran 20p 900n
wrdata ctrl_codes.txt v(band4) v(band3) v(band2) v(band1) v(band0) v(icp3) v(icp2) v(icp1) v(icp0) v(p3) v(p2) v(p1) v(p0) v(ctrl_lock)
.endc
.end
