* VILKA ring tuning staircases for the fit: writes ring_band<code> for every band it runs
.include $ROOT/spice/ring.sp

* Bands run (bit k runs band k), from the fastest up. A band gets the fine level list when
* it is in fine_bands or, with choose=1, unless its probe at the lowest level already runs
* above reach_high or a faster band of this run topped out below reach_low. The coarse
* list holds the window ends and the park levels.
.param bands=3 fine_bands=0 choose=1 reach_low=4.9e9 reach_high=7.65e9
* time points a ring period
.param steps=60
.param fine_levels=8 coarse_levels=5 step_cycles=5
.param f0=0.15 f1=0.18 f2=0.225 f3=0.27 f4=0.315 f5=0.36 f6=0.455 f7=0.55 f8=0.55 f9=0.55
+ f10=0.55 f11=0.55
.param c0=0.15 c1=0.18 c2=0.27 c3=0.36 c4=0.55 c5=0.55 c6=0.55 c7=0.55 c8=0.55 c9=0.55
+ c10=0.55 c11=0.55
* bank estimate at tt, derated so that the slowest corner still gets its probe
.param bank_fast=11.5e9 bank_slow=2.9e9 slowest_scale=0.4
.csparam bands={bands}
.csparam fine_bands={fine_bands}
.csparam choose={choose}
.csparam steps={steps}
.csparam reach_low={reach_low}
.csparam reach_high={reach_high}
.csparam fine_levels={fine_levels}
.csparam coarse_levels={coarse_levels}
.csparam step_cycles={step_cycles}
.csparam fest_fast={slowest_scale*bank_fast}
.csparam bank_ratio={ln(bank_slow/bank_fast)/31}

* set by the control block for each run
.param band=0 dwell=1 fine=1
.param l0={fine*f0+(1-fine)*c0} l1={fine*f1+(1-fine)*c1} l2={fine*f2+(1-fine)*c2}
+ l3={fine*f3+(1-fine)*c3} l4={fine*f4+(1-fine)*c4} l5={fine*f5+(1-fine)*c5}
+ l6={fine*f6+(1-fine)*c6} l7={fine*f7+(1-fine)*c7} l8={fine*f8+(1-fine)*c8}
+ l9={fine*f9+(1-fine)*c9} l10={fine*f10+(1-fine)*c10} l11={fine*f11+(1-fine)*c11}

vsup vdd 0 {vdd}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb4 b4 0 {vdd*(floor(band/16)-2*floor(band/32))}

* vctrl in steps through a 100 ohm source, with the filter's C3; the first level is held
* for two steps
vset vset 0 pwl(0 {l0}
+ {20p} {l0} {dwell} {l0}
+ {1*dwell+20p} {l0} {2*dwell} {l0}
+ {2*dwell+20p} {l1} {3*dwell} {l1}
+ {3*dwell+20p} {l2} {4*dwell} {l2}
+ {4*dwell+20p} {l3} {5*dwell} {l3}
+ {5*dwell+20p} {l4} {6*dwell} {l4}
+ {6*dwell+20p} {l5} {7*dwell} {l5}
+ {7*dwell+20p} {l6} {8*dwell} {l6}
+ {8*dwell+20p} {l7} {9*dwell} {l7}
+ {9*dwell+20p} {l8} {10*dwell} {l8}
+ {10*dwell+20p} {l9} {11*dwell} {l9}
+ {11*dwell+20p} {l10} {12*dwell} {l10}
+ {12*dwell+20p} {l11} {13*dwell} {l11})
rset vset vctrl 100
cset vctrl 0 {0.2p*cap_scale}

xring vctrl b0 b1 b2 b3 b4 ph0 ph1 ph2 vdd 0 ring
* ph0 loads: the divider's clock split and the clock gate
xsplit ph0 ckp ckn vdd 0 ck_split
xgate ph0 vdd gck vdd 0 clk_gate
cw_ckp ckp 0 {1f*cap_scale*wire_scale}
cw_ckn ckn 0 {1f*cap_scale*wire_scale}
cw_gck gck 0 {1f*cap_scale*wire_scale}
.ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0

.control
set wr_singlescale
set wr_vecnames
* values that outlive each run's vectors are kept as variables
set beyond = 0
set last_code = -2
set last_period = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let chosen = floor(bands / 2^$code) - 2 * floor(bands / 2^($code + 1))
  if chosen > 0
    alterparam band = $code
    alterparam dwell = 1
    alterparam fine = 1

    * Probe at the lowest level, for the band's own period. The probe lasts 2.5 periods of
    * the derated bank estimate, or 3.25 probe periods of the band run just before when that
    * is its faster neighbour, which is never shorter than 2.5 of this band's. Its time step
    * follows the estimate either way, so that it reads the same period.
    reset
    let fest = fest_fast * exp(bank_ratio * $code)
    let tmax = 1 / fest / (2 * steps)
    let probe = 2.5 / fest
    let gap = $code - $last_code
    if gap = 1
      let probe = 3.25 * $last_period
    end
    * a probe that aborts before its second edge leaves these, and its band runs on longer steps
    let t1 = 0
    let t2 = probe
    tran $&tmax $&probe 0 $&tmax
    let half = v(vdd)[0] / 2
    meas tran t1 when v(ph0)=$&half rise=1
    meas tran t2 when v(ph0)=$&half rise=2
    let period = t2 - t1

    * The probe's first period reads low, never high, so a probe above reach_high is a
    * band too fast for the whole window.
    let fine = floor(fine_bands / 2^$code) - 2 * floor(fine_bands / 2^($code + 1))
    if choose > 0
      let fine = 1
      if 1 / period > reach_high
        let fine = 0
      end
      if $beyond > 0
        let fine = 0
      end
    end
    let levels = fine * fine_levels + (1 - fine) * coarse_levels
    let dwell = step_cycles * period
    let stop = (levels + 1) * dwell
    let tmax = period / steps
    set period = "$&period"
    set last_period = "$&period"
    set last_code = $code
    set fine = "$&fine"
    set levels = "$&levels"
    set dwell = "$&dwell"
    set stop = "$&stop"
    set tmax = "$&tmax"
    destroy all

    * the staircase in periods of the band
    alterparam fine = $fine
    alterparam dwell = $dwell
    reset
    tran $tmax $stop 0 $tmax
    wrdata ring_band$code v(ph0) v(vctrl)

    * the last whole period at the top, for the bands after this one
    let half = v(vdd)[0] / 2
    let top_period = 0
    let t_end = 0
    let t_before = 0
    meas tran t_end when v(ph0)=$&half rise=LAST
    let cut = t_end - 0.25 * $period
    meas tran t_before when v(ph0)=$&half rise=LAST to=$&cut
    if t_end > t_before
      let top_period = t_end - t_before
      if 1 / top_period < reach_low
        set beyond = 1
      end
    end
    echo "band $code: probe $period s, top $&top_period s, levels $levels"
    destroy all
  end
end
.endc
.end
