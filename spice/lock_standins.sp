* VILKA settling-run core: pll_core with the ring and divider as stand-ins fitted at the corner
* The lock bench fills in the named fields from the fit. Bias, PFD, pump, park buffer and filter
* are the transistor cells. The clock gate and output buffer are left out.
.subckt pll_settle ref rst en en_async band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3
+ p0 p1 p2 p3 park_sel0 park_sel1 clk_out fb vctrl phase_ok ref_missing vdd vss

xbias en iref vpark_lo vpark_mid vpark_hi vbn_cml vdd vss bias_beta
xpfd ref fb rst up upb dn dnb phase_ok ref_missing vdd vss pfd
xcp up upb dn dnb icp0 icp1 icp2 icp3 en park_sel0 park_sel1 ref_missing iref
+ vpark_lo vpark_mid vpark_hi vctrl1 vdd vss cp
xpark park_sel0 park_sel1 vpark_lo vpark_mid vpark_hi vbn_cml vctrl1 vdd vss park_buf
xlpf vctrl1 vctrl vss lpf

* ring: band $band on its fitted tuning curve at $corner, sampled every $spacing_mv mV
bfreq fghz vss v = pwl(v(vctrl), $tuning)
* phase in ring cycles; it only ever grows, so the ring's edges are its whole numbers
bphase vss phase i = v(fghz)
cphase phase vss 1n
* the ring's own load on vctrl, as the fit measured it
$ring_load

* divider: fb rises where the phase fb_delay ($fb_delay_ps ps) earlier reaches a multiple
* of $divide. The edge is a ramp in phase, so fb needs no ring waveform and the time step
* follows the PFD, not the ring.
bcount count vss v = (v(phase) - v(fghz) * $fb_delay_ns) / $divide
bwrap wrap vss v = v(count) - floor(v(count) + 0.25)
bfb fb vss v = v(vdd) * min(max(min(v(wrap) / $ramp + 0.5, 1), 0),
+ max(min(($high - v(wrap)) / $ramp + 0.5, 1), 0))

* no clock gate or output buffer
rclk clk_out vss 1meg

* nets between blocks, as in pll_core
cw_up up vss {1f*cap_scale*wire_scale}
cw_upb upb vss {1f*cap_scale*wire_scale}
cw_dn dn vss {1f*cap_scale*wire_scale}
cw_dnb dnb vss {1f*cap_scale*wire_scale}
cw_fb fb vss {1f*cap_scale*wire_scale}
cw_iref iref vss {1f*cap_scale*wire_scale}
.ends pll_settle
