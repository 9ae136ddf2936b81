* VILKA clock gate and output buffer, enable toggled at 16 phases of the 7.5 GHz period

* timing
.param period=133.333p
.param tfirst={6*period}
.param tfirst_on={8*period}
.param repeat={14*period+period/16}
.param bursts=16
.param tend={tfirst+bursts*repeat}
.csparam period={period}
.csparam tstart={tfirst}
.csparam bursts={bursts}
.csparam rail={vdd}
.csparam power_from={tfirst+4*period}
.csparam power_to={tfirst+7*period}

* supplies
Vdrive vdrive 0 {vdd}
Vgate vgate 0 {vdd}
Vbuf vbuf 0 {vdd}

* ring phase stand-in: 25 ps edges through two inverters sized as a ring stage, and the next stage's input
Vck ck_src 0 pulse(0 {vdd} 0 25p 25p {period/2-25p} {period})
Rck ck_src ck_in {100*res_scale}
Ndrive1n ck_mid ck_in 0 0 nmos_lvt l=45n nfin=8
Ndrive1p ck_mid ck_in vdrive vdrive pmos_lvt l=45n nfin=8
Ndrive2n ph0 ck_mid 0 0 nmos_lvt l=45n nfin=8
Ndrive2p ph0 ck_mid vdrive vdrive pmos_lvt l=45n nfin=8
Nnextn ph1 ph0 0 0 nmos_lvt l=45n nfin=8
Nnextp ph1 ph0 vdrive vdrive pmos_lvt l=45n nfin=8
Cck_mid ck_mid 0 {2f*cap_scale*wire_scale}
Cph0 ph0 0 {2f*cap_scale*wire_scale}
Cph1 ph1 0 {2f*cap_scale*wire_scale}

* enable from the controller, each toggle T/16 later in the clock period than the one before
Ven en_src 0 pulse(0 {vdd} {tfirst} 20p 20p {tfirst_on-20p} {repeat})
Ren en_src en {100*res_scale}
Cen en 0 {1f*cap_scale*wire_scale}

Xgate ph0 en gck vgate 0 clk_gate
Cgck gck 0 {1f*cap_scale*wire_scale}
Xbuf gck clk_out vbuf 0 out_buf
Cload clk_out 0 {100f*cap_scale}

* The two closed master latches are bistable at the operating point, so they are set to the
* state of a synchroniser flushed with the enable low.
.ic v(xgate.m1)=0 v(xgate.a1)={vdd} v(xgate.m3)=0 v(xgate.a2)={vdd}

.tran 2p {tend} 0 1p

.control
run
linearize
let out = v(clk_out)
let t = time
let n = length(t)
let threshold = rail/2

* crossings after the first toggle
let k = mean(t lt tstart)*n
if out[k] gt threshold
  echo "error: clk_out is high before the first enable"
end
let last = -1
let narrowest = 1
let rises = 0
let gaps = 0
let holes = 0
let k = k + 1
while k lt n
  if (out[k] gt threshold) ne (out[k-1] gt threshold)
    let crossing = t[k-1] + (threshold - out[k-1])*(t[k] - t[k-1])/(out[k] - out[k-1])
    if out[k] gt threshold
      let rises = rises + 1
    end
    if last gt 0
      let width = crossing - last
      if width lt narrowest
        let narrowest = width
      end
      if width gt 2*period
        let gaps = gaps + 1
      end
      if (width gt 0.75*period) and (width lt 2*period)
        let holes = holes + 1
      end
    end
    let last = crossing
  end
  let k = k + 1
end

* every burst must start and stop, so a gate stuck on or off fails here
if out[n-1] gt threshold
  echo "error: clk_out is high at the end"
end
if gaps ne bursts - 1
  echo "error: clk_out was gated off $&gaps times, expected $&bursts - 1"
end
if holes gt 0
  echo "error: $&holes clk_out pulses lost or stretched inside a burst"
end
if rises lt 4*bursts
  echo "error: only $&rises clk_out pulses in $&bursts bursts"
end

* supply power over whole periods with the gate on
let first = mean(t lt power_from)*n
let stop = mean(t lt power_to)*n - 1
let buffer_current = i(vbuf)
let gate_current = i(vgate)
let min_pulse_pct = 100*narrowest/period
let buffer_power_uw = -1e6*rail*mean(buffer_current[first,stop])
let gate_power_uw = -1e6*rail*mean(gate_current[first,stop])
print min_pulse_pct
print buffer_power_uw
print gate_power_uw
.endc
.end
