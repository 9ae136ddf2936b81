* Behavioural ring for testing the ring bench's measurements. Its frequency is
* f_fast / (1 + step * band) * exp(tune * x + bow * x^2) with x the position of vctrl in
* the control window, times (1 - dip) for bands at or above dip_band. The bow applies to
* bands from bow_first to bow_last only, and band stop_band does not oscillate. Not a model
* of the circuit.
.subckt ring vctrl b0 b1 b2 b3 b4 ph0 ph1 ph2 vdd vss
.param f_fast=10g step=0.08 tune=0.2 bow=0 bow_first=0 bow_last=31 stop_band=40
Bph0 ph0 vss V = v(vdd, vss) / 2 * (1 + sin(6.283185307 * time * ring_frequency(v(b0, vss), v(b1, vss), v(b2, vss), v(b3, vss), v(b4, vss), v(vctrl, vss), v(vdd, vss))))
Rph1 ph1 vss 1k
Rph2 ph2 vss 1k
.func ring_code(d0, d1, d2, d3, d4, supply) {floor((d0 + 2 * d1 + 4 * d2 + 8 * d3 + 16 * d4) / supply + 0.5)}
.func ring_x(control, supply) {(control - 0.15) / (supply - 0.3)}
* comparisons keep half a code of margin, since ngspice reads an exact 7 >= 7 as false
.func ring_bow(code) {(code > bow_first - 0.5) * (code < bow_last + 0.5) * bow}
.func ring_frequency(d0, d1, d2, d3, d4, control, supply) {f_fast / (1 + step * ring_code(d0, d1, d2, d3, d4, supply)) * exp(tune * ring_x(control, supply) + ring_bow(ring_code(d0, d1, d2, d3, d4, supply)) * ring_x(control, supply) * ring_x(control, supply)) * (ring_code(d0, d1, d2, d3, d4, supply) > dip_band - 0.5 ? 1 - dip : 1) * (abs(ring_code(d0, d1, d2, d3, d4, supply) - stop_band) > 0.5 ? 1 : 0)}
.ends
