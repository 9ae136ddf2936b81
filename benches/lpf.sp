* loop filter: transimpedance from the pump current, zero and poles
vmid mid 0 {vdd/2}
Rdc vctrl1 mid 1g
iin 0 vctrl1 dc 0 ac 1
xlpf vctrl1 vctrl 0 lpf

* ring control input: wire and an estimate of the varactor gates
Cwire vctrl 0 {1f*cap_scale*wire_scale}
Cvar vctrl 0 {20f*cap_scale}

.control
ac dec 200 10k 1g
let zdeg = 180 / pi * cph(v(vctrl1))
let third = db(v(vctrl) / v(vctrl1))
meas ac fz when zdeg=-45 rise=1 > /dev/null
meas ac fp when zdeg=-45 fall=1 > /dev/null
meas ac f3 when third=-3.0103 fall=1 > /dev/null
let zero_mhz = fz / 1e6
let pole_mhz = fp / 1e6
let pole3_mhz = f3 / 1e6
print zero_mhz pole_mhz pole3_mhz
.endc
.end
