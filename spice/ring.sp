* VILKA ring oscillator, three ring_stage cells with their wire loads
.subckt ring vctrl b0 b1 b2 b3 b4 ph0 ph1 ph2 vdd vss
Xstage0 ph2 ph0 vctrl b0 b1 b2 b3 b4 vdd vss ring_stage
Xstage1 ph0 ph1 vctrl b0 b1 b2 b3 b4 vdd vss ring_stage
Xstage2 ph1 ph2 vctrl b0 b1 b2 b3 b4 vdd vss ring_stage

* ph0 runs to the divider and the output buffer
Cwire_ph0 ph0 vss {2f*cap_scale*wire_scale}
Cwire_ph1 ph1 vss {1f*cap_scale*wire_scale}
Cwire_ph2 ph2 vss {1f*cap_scale*wire_scale}
Cwire_vctrl vctrl vss {1f*cap_scale*wire_scale}
.ends
