* VILKA leakage of the whole vctrl net: pump and park off, ring running
.include $ROOT/spice/ring.sp
.param hold=0.15 band=8
.option reltol=1e-4

* the ring runs from its own supply and starts from its .ic, the bias ramps from zero
Vring vdd_ring 0 {vdd}
Vsupply vdd 0 pwl(0 0 0.2n {vdd})
Vzero zero 0 0

* band code from param band
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vb4 b4 0 {vdd*(floor(band/16)-2*floor(band/32))}

Xbias vdd iref vpark_lo vpark_mid vpark_hi vbn_cml vdd 0 bias_beta
Xcp zero vdd zero vdd zero zero vdd zero zero zero zero zero iref vpark_lo vpark_mid vpark_hi
+ pump_out vdd 0 cp
Xpark zero zero vpark_lo vpark_mid vpark_hi vbn_cml park_out vdd 0 park_buf
Xlpf vctrl1 vctrl 0 lpf
Xring ring_in b0 b1 b2 b3 b4 ph0 ph1 ph2 vdd_ring 0 ring

* pump at code 4 with en low; vctrl1 held at the point, each block's share read
* through its own zero-volt source
Vhold vctrl1 0 {hold}
Vsense_pump vctrl1 pump_out 0
Vsense_park vctrl1 park_out 0
Vsense_ring vctrl ring_in 0

* wires between blocks
Cvctrl vctrl 0 {1f*cap_scale*wire_scale}
Cpump pump_out 0 {1f*cap_scale*wire_scale}
Cpark park_out 0 {1f*cap_scale*wire_scale}

.ic v(xlpf.nz)={hold} v(vctrl)={hold} v(ring_in)={hold} v(ph0)=0 v(ph1)={vdd} v(ph2)=0

.control
* currents that the blocks draw from the net at both window ends and the middle,
* averaged over 40 ns of whole ring cycles once the park buffer's inner nodes and the
* varactor coupling have settled (the ring's share is a small mean of a microampere
* ripple, so shorter windows read tens of nA); the hold source also carries the
* filter capacitors' slow settling, so the sum of the blocks is the figure
set leak_worst = 0
foreach point 0 1 2
  if $point eq 0
    alterparam hold = 0.15
  end
  if $point eq 1
    alterparam hold = $window_mid
  end
  if $point eq 2
    alterparam hold = $window_top
  end
  reset
  tran 1p 65n 0 2p uic
  * numeric levels, since an expression in vdd is lost at the next reset
  if $point eq 0
    let supply_level = vecmax(v(vdd_ring))
    let mid_level = supply_level/2
    let top_level = supply_level - 0.15
    set window_mid = "$&mid_level"
    set window_top = "$&top_level"
  end
  meas tran supply find v(vdd_ring) at=1n > /dev/null
  let half = supply/2
  meas tran cycle_start when v(ph0)=$&half rise=LAST from=24n to=25n > /dev/null
  meas tran cycle_end when v(ph0)=$&half rise=LAST from=64n to=65n > /dev/null
  meas tran pump avg i(Vsense_pump) from=$&cycle_start to=$&cycle_end > /dev/null
  meas tran park avg i(Vsense_park) from=$&cycle_start to=$&cycle_end > /dev/null
  meas tran ring avg i(Vsense_ring) from=$&cycle_start to=$&cycle_end > /dev/null
  meas tran vctrl_at find v(vctrl1) at=24n > /dev/null
  let pump_na = pump*1e9
  let park_na = park*1e9
  let ring_na = ring*1e9
  let total_na = pump_na + park_na + ring_na
  echo "at $&vctrl_at V: $&total_na nA in all, pump $&pump_na nA, park $&park_na nA, ring $&ring_na nA"
  let value = abs(total_na)
  if value gt $leak_worst
    set leak_worst = "$&value"
    set pump_worst = "$&pump_na"
    set park_worst = "$&park_na"
    set ring_worst = "$&ring_na"
  end
end
echo "vctrl_leak_na = $leak_worst"
echo "vctrl_leak_pump_na = $pump_worst"
echo "vctrl_leak_park_na = $park_worst"
echo "vctrl_leak_ring_na = $ring_worst"
.endc

.end
