* VILKA filter-node loads: pump and park buffer at vctrl1, ring at vctrl
.include $ROOT/spice/ring.sp
.param hold=0.27 band=8 fload=1meg
* The park buffer's inner nodes float while it is off, and at ff the operating point
* finds no solution for them (with 1 T shunts none at vpark_mid either), so every node
* gets a 1 G shunt. A shunt adds only to the real part of the admittance, and the loads
* moved by 0.05% from 1 T to 1 G at tt and ss.
.option rshunt=1e9

* the leakage bench's blocks in its states: pump at code 4 with en low, park buffer off,
* the ring on band 8; each net driven alone and read through its own zero-volt source
Vring vdd_ring 0 {vdd}
Vsupply vdd 0 {vdd}
Vzero zero 0 0

Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vb4 b4 0 {vdd*(floor(band/16)-2*floor(band/32))}

Xbias vdd iref vpark_lo vpark_mid vpark_hi vbn_cml vdd 0 bias_beta
Xcp zero vdd zero vdd zero zero vdd zero zero zero zero zero iref vpark_lo vpark_mid vpark_hi
+ pump_out vdd 0 cp
Xpark zero zero vpark_lo vpark_mid vpark_hi vbn_cml park_out vdd 0 park_buf
Xring ring_in b0 b1 b2 b3 b4 ph0 ph1 ph2 vdd_ring 0 ring

Vhold vctrl1 0 dc {hold} ac 1
Vvctrl vctrl 0 dc {hold} ac 1
Vsense_pump vctrl1 pump_out 0
Vsense_park vctrl1 park_out 0
Vsense_ring vctrl ring_in 0

Cpump pump_out 0 {1f*cap_scale*wire_scale}
Cpark park_out 0 {1f*cap_scale*wire_scale}

.csparam fload={fload}

.control
set wr_singlescale
set wr_vecnames
* capacitance from the imaginary part of each net's admittance
ac lin 1 $&fload $&fload
let w = 2 * pi * real(frequency)
let c_vctrl1 = real(imag(i(vsense_pump) + i(vsense_park)) / w)
let c_vctrl = real(imag(i(vsense_ring)) / w)
wrdata loads.dat c_vctrl1 c_vctrl
.endc
.end
