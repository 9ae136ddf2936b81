* VILKA ring bench, every band at the control window ends and the park levels
.include $ROOT/spice/ring.sp

.param band=0 vnow=0.15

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
Vset vset 0 {vnow}
Rfilter vset vctrl {12k*res_scale}
Cfilter vctrl 0 {0.2p*cap_scale}

Xring vctrl b0 b1 b2 b3 b4 ph0 ph1 ph2 vdd_ring 0 ring

* ph0 loads: the divider's clock split and the clock gate, enabled, with their wires
Xsplit ph0 ckp ckn vdd_load 0 ck_split
Xgate ph0 vdd_load gck vdd_load 0 clk_gate
Cwire_ckp ckp 0 {1f*cap_scale*wire_scale}
Cwire_ckn ckn 0 {1f*cap_scale*wire_scale}
Cwire_gck gck 0 {1f*cap_scale*wire_scale}

* park levels from the bias cell's ladder; the bias itself stays disabled
Xbias 0 iref vpark_lo vpark_mid vpark_hi vbn_cml vdd_load 0 bias_beta

.ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0

.control
* park levels from a short run, whose operating point starts from the .ic
tran 1p 10p
let level_lo = v(vpark_lo)[0]
let level_hi = v(vpark_hi)[0]
let level_top = v(vdd_ring)[0] - 0.15
set park_lo = "$&level_lo"
set park_hi = "$&level_hi"
let level_mid = v(vdd_ring)[0] / 2
set ctrl_hi = "$&level_top"
set ctrl_mid = "$&level_mid"
echo park levels $park_lo V and $park_hi V
destroy all

