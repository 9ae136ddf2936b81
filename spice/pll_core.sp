* VILKA PLL core: bias, PFD, pump, park buffer, filter, ring, divider, clock gate and output buffer
.subckt pll_core ref rst en en_async band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3
+ p0 p1 p2 p3 park_sel0 park_sel1 clk_out fb vctrl phase_ok ref_missing vdd vss

xbias en iref vpark_lo vpark_mid vpark_hi vbn_cml vdd vss bias_beta
xpfd ref fb rst up upb dn dnb phase_ok ref_missing vdd vss pfd
xcp up upb dn dnb icp0 icp1 icp2 icp3 en park_sel0 park_sel1 ref_missing iref
+ vpark_lo vpark_mid vpark_hi vctrl1 vdd vss cp
xpark park_sel0 park_sel1 vpark_lo vpark_mid vpark_hi vbn_cml vctrl1 vdd vss park_buf
xlpf vctrl1 vctrl vss lpf
xring vctrl band0 band1 band2 band3 band4 ph0 ph1 ph2 vdd vss ring
xdiv ph0 p0 p1 p2 p3 fb vdd vss divider
xgate ph0 en_async gck vdd vss clk_gate
xbuf gck clk_out vdd vss out_buf

* nets between blocks
cw_up up vss {1f*cap_scale*wire_scale}
cw_upb upb vss {1f*cap_scale*wire_scale}
cw_dn dn vss {1f*cap_scale*wire_scale}
cw_dnb dnb vss {1f*cap_scale*wire_scale}
cw_fb fb vss {1f*cap_scale*wire_scale}
cw_gck gck vss {1f*cap_scale*wire_scale}
cw_iref iref vss {1f*cap_scale*wire_scale}
.ends pll_core
