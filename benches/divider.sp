* VILKA divider bench: first-cell limit against the ring's top, ratios at 9 GHz, retimer margins
.include $ROOT/spice/divider.sp
.include $ROOT/spice/ring.sp

.param fck=6.25g
.param fcell=6g
.param tedge={min(20p, 0.2/fcell)}
.param pcell=0
.param pb0=0 pb1=0 pb2=1 pb3=0
.param part=0

* The whole divider's clock is a pulse from 0.4 ns written as a behavioural source. A pulse
* source sets a breakpoint at each corner, where ngspice cuts the step tenfold, and that cost
* a fifth of the time points. Cell 1 keeps its pulse source, since its pass or fail at the
* limit moves by one grid step without the breakpoints.
.func trapezoid(t, f, edge) {max(0, min(min(t/edge, 1), (0.5/f + edge - t)/edge))}
.func clock(f, edge) {vdd*u(time - 400p)*trapezoid(time - 400p - floor((time - 400p)*f)/f, f, edge)}

* supply ramp, then the clocks from 0.4 ns, so that the start from zero stays gentle
Vdd vdd 0 pwl(0 0 300p {vdd})

* one part of the bench at a time: 0 the ring, 1 the first cell, 2 the whole divider
.if (part == 0)

* fastest ring: band 0, vctrl at the rail, loaded as in the core
Vband band 0 0
Xring vdd band band band band band ph0 ph1 ph2 vdd 0 ring
Xring_split ph0 ring_ckp ring_ckn vdd 0 ck_split
Xring_gate ph0 vdd ring_gck vdd 0 clk_gate
.ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0

.elseif (part == 1)

* first cell alone, loaded by the second cell and the retimer level shift
Vcell srccell 0 pulse(0 {vdd} 400p {tedge} {tedge} {0.5/fcell-tedge} {1/fcell})
Rcell srccell incell {100*res_scale}
Cincell incell 0 {2f*cap_scale*wire_scale}
Ndrive1n midcell incell 0 0 nmos_lvt l=20n nfin=2
Ndrive1p midcell incell vdd vdd pmos_lvt l=20n nfin=3
Ndrive2n ckcell midcell 0 0 nmos_lvt l=20n nfin=4
Ndrive2p ckcell midcell vdd vdd pmos_lvt l=20n nfin=6
Ccell ckcell 0 {2f*cap_scale*wire_scale}
Xsplit1 ckcell c1p c1n vdd 0 ck_split
Vpcell pcell 0 {pcell*vdd}
Xcell1 c1p c1n pcell vdd 0 o1 o1b m1 m1b vbn_cml vdd 0 cml_div23
Xshift1p o1 o1b c2p vbn_cml vdd 0 cml2cmos
Xshift1n o1b o1 c2n vbn_cml vdd 0 cml2cmos
Xcell2 c2p c2n 0 0 vdd o2 o2b m2 m2b vbn_cml vdd 0 cml_div23_lp
Xshift4 m1 m1b m1c vbn_cml vdd 0 cml2cmos
Cw1 o1 0 {1f*cap_scale*wire_scale}
Cw2 o1b 0 {1f*cap_scale*wire_scale}
Cw3 c2p 0 {1f*cap_scale*wire_scale}
Cw4 c2n 0 {1f*cap_scale*wire_scale}
Cw5 m1 0 {1f*cap_scale*wire_scale}
Cw6 m1b 0 {1f*cap_scale*wire_scale}
Cw7 m1c 0 {1f*cap_scale*wire_scale}
Cw8 vbn_cml 0 {1f*cap_scale*wire_scale}

.else

* whole divider, driven like the ring phase
Bring srcring 0 v={clock(fck, 20p)}
Rring srcring inring {100*res_scale}
Cinring inring 0 {2f*cap_scale*wire_scale}
Ndrive3n midring inring 0 0 nmos_lvt l=20n nfin=2
Ndrive3p midring inring vdd vdd pmos_lvt l=20n nfin=3
Ndrive4n ckring midring 0 0 nmos_lvt l=20n nfin=4
Ndrive4p ckring midring vdd vdd pmos_lvt l=20n nfin=6
Cring ckring 0 {2f*cap_scale*wire_scale}
Vp0 p0 0 {pb0*vdd}
Vp1 p1 0 {pb1*vdd}
Vp2 p2 0 {pb2*vdd}
Vp3 p3 0 {pb3*vdd}
Vsupply vdd vdd_div 0
Xdiv ckring p0 p1 p2 p3 fb vdd_div 0 divider
Cfb fb 0 {1f*cap_scale*wire_scale}

.endif

.control
set noaskquit
let fail_margin = -100
* ASAP7 aborts on the time step here at ff with steps of 4 to 5 ps
let tmax_limit = 3e-12
let ring_fmax = 0
let fmax = 60
let errors = 0
let setup_worst = 100
let hold_worst = 1e3
let launch_low = 1e3
let launch_high = -1e3
let swing2_worst = 1e4
let power = 0

