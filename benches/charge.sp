* VILKA charge per reference cycle of PFD and pump against the ref-to-fb offset
.param period=3.2n edge=20p start=20n cycles=5 code=5 hold=0.25
.param off1=-60p off2=-30p off3=-10p off4=0 off5=10p off6=30p off7=60p

* supplies ramped from zero: the pump's servo has no operating point at ff
Vsup vdd 0 pwl(0 0 1n {vdd})
Vzero zero 0 0

* ref runs all along; fb is seven bursts of `cycles` periods, burst k offset by offk
Vref ref_src 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Vfb1 fb_src fb_a pulse(0 {vdd} {start+0*cycles*period+off1} {edge} {edge} {period/2-edge} {period} {cycles})
Vfb2 fb_a fb_b pulse(0 {vdd} {start+1*cycles*period+off2} {edge} {edge} {period/2-edge} {period} {cycles})
Vfb3 fb_b fb_c pulse(0 {vdd} {start+2*cycles*period+off3} {edge} {edge} {period/2-edge} {period} {cycles})
Vfb4 fb_c fb_d pulse(0 {vdd} {start+3*cycles*period+off4} {edge} {edge} {period/2-edge} {period} {cycles})
Vfb5 fb_d fb_e pulse(0 {vdd} {start+4*cycles*period+off5} {edge} {edge} {period/2-edge} {period} {cycles})
Vfb6 fb_e fb_f pulse(0 {vdd} {start+5*cycles*period+off6} {edge} {edge} {period/2-edge} {period} {cycles})
Vfb7 fb_f 0 pulse(0 {vdd} {start+6*cycles*period+off7} {edge} {edge} {period/2-edge} {period} {cycles})

* both inputs through the same driver, so that an offset of zero gives coincident edges
Rref ref_src ref_in 100
Nref_p1 ref_inv ref_in vdd vdd pmos_lvt l=20n nfin=2
Nref_n1 ref_inv ref_in 0 0 nmos_lvt l=20n nfin=2
Nref_p2 ref ref_inv vdd vdd pmos_lvt l=20n nfin=3
Nref_n2 ref ref_inv 0 0 nmos_lvt l=20n nfin=3
Rfb fb_src fb_in 100
Nfb_p1 fb_inv fb_in vdd vdd pmos_lvt l=20n nfin=2
Nfb_n1 fb_inv fb_in 0 0 nmos_lvt l=20n nfin=2
Nfb_p2 fb fb_inv vdd vdd pmos_lvt l=20n nfin=3
Nfb_n2 fb fb_inv 0 0 nmos_lvt l=20n nfin=3

* PFD in reset until a period before the first edge
Vrst rst_src 0 pwl(0 {vdd} {start-period} {vdd} {start-period+edge} 0)
Rrst rst_src rst 100

* pump code from param code
Vc0 icp0 0 {vdd*(code-2*floor(code/2))}
Vc1 icp1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 icp2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 icp3 0 {vdd*(floor(code/8)-2*floor(code/16))}

Xbias vdd iref vpark_lo vpark_mid vpark_hi vbn_cml vdd 0 bias_beta
Xpfd ref fb rst up upb dn dnb phase_ok ref_missing vdd 0 pfd
Xcp up upb dn dnb icp0 icp1 icp2 icp3 vdd zero zero ref_missing iref vpark_lo vpark_mid
+ vpark_hi vctrl1 vdd 0 cp
Xpark zero zero vpark_lo vpark_mid vpark_hi vbn_cml vctrl1 vdd 0 park_buf

* vctrl1 held, so that the charge is the source's current integrated
Vhold vctrl1 0 {hold}

* wires between blocks
Cref ref 0 {1f*cap_scale*wire_scale}
Cfb fb 0 {1f*cap_scale*wire_scale}
Cup up 0 {1f*cap_scale*wire_scale}
Cupb upb 0 {1f*cap_scale*wire_scale}
Cdn dn 0 {1f*cap_scale*wire_scale}
Cdnb dnb 0 {1f*cap_scale*wire_scale}
Cmissing ref_missing 0 {1f*cap_scale*wire_scale}
Cphase phase_ok 0 {1f*cap_scale*wire_scale}
Ciref iref 0 {1f*cap_scale*wire_scale}

.control
set wr_singlescale
set wr_vecnames
tran 1p 135n 0 2p uic
wrdata charge.dat v(ref) v(fb) v(up) v(dn) i(vhold)

* charge over the last three cycles of each burst, each cycle centred on its ref edge; the
* loop holds the default start, period and cycles as numbers
let k = 0
while k < 7
  let from = 20e-9 + (5 * k + 2) * 3.2e-9 - 1.6e-9
  let to = from + 3 * 3.2e-9
  meas tran q integ i(vhold) from=$&from to=$&to > /dev/null
  let fc = q / 3 * 1e15
  let number = k + 1
  echo "charge_fc_$&number = $&fc"
  let k = k + 1
end
.endc
.end
