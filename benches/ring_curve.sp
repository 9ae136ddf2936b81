* VILKA ring tuning curve, one band (--param band=N) over the control window in 9 steps
.include $ROOT/spice/ring.sp

.param step=0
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
Vset vset 0 {vlow+step*(vhigh-vlow)/8}
Rfilter vset vctrl {12k*res_scale}
Cfilter vctrl 0 {0.2p*cap_scale}

Xring vctrl b0 b1 b2 b3 b4 ph0 ph1 ph2 vdd_ring 0 ring

* ph0 loads: the divider's clock split and the clock gate, enabled, with their wires
Xsplit ph0 ckp ckn vdd_load 0 ck_split
Xgate ph0 vdd_load gck vdd_load 0 clk_gate
Cwire_ckp ckp 0 {1f*cap_scale*wire_scale}
Cwire_ckn ckn 0 {1f*cap_scale*wire_scale}
Cwire_gck gck 0 {1f*cap_scale*wire_scale}

.ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0

.control
foreach k 0 1 2 3 4 5 6 7 8
  alterparam step = $k
  reset
  tran 1p 4.6n
  let level = v(vdd_ring)[0] / 2
  meas tran five_periods trig v(ph0) val=$&level rise=3 targ v(ph0) val=$&level rise=8
  let f_step = 5 / five_periods / 1e9
  let v_step = v(vctrl)[length(v(vctrl)) - 1]
  echo f_ghz_$k = $&f_step
  echo vctrl_$k = $&v_step
  destroy all
end
.endc
.end
