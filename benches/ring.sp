* VILKA ring bench, every band at both ends of the control window
.include $ROOT/spice/ring.sp

.param band=0 high=0 mid=0
.param vlow=0.15 vhigh={vdd-0.15}

* supplies, separate for the ring and its loads
Vring vdd_ring 0 {vdd}
Vload vdd_load 0 {vdd}

* band code from param band
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vb4 b4 0 {vdd*(floor(band/16)-2*floor(band/32))}

* vctrl through the filter's R3 and C3
Vset vset 0 {mid ? (vlow+vhigh)/2 : (high ? vhigh : vlow)}
Rfilter vset vctrl {12k*res_scale}
Cfilter vctrl 0 {0.2p*cap_scale}

Xring vctrl b0 b1 b2 b3 b4 ph0 ph1 ph2 vdd_ring 0 ring

* ph0 loads: divider input and clock gate input, each a 4-fin inverter
Ndiv_p div ph0 vdd_load vdd_load pmos_lvt l=20n nfin=4
Ndiv_n div ph0 0 0 nmos_lvt l=20n nfin=4
Ngate_p gate ph0 vdd_load vdd_load pmos_lvt l=20n nfin=4
Ngate_n gate ph0 0 0 nmos_lvt l=20n nfin=4
Cwire_div div 0 {1f*cap_scale*wire_scale}
Cwire_gate gate 0 {1f*cap_scale*wire_scale}

.ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0

.control
set overlap = 1e9
set low_prev = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam band = $code
  * slower bands get a longer run, 9 cycles or more at ss with doubled wire loads
  let stop = 2e-9 + 0.15e-9 * $code

  alterparam high = 0
  reset
  tran 1p $&stop
  let level = v(vdd_ring)[0] / 2
  meas tran five_periods trig v(ph0) val=$&level rise=3 targ v(ph0) val=$&level rise=8
  let f_min = 5 / five_periods / 1e9
  set band_min = "$&f_min"
  destroy all

  alterparam high = 1
  reset
  tran 1p $&stop
  let level = v(vdd_ring)[0] / 2
  meas tran five_periods trig v(ph0) val=$&level rise=3 targ v(ph0) val=$&level rise=8
  let f_max = 5 / five_periods / 1e9
  set band_max = "$&f_max"

  echo band $code from $band_min to $band_max GHz
  if $code = 0
    set f_high = $band_max
  else
    let step = ($band_max - $low_prev) / $low_prev * 100
    if step < $overlap
      set overlap = "$&step"
    end
  end
  set low_prev = $band_min
  destroy all
end

* supply current at band 20, mid window
alterparam band = 20
alterparam mid = 1
reset
tran 1p 4n
let level = v(vdd_ring)[0] / 2
meas tran i_ring avg i(vring) from=1.5n to=4n
let current_ua = -i_ring * 1e6
let power_mw = -i_ring * v(vdd_ring)[0] * 1e3

echo f_low_ghz = $low_prev
echo f_high_ghz = $f_high
echo overlap_pct = $overlap
echo ring_current_ua = $&current_ua
echo ring_power_mw = $&power_mw
.endc
.end