* ring top: mean period of its last five cycles
tran 1p 1.5e-9 0 1e-12 uic
let v_mid = 0.5*vecmax(v(vdd))
let d = v(ph0) - v_mid
let n = length(d)
let d0 = d[0,n-2]
let d1 = d[1,n-1]
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let rise = (d0 le 0) and (d1 gt 0)
let tc = t0 + (t1 - t0)*(-d0)/(d1 - d0 + 1 - rise)
let count = floor(mean(rise)*length(rise) + 0.5)
if count ge 7
  let last = vecmax(rise*tc)
  let earlier = rise and (tc lt last - 1e-12)
  let cycles = 1
  while cycles < 5
    let last = vecmax(earlier*tc)
    let earlier = earlier and (tc lt last - 1e-12)
    let cycles = cycles + 1
  end
  let first = vecmax(earlier*tc)
  let ring_fmax = 5/(vecmax(rise*tc) - first)/1e9
end
destroy all

* first cell: by 3 from 9 GHz, then bisection on a 0.5 GHz grid from 6 to 60 GHz, then by 2
alterparam part=1
let grid_top = 108
let lo_three = -1
let mode = 0
while mode < 2
  let ratio = 3 - mode
  let lo = -1
  let hi = grid_top + 1
  let probe = 6
  * the figure is the lower limit of the two, so by 2 starts at the limit by 3 and searches
  * only below it
  if mode eq 1
    let hi = lo_three + 1
    let probe = lo_three
  end
  let checks = 0
  while (hi - lo > 1) and (checks < 10)
    let checks = checks + 1
    let f = 6e9 + 0.5e9*probe
    let per = 1/f
    let tstep = per/50
    let tmax = tstep
    if tmax gt tmax_limit
      let tmax = tmax_limit
    end
    let tstop = 0.4e-9 + 30*per
    let pmode = 1 - mode
    alterparam fcell=$&f
    alterparam pcell=$&pmode
    reset
    tran $&tstep $&tstop 0 $&tmax uic
    * rising zero crossings of the differential output over the last 13 input periods
    let d = v(o1) - v(o1b)
    let n = length(d)
    let d0 = d[0,n-2]
    let d1 = d[1,n-1]
    let t0 = time[0,n-2]
    let t1 = time[1,n-1]
    let rise = (d0 le 0) and (d1 gt 0)
    let tc = t0 + (t1 - t0)*(-d0)/(d1 - d0 + 1 - rise)
    let inwin = rise and (tc ge tstop - 13*per)
    let count = floor(mean(inwin)*length(inwin) + 0.5)
    let first = vecmin(inwin*tc + (1 - inwin))
    let last = vecmax(inwin*tc)
    let swing = vecmax(d[floor(n/2),n-1]) - vecmin(d[floor(n/2),n-1])
    let ok = 0
    if (count ge 4) and (swing gt 0.2)
      if abs((last - first)/(count - 1)/per - ratio) lt 0.1
        let ok = 1
      end
    end
    echo cell 1 by $&ratio at $&f Hz divides: $&ok
    if ok
      let lo = probe
    else
      let hi = probe
    end
    let probe = floor((lo + hi)/2)
    if lo lt 0
      let probe = floor(hi/2)
    end
    destroy all
  end
  if mode eq 0
    let lo_three = lo
  end
  let fmode = 6 + 0.5*lo
  if lo lt 0
    let fmode = 0
  end
  if fmode lt fmax
    let fmax = fmode
  end
  let mode = mode + 1
end
alterparam part=2
let covers = 0
if (ring_fmax gt 0) and (fmax ge ring_fmax)
  let covers = 1
end

