* Known answer for the kick sensitivity: 20 uA into 10 fF rises at 2 mV/ps from 0 to 1 V
* and falls back each nanosecond, so a kick of charge q before a rising crossing of 0.5 V
* moves it by -q / 20 uA, and one after it not at all.
i_ramp 0 ramp pulse(-20u 20u 0 1p 1p 499p 1n)
c_ramp ramp 0 10f
.ic v(ramp)=0
.include kicks.spice
.control
set filetype=ascii
tran 0.5p 10n 0 1p uic
write ramp.raw v(ramp)
.endc
.end
