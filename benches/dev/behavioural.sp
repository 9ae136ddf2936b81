* Behavioural stand-ins for the development loop, with the ports of the transistor blocks
* They are design aids: no row is judged on a run that uses any of them.

* pfd: XSPICE flops with an AND reset, 40 ps reset delay
.subckt pfd ref fb rst up upb dn dnb phase_ok ref_missing vdd vss
aadc [ref fb rst vdd] [ref_d fb_d rst_d one_d] pfd_adc
aup one_d ref_d null clr_d up_d upb_d pfd_ff
adn one_d fb_d null clr_d dn_d dnb_d pfd_ff
aand [up_d dn_d] both_d pfd_and
aor [both_d rst_d] clr_d pfd_or
adac [up_d upb_d dn_d dnb_d] [up upb dn dnb] pfd_dac
rok phase_ok vdd 10k
rmiss ref_missing vss 10k
.model pfd_adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model pfd_ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model pfd_and d_and(rise_delay=30p fall_delay=30p)
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.ends pfd

* cp: ideal steering pump, icp from the code bits
.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 en park_sel0 park_sel1 ref_missing iref
+ vpark_lo vpark_mid vpark_hi vctrl1 vdd vss
bpump vss vctrl1 i = 12.5u*(v(icp0)+2*v(icp1)+4*v(icp2)+8*v(icp3))/v(vdd)
+ * (v(up)-v(dn))/v(vdd) * v(en)/v(vdd)
.ends cp

* bias: park levels only
.subckt bias_beta en iref vpark_lo vpark_mid vpark_hi vbn_cml vdd vss
rlo vpark_lo vss 100k
rmid vpark_mid vss 100k
rhi vpark_hi vss 100k
riref iref vss 100k
rcml vbn_cml vss 100k
.ends bias_beta

* ring: phase integrator with a linear tuning line around 6.25 GHz
.subckt ring vctrl b0 b1 b2 b3 b4 ph0 ph1 ph2 vdd vss
.param ring_f0=6.25g ring_kvco=2.5g ring_v0=0.35
bfreq vss phase i = ring_f0 + ring_kvco*(v(vctrl)-ring_v0)
cphase phase vss 1
rph1 ph1 vss 100k
rph2 ph2 vss 100k
bph0 ph0 vss v = v(vdd)*(0.5 + 0.5*tanh(20*sin(6.283185307*v(phase))))
.ends ring

* divider: divide the ring phase by N with an XSPICE divider
.subckt divider ck p0 p1 p2 p3 fb vdd vss
aadc [ck] [ck_d] div_adc
adiv ck_d fb_d div_n
adac [fb_d] [fb] div_dac
.model div_adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model div_n d_fdiv(div_factor=20 high_cycles=10 i_count=0 rise_delay=1p fall_delay=1p)
.model div_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.ends divider

* clock gate and buffer: pass-through
.subckt clk_gate ck en_async gck vdd vss
bgck gck vss v = v(ck)*v(en_async)/v(vdd)
.ends clk_gate

.subckt out_buf gck clk_out vdd vss
bout clk_out vss v = v(gck)
.ends out_buf
