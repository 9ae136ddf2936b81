* VILKA phase-frequency detector testbench

.param period=3.2n edge=20p start=1n offset=0 ref_count=1000 ref_resume=1

* supplies ramp up from zero because the operating point at -40 C does not
* converge with the flops' floating stack nodes
Vpfd vdd 0 pwl(0 0 0.2n {vdd})
Vdrive drive 0 pwl(0 0 0.2n {vdd})

* reference: a first burst of ref_count edges, then an optional second burst from ref_resume
Vref_first ref_mid 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period} {ref_count})
Vref_second ref_src ref_mid pulse(0 {vdd} {ref_resume} {edge} {edge} {period/2-edge} {period})
Rref ref_src ref_in 100
Nref_p1 ref_inv ref_in drive drive pmos_lvt l=20n nfin=2
Nref_n1 ref_inv ref_in 0 0 nmos_lvt l=20n nfin=2
Nref_p2 ref ref_inv drive drive pmos_lvt l=20n nfin=3
Nref_n2 ref ref_inv 0 0 nmos_lvt l=20n nfin=3

* feedback, offset > 0 means fb lags
Vfb fb_src 0 pulse(0 {vdd} {start+offset} {edge} {edge} {period/2-edge} {period})
Rfb fb_src fb_in 100
Nfb_p1 fb_inv fb_in drive drive pmos_lvt l=20n nfin=2
Nfb_n1 fb_inv fb_in 0 0 nmos_lvt l=20n nfin=2
Nfb_p2 fb fb_inv drive drive pmos_lvt l=20n nfin=3
Nfb_n2 fb fb_inv 0 0 nmos_lvt l=20n nfin=3

* reset released before the first edge
Vrst rst_src 0 pwl(0 0 0.2n {vdd} 0.5n {vdd} 0.52n 0)
Rrst rst_src rst 100

Xpfd ref fb rst up upb dn dnb phase_ok ref_missing vdd 0 pfd

* pump inputs as the pump cell draws them: PMOS switch and dummy inverter on upb,
* NMOS switch and dummy inverter on dn, clear devices on ref_missing
Vswitch_p switch_p 0 {vdd-0.15}
Vswitch_n switch_n 0 0.15
Nload_up_switch switch_p upb switch_p drive pmos_slvt l=20n nfin=24
Nload_up_p up_copy upb drive drive pmos_lvt l=20n nfin=4
Nload_up_n up_copy upb 0 0 nmos_lvt l=20n nfin=4
Nload_dn_switch switch_n dn switch_n 0 nmos_rvt l=20n nfin=32
Nload_dn_p dn_copy dn drive drive pmos_lvt l=20n nfin=4
Nload_dn_n dn_copy dn 0 0 nmos_lvt l=20n nfin=4
Nload_missing_p missing_copy ref_missing drive drive pmos_lvt l=20n nfin=2
Nload_missing_n missing_copy ref_missing 0 0 nmos_lvt l=20n nfin=2
Nload_missing_clear switch_n ref_missing switch_n 0 nmos_lvt l=20n nfin=16
Nload_phase_p phase_copy phase_ok drive drive pmos_lvt l=20n nfin=1
Nload_phase_n phase_copy phase_ok 0 0 nmos_lvt l=20n nfin=1
Cup_copy up_copy 0 {0.15f*cap_scale*wire_scale}
Cdn_copy dn_copy 0 {0.15f*cap_scale*wire_scale}
Cmissing_copy missing_copy 0 {0.15f*cap_scale*wire_scale}
Cphase_copy phase_copy 0 {0.15f*cap_scale*wire_scale}

* wires between blocks
Cup up 0 {1f*cap_scale*wire_scale}
Cupb upb 0 {1f*cap_scale*wire_scale}
Cdn dn 0 {1f*cap_scale*wire_scale}
Cdnb dnb 0 {1f*cap_scale*wire_scale}
Cmissing ref_missing 0 {1f*cap_scale*wire_scale}
Cphase phase_ok 0 {1f*cap_scale*wire_scale}
Cref ref 0 {1f*cap_scale*wire_scale}
Cfb fb 0 {1f*cap_scale*wire_scale}

.control
* measures print into /dev/null and results travel between runs as variables,
* so that the log carries the figures alone; a failed measure still stops the run

