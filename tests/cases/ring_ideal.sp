* Behavioural ring for testing the ring bench's measurements. Its frequency is
* f_fast / (1 + step * band) * (1 + tune * x) with x the position of vctrl in the
* window, times (1 - dip) for bands at or above dip_band. Not a model of the circuit.
.subckt ring vctrl b0 b1 b2 b3 b4 ph0 ph1 ph2 vdd vss
.param f_fast=10g step=0.08 tune=0.2
Bph0 ph0 vss V = v(vdd, vss) / 2 * (1 + sin(6.283185307 * time * ring_frequency(v(b0, vss), v(b1, vss), v(b2, vss), v(b3, vss), v(b4, vss), v(vctrl, vss), v(vdd, vss))))
Rph1 ph1 vss 1k
Rph2 ph2 vss 1k
.func ring_code(d0, d1, d2, d3, d4, supply) {floor((d0 + 2 * d1 + 4 * d2 + 8 * d3 + 16 * d4) / supply + 0.5)}
.func ring_frequency(d0, d1, d2, d3, d4, control, supply) {f_fast / (1 + step * ring_code(d0, d1, d2, d3, d4, supply)) * (1 + tune * (control - 0.15) / (supply - 0.3)) * (ring_code(d0, d1, d2, d3, d4, supply) >= dip_band ? 1 - dip : 1)}
.ends