* whole chain: N = 16 to 24 at 9 GHz, then N = 16, 20, 24 at N x 312.5 MHz for the retimer
let run = 0
while run < 12
  if run < 9
    let nratio = 16 + run
    let f = 9e9
  else
    let nratio = 16 + 4*(run - 9)
    let f = nratio*312.5e6
  end
  let per = 1/f
  let tstep = per/50
  let tmax = tstep
  * the runs at 9 GHz give counts and cell 2's swing alone, so they step at the limit
  if (tmax gt tmax_limit) or (run < 9)
    let tmax = tmax_limit
  end
  * three fb edges after the start, which takes one divided period and about ten input periods
  let tstop = 0.4e-9 + (3.2*nratio + 16)*per
  let code = nratio - 16
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alterparam fck=$&f
  alterparam pb0=$&b0
  alterparam pb1=$&b1
  alterparam pb2=$&b2
  alterparam pb3=$&b3
  reset
  tran $&tstep $&tstop 0 $&tmax uic
  let vmid = 0.5*vecmax(v(vdd))

  * fb: the last three rising edges, N input periods apart
  let d = v(fb) - vmid
  let n = length(d)
  let d0 = d[0,n-2]
  let d1 = d[1,n-1]
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  let rise = (d0 le 0) and (d1 gt 0)
  let tc = t0 + (t1 - t0)*(-d0)/(d1 - d0 + 1 - rise)
  let last = vecmax(rise*tc)
  let middle = vecmax(rise*(tc lt last - 1e-12)*tc)
  let first = vecmax(rise*(tc lt middle - 1e-12)*tc)
  let ok = 0
  if first gt tstop - 3*nratio*per
    if (abs((middle - first)/per - nratio) lt 0.2) and (abs((last - middle)/per - nratio) lt 0.2)
      let ok = 1
    end
  end

  * cell 2 gives floor(N/4) periods in every divided period, with a full swing
  let d2 = v(xdiv.out2) - v(xdiv.out2b)
  let e0 = d2[0,n-2]
  let e1 = d2[1,n-1]
  let rise2 = (e0 le 0) and (e1 gt 0)
  let t2c = t0 + (t1 - t0)*(-e0)/(e1 - e0 + 1 - rise2)
  * count over one divided period from midway between two cell 2 edges, never on one
  let after1 = rise2 and (t2c ge first)
  let r1 = vecmin(after1*t2c + (1 - after1))
  let after2 = rise2 and (t2c gt r1 + 1e-12)
  let r2 = vecmin(after2*t2c + (1 - after2))
  let start2 = (r1 + r2)/2
  let between = rise2 and (t2c ge start2) and (t2c lt start2 + last - middle)
  let count2 = floor(mean(between)*length(between) + 0.5)
  if count2 ne floor(nratio/4)
    let ok = 0
  end
  let late = time ge first
  let swing2 = 1e3*(vecmax(late*d2 - (1 - late)) - vecmin(late*d2 + (1 - late)))
  if swing2 lt swing2_worst
    let swing2_worst = swing2
  end
  if ok eq 0
    let errors = errors + 1
  end
  if run eq 10
    let tfrom = tstop - 2*nratio*per
    let supply = i(vsupply)
    let span = (t0 ge tfrom)*(t1 - t0)
    let charge = mean(span*(supply[0,n-2] + supply[1,n-1])/2)
    let power = 1e3*vecmax(v(vdd))*charge/mean(span)
  end

  * retimer: ring edges on either side of the last data changes
  if run ge 9
    let c = v(xdiv.ckn) - vmid
    let c0 = c[0,n-2]
    let c1 = c[1,n-1]
    let crise = (c0 le 0) and (c1 gt 0)
    let tck = t0 + (t1 - t0)*(-c0)/(c1 - c0 + 1 - crise)
    let d = v(xdiv.mod1c) - vmid
    let d0 = d[0,n-2]
    let d1 = d[1,n-1]
    let q = v(fb) - vmid
    let q0 = q[0,n-2]
    let q1 = q[1,n-1]
    let edge = 0
    while edge < 2
      if edge eq 0
        let change = (d0 le 0) and (d1 gt 0)
        let fbchange = (q0 le 0) and (q1 gt 0)
      else
        let change = (d0 ge 0) and (d1 lt 0)
        let fbchange = (q0 ge 0) and (q1 lt 0)
      end
      let tch = t0 + (t1 - t0)*(-d0)/(d1 - d0 + 1 - change)
      let chwin = change and (tch gt tstop - (nratio + 2)*per) and (tch le tstop - 2*per)
      let nch = floor(mean(chwin)*length(chwin) + 0.5)
      if nch eq 1
        let td = vecmax(chwin*tch)
        let after = crise and (tck gt td)
        let before = crise and (tck le td)
        let tnext = vecmin(after*tck + (1 - after))
        let tprev = vecmax(before*tck)
        let setup = 100*(tnext - td)/per
        let hold = 1e12*(td - tprev)
        * fb must follow the ckn edge that captures the change, within half a period; a
        * flop on the other phase launches half a period early or late
        let tfb = t0 + (t1 - t0)*(-q0)/(q1 - q0 + 1 - fbchange)
        let fbafter = fbchange and (tfb gt td)
        let tlaunch = vecmin(fbafter*tfb + (1 - fbafter))
        let launch = 100*(tlaunch - tnext)/per
      else
        let setup = fail_margin
        let hold = fail_margin
        let launch = fail_margin
      end
      if launch lt launch_low
        let launch_low = launch
      end
      if launch gt launch_high
        let launch_high = launch
      end
      if setup lt setup_worst
        let setup_worst = setup
      end
      if hold lt hold_worst
        let hold_worst = hold
      end
      let edge = edge + 1
    end
  end
  destroy all
  let run = run + 1
end

echo ring_fmax_ghz = $&ring_fmax
echo cell1_fmax_ghz = $&fmax
echo cell1_covers_ring = $&covers
echo ratio_errors = $&errors
echo cell2_swing_mv = $&swing2_worst
echo setup_margin_pct = $&setup_worst
echo hold_margin_ps = $&hold_worst
echo launch_min_pct = $&launch_low
echo launch_max_pct = $&launch_high
echo divider_power_mw = $&power
.endc
.end