* zero offset: reset pulse and power
alterparam offset=0
reset
tran 1p 14n
meas tran supply find v(vdd) at=1n > /dev/null
let half = supply/2
set half = "$&half"
let both = (v(up) + v(dn) - abs(v(up) - v(dn)))/2
meas tran reset_start when both=$&half rise=3 > /dev/null
meas tran reset_end when both=$&half fall=3 > /dev/null
let value = (reset_end - reset_start)*1e12
set reset_pulse = "$&value"
meas tran supply_current avg i(Vpfd) from=4.1n to=13.7n > /dev/null
let value = -supply_current*supply*1e6
set power = "$&value"
let upb_low = supply - v(upb)
meas tran upb_area integ upb_low from=7.0n to=9.5n > /dev/null
meas tran dn_area integ v(dn) from=7.0n to=9.5n > /dev/null
let value = (upb_area - dn_area)/supply*1e12
echo "upb low minus dn high at zero offset: $&value ps"

* net up-minus-dn width at +-2 ps, read on the third edge
foreach step 2p -2p
  alterparam offset=$step
  reset
  tran 1p 10n
  meas tran up_area integ v(up) from=7.0n to=9.5n > /dev/null
  meas tran dn_area integ v(dn) from=7.0n to=9.5n > /dev/null
  meas tran up_peak max v(up) from=7.0n to=9.5n > /dev/null
  meas tran dn_peak max v(dn) from=7.0n to=9.5n > /dev/null
  let value = (up_area - dn_area)/$half*0.5e12
  set width_$step = "$&value"
  let value = (up_peak gt $half) & (dn_peak gt $half)
  set pulses_$step = "$&value"
end

* phase_ok must stay high over the last cycle at +-20 ps and never rise in it at +-300 ps.
* These runs and the two below give flags alone, so they step at 2 ps, and the pulse and
* width runs above keep 1 ps. At 3 and 4 ps ff stopped on "timestep too small" at ref_in.
set missing_normal = 0
foreach step 20p -20p 300p -300p
  alterparam offset=$step
  reset
  tran 2p 14n 0 2p
  meas tran phase_low min v(phase_ok) from=10.7n to=13.9n > /dev/null
  meas tran phase_high max v(phase_ok) from=10.7n to=13.9n > /dev/null
  meas tran missing_high max v(ref_missing) from=1n to=14n > /dev/null
  let value = phase_low gt $half
  set good_$step = "$&value"
  let value = phase_high gt $half
  set seen_$step = "$&value"
  if missing_high gt $half
    set missing_normal = 1
  end
end

* reference stopped after three edges: ref_missing rises on the second fb edge without one
alterparam offset=0
alterparam ref_count=3
reset
tran 2p 16n 0 2p
meas tran missing_early max v(ref_missing) from=1n to=13.7n > /dev/null
meas tran missing_late find v(ref_missing) at=15.5n > /dev/null
let value = (missing_early lt $half) & (missing_late gt $half) & ($missing_normal eq 0)
set missing_stop = "$&value"

* three reference edges dropped, then the reference returns at 20.2 ns
alterparam ref_resume=20.2n
reset
tran 2p 27n 0 2p
meas tran missing_before find v(ref_missing) at=19.9n > /dev/null
meas tran missing_after max v(ref_missing) from=20.6n to=27n > /dev/null
let value = (missing_before gt $half) & (missing_after lt $half)
set missing_clear = "$&value"

* dead zone: 0 when both pulses reach half supply at +-2 ps and the net width
* follows the offset with a slope of 0.5 to 1.5, else the 2 ps that was tried
let slope = ($width_2p - $width_-2p)/4
echo "net width at +2 ps: $width_2p ps, at -2 ps: $width_-2p ps"
let dead_zone = 2 - 2*($pulses_2p & $pulses_-2p & (slope gt 0.5) & (slope lt 1.5))

echo "reset_pulse_ps = $reset_pulse"
echo "dead_zone_ps = $&dead_zone"
echo "phase_ok_lag = $good_20p"
echo "phase_ok_lead = $good_-20p"
echo "phase_ok_lag_bad = $seen_300p"
echo "phase_ok_lead_bad = $seen_-300p"
echo "ref_missing_stop = $missing_stop"
echo "ref_missing_clear = $missing_clear"
echo "pfd_power_uw = $power"
.endc

.end