* a failed measure keeps its old value, so each is zeroed first and counted if missed
set misses = 0
set overlap = 1e9
set window_overlap = 1e9
set window_pairs = 0
set spread = 0
set spread_bands = 0
set ctrl_lo_prev = 0
set park_lo_prev = 0
set used_prev = 0
set estimate_top = 0
set pace_0 = 0
set pace_1 = 0
set pace_2 = 0
set pace_3 = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam band = $code
  destroy all

  * step from the nearest faster band measured, 60 steps a cycle at its fastest, and for
  * band 0 1 ps. Steps are held to 6 ps, since at 9.9 ps the varactor's inner drain node
  * stalled the solver at ss.
  if $code = 0
    set tmax = 1e-12
  else
    let tmax = min(1 / (60 * $estimate_top * 1e9), 6e-12)
    set tmax = "$&tmax"
  end

  * control window ends and park levels, each run seven cycles at 80% of the nearest faster
  * band at the same level, or for band 0 of its own slow end, which runs first
  foreach point 0 1 2 3
    if $point = 0
      set level = 0.15
      set pace = $pace_0
    end
    if $point = 1
      set level = $park_lo
      set pace = $pace_1
    end
    if $point = 2
      set level = $park_hi
      set pace = $pace_2
    end
    if $point = 3
      set level = $ctrl_hi
      set pace = $pace_3
    end
    if $code = 0
      set stop = 2e-9
      if $point > 0
        let stop = 7 / (0.8 * $f_0 * 1e9)
        set stop = "$&stop"
      end
    else
      let stop = 7 / (0.8 * $pace * 1e9)
      set stop = "$&stop"
    end
    alterparam vnow = $level
    reset
    tran $tmax $stop 0 $tmax
    * a band much slower than its neighbour runs once more at twice the length, and the
    * rises are counted first, since the log of a failed measure fails the bench
    let level = v(vdd_ring)[0] / 2
    let above = v(ph0) gt level
    let n = length(above)
    let rises = mean(above[2,n-1] gt above[1,n-2])*(n - 2)
    if rises < 7.5
      let stop = 2 * $stop
      set stop = "$&stop"
      destroy all
      reset
      tran $tmax $stop 0 $tmax
      let level = v(vdd_ring)[0] / 2
    end
    let five_periods = 0
    meas tran five_periods trig v(ph0) val=$&level rise=3 targ v(ph0) val=$&level rise=8
    let frequency = 0
    if five_periods > 0
      let frequency = 5 / five_periods / 1e9
      set pace_$point = "$&frequency"
    else
      let missed = $misses + 1
      set misses = "$&missed"
    end
    set f_$point = "$&frequency"
    destroy all
  end
  echo band $code: $f_0 GHz at 0.15 V, $f_1 and $f_2 GHz at the park levels, $f_3 GHz at $ctrl_hi V

  * overlap with the next faster band, k+1 the slower
  if $code = 0
    set f_high = $f_3
    set f_park_hi = $f_2
  else
    let step = ($f_3 - $ctrl_lo_prev) / $ctrl_lo_prev * 100
    if step < $overlap
      set overlap = "$&step"
    end
  end

  * the locking window judges bands whose span in it meets 5.0 to 7.5 GHz, and each pair
  * with at least one such band
  let used = ($f_2 ge 5.0) * ($f_1 le 7.5)
  set used = "$&used"
  if $code > 0
    if $used + $used_prev > 0
      let step = ($f_2 - $park_lo_prev) / $park_lo_prev * 100
      if step < $window_overlap
        set window_overlap = "$&step"
      end
      let pairs = $window_pairs + 1
      set window_pairs = "$&pairs"
    end
  end

  * slope d(ln f)/dV over four equal steps of the window
  if $used > 0
    set g_0 = $f_1
    set g_4 = $f_2
    set point = 1
    let width = ($park_hi - $park_lo) / 4
    set width = "$&width"
    let inner_1 = $park_lo + $width
    let inner_2 = $park_lo + 2 * $width
    let inner_3 = $park_lo + 3 * $width
    set inner_1 = "$&inner_1"
    set inner_2 = "$&inner_2"
    set inner_3 = "$&inner_3"
    destroy all
    * as long as the band's own lower park level needs, which bounds these
    let stop = 7 / (0.8 * $f_1 * 1e9)
    set stop = "$&stop"
    foreach level $inner_1 $inner_2 $inner_3
      alterparam vnow = $level
      reset
      tran $tmax $stop 0 $tmax
      let level = v(vdd_ring)[0] / 2
      let five_periods = 0
      meas tran five_periods trig v(ph0) val=$&level rise=3 targ v(ph0) val=$&level rise=8
      let frequency = 0
      if five_periods > 0
        let frequency = 5 / five_periods / 1e9
      else
        let missed = $misses + 1
        set misses = "$&missed"
      end
      set g_$point = "$&frequency"
      let next = $point + 1
      set point = "$&next"
      destroy all
    end
    let slopes = vector(4)
    let slopes[0] = ln($g_1 / $g_0) / $width
    let slopes[1] = ln($g_2 / $g_1) / $width
    let slopes[2] = ln($g_3 / $g_2) / $width
    let slopes[3] = ln($g_4 / $g_3) / $width
    * a flat or falling step has no ratio and reads as 1e9
    let ratio = 1e9
    if vecmin(slopes) > 0
      let ratio = vecmax(slopes) / vecmin(slopes)
    end
    echo band $code slopes $&slopes per V, ratio $&ratio
    if ratio > $spread
      set spread = "$&ratio"
    end
    let bands = $spread_bands + 1
    set spread_bands = "$&bands"
  end

  set used_prev = $used
  set ctrl_lo_prev = $f_0
  set park_lo_prev = $f_1
  if $f_3 > 0
    set estimate_top = $f_3
  end
  destroy all
end
set f_low = $ctrl_lo_prev
set f_park_lo = $park_lo_prev

* supply current at band 20, mid window
alterparam band = 20
alterparam vnow = $ctrl_mid
reset
tran 1p 4n
meas tran i_ring avg i(vring) from=1.5n to=4n
let current_ua = -i_ring * 1e6
let power_mw = -i_ring * v(vdd_ring)[0] * 1e3

* a missed measure, or no judged pair or band, prints no figure, so the row fails
if $misses > 0
  echo $misses ring frequencies not measured, no range figures
else
  echo f_low_ghz = $f_low
  echo f_high_ghz = $f_high
  echo overlap_pct = $overlap
  echo f_park_lo_ghz = $f_park_lo
  echo f_park_hi_ghz = $f_park_hi
  if $window_pairs > 0
    echo window_overlap_pct = $window_overlap
  end
  if $spread_bands > 0
    echo slope_spread = $spread
  end
end
echo ring_current_ua = $&current_ua
echo ring_power_mw = $&power_mw
.endc
.end
