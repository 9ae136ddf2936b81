* VILKA reference loss: PFD, pump and filter with the reference stopped

.param period=3.2n edge=20p start=1n ref_count=4

* supplies ramp up from zero, since no operating point is found with them on
Vsupply vdd 0 pwl(0 0 0.2n {vdd})
Vpump vdd_pump 0 pwl(0 0 0.2n {vdd})
Vhigh high 0 pwl(0 0 0.2n {vdd})
Vzero zero 0 0

* reference stops after ref_count edges while fb runs on
Vref ref_src 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period} {ref_count})
Rref ref_src ref_in 100
Nref_p1 ref_inv ref_in vdd vdd pmos_lvt l=20n nfin=2
Nref_n1 ref_inv ref_in 0 0 nmos_lvt l=20n nfin=2
Nref_p2 ref ref_inv vdd vdd pmos_lvt l=20n nfin=3
Nref_n2 ref ref_inv 0 0 nmos_lvt l=20n nfin=3
Vfb fb_src 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Rfb fb_src fb_in 100
Nfb_p1 fb_inv fb_in vdd vdd pmos_lvt l=20n nfin=2
Nfb_n1 fb_inv fb_in 0 0 nmos_lvt l=20n nfin=2
Nfb_p2 fb fb_inv vdd vdd pmos_lvt l=20n nfin=3
Nfb_n2 fb fb_inv 0 0 nmos_lvt l=20n nfin=3
Vrst rst_src 0 pwl(0 0 0.2n {vdd} 0.5n {vdd} 0.52n 0)
Rrst rst_src rst 100

Xpfd ref fb rst up upb dn dnb phase_ok ref_missing vdd 0 pfd
Xbias high iref vpark_lo vpark_mid vpark_hi vbn_cml vdd 0 bias_beta
Xcp up upb dn dnb zero zero zero high high zero zero ref_missing iref vpark_lo vpark_mid vpark_hi vctrl1 vdd_pump 0 cp
Xlpf vctrl1 vctrl 0 lpf

* wires between blocks and the ring's varactor node
Cup up 0 {1f*cap_scale*wire_scale}
Cupb upb 0 {1f*cap_scale*wire_scale}
Cdn dn 0 {1f*cap_scale*wire_scale}
Cdnb dnb 0 {1f*cap_scale*wire_scale}
Cmissing ref_missing 0 {1f*cap_scale*wire_scale}
Cphase phase_ok 0 {1f*cap_scale*wire_scale}
Cref ref 0 {1f*cap_scale*wire_scale}
Cfb fb 0 {1f*cap_scale*wire_scale}
Cvctrl vctrl 0 {1f*cap_scale*wire_scale}

* the loop is held at mid window, as in lock
.ic v(vctrl1)={vdd/2} v(xlpf.nz)={vdd/2} v(vctrl)={vdd/2}

.control
* the first missing reference edge is at 13.8 ns; vctrl is read over the cycle
* before it and over the eighth cycle after it, once R3 C3 and R1 C2 have settled. Steps of
* 2 ps read the step within 0.01 mV of 1 ps.
tran 2p 40n 0 2p
meas tran supply find v(vdd) at=1n > /dev/null
let half = supply/2
meas tran vctrl_before avg v(vctrl) from=10.6n to=13.8n > /dev/null
meas tran vctrl_after avg v(vctrl) from=36.2n to=39.4n > /dev/null
meas tran vctrl_low min v(vctrl) from=13.8n to=40n > /dev/null
meas tran vctrl_high max v(vctrl) from=13.8n to=40n > /dev/null
meas tran missing_rise when v(ref_missing)=$&half rise=1 > /dev/null
let step = abs(vctrl_after - vctrl_before)*1e3
let peak = vecmax(abs(vctrl_before - vctrl_low) * 1e3, abs(vctrl_high - vctrl_before)*1e3)
let delay = (missing_rise - 13.8e-9)*1e9
echo "ref_missing rose $&delay ns after the first missing reference edge"
echo "vctrl before $&vctrl_before V, after $&vctrl_after V, largest excursion $&peak mV"
* a step read outside the control window says nothing of the lock case, so no figure then
let inside = 1
if vctrl_before lt 0.15
  let inside = 0
end
if vctrl_before gt supply - 0.15
  let inside = 0
end
if inside eq 1
  echo "vctrl_step_mv = $&step"
else
  echo "vctrl left the control window before the stop, so no step is read"
end
.endc

.end
