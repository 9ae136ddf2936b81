* VILKA divider bench: first-cell maximum frequency, ratios 16 to 24, retimer margins
.include $ROOT/spice/divider.sp

.param fck=6.25g
.param fcell=6g
.param pcell=0
.param pb0=0 pb1=0 pb2=1 pb3=0
.param achain=1 acell=0

* supply ramp, then the clocks from 0.5 ns, so that the start from zero stays gentle
Vdd vdd 0 pwl(0 0 300p {vdd})

* first cell alone, loaded by the second cell and the retimer level shift
Vcell srccell 0 pulse(0 {acell*vdd} 500p 20p 20p {0.5/fcell-20p} {1/fcell})
Rcell srccell incell 100
Cincell incell 0 {2f*cap_scale*wire_scale}
Ndrive1n midcell incell 0 0 nmos_lvt l=20n nfin=2
Ndrive1p midcell incell vdd vdd pmos_lvt l=20n nfin=3
Ndrive2n ckcell midcell 0 0 nmos_lvt l=20n nfin=4
Ndrive2p ckcell midcell vdd vdd pmos_lvt l=20n nfin=6
Ccell ckcell 0 {2f*cap_scale*wire_scale}
Xsplit1 ckcell c1p c1n vdd 0 ck_split
Vpcell pcell 0 {pcell*vdd}
Xcell1 c1p c1n pcell vdd 0 o1 o1b m1 m1b vdd 0 cml_div23
Xshift1p o1b c2p vdd 0 cml2cmos
Xshift1n o1 c2n vdd 0 cml2cmos
Xcell2 c2p c2n 0 0 vdd o2 o2b m2 m2b vdd 0 cml_div23_lp
Xshift4 m1b m1c vdd 0 cml2cmos
Cw1 o1 0 {1f*cap_scale*wire_scale}
Cw2 o1b 0 {1f*cap_scale*wire_scale}
Cw3 c2p 0 {1f*cap_scale*wire_scale}
Cw4 c2n 0 {1f*cap_scale*wire_scale}
Cw5 m1b 0 {1f*cap_scale*wire_scale}
Cw6 m1c 0 {1f*cap_scale*wire_scale}

* whole divider, driven like the ring phase
Vring srcring 0 pulse(0 {achain*vdd} 500p 20p 20p {0.5/fck-20p} {1/fck})
Rring srcring inring 100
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
Xdiv ckring p0 p1 p2 p3 fb vdd 0 divider
Cfb fb 0 {1f*cap_scale*wire_scale}

.control
set noaskquit
let fail_margin = -100
* ASAP7 aborts on the time step here at ff with steps of 4 to 5 ps
let tmax_limit = 3e-12

* first cell: bisection on a 0.5 GHz grid from 6 to 20 GHz, for p = 0 (by 2) and p = 1 (by 3)
alterparam achain=0
alterparam acell=1
let fmax = 20
let mode = 0
while mode < 2
  let ratio = 2 + mode
  let lo = -1
  let hi = 29
  let probe = 0
  let checks = 0
  while (hi - lo > 1) and (checks < 8)
    let checks = checks + 1
    let f = 6e9 + 0.5e9*probe
    let per = 1/f
    let tstep = per/50
    let tmax = tstep
    if tmax gt tmax_limit
      let tmax = tmax_limit
    end
    let tstop = 0.5e-9 + 36*per
    alterparam fcell=$&f
    alterparam pcell=$&mode
    reset
    tran $&tstep $&tstop 0 $&tmax uic
    * rising zero crossings of the differential output over the last 15 input periods
    let d = v(o1) - v(o1b)
    let n = length(d)
    let d0 = d[0,n-2]
    let d1 = d[1,n-1]
    let t0 = time[0,n-2]
    let t1 = time[1,n-1]
    let rise = (d0 le 0) and (d1 gt 0)
    let tc = t0 + (t1 - t0)*(-d0)/(d1 - d0 + 1 - rise)
    let inwin = rise and (tc ge tstop - 15*per)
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
    if ok
      let lo = probe
    else
      let hi = probe
    end
    if lo lt 0
      let probe = 29
      let hi = 0
    else
      let probe = floor((lo + hi)/2)
    end
    destroy all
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
alterparam acell=0
alterparam achain=1

* whole chain at N x 312.5 MHz for N = 16 to 24
let errors = 0
let setup_worst = 100
let hold_worst = 1e3
let nratio = 16
while nratio le 24
  let f = nratio*312.5e6
  let per = 1/f
  let tstep = per/50
  let tmax = tstep
  if tmax gt tmax_limit
    let tmax = tmax_limit
  end
  let tstop = 0.5e-9 + 5*3.2e-9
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

  * fb: three periods before the end, each N input periods
  let d = v(fb) - vmid
  let n = length(d)
  let d0 = d[0,n-2]
  let d1 = d[1,n-1]
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  let rise = (d0 le 0) and (d1 gt 0)
  let tc = t0 + (t1 - t0)*(-d0)/(d1 - d0 + 1 - rise)
  let inwin = rise and (tc ge tstop - 3.5*3.2e-9)
  let count = floor(mean(inwin)*length(inwin) + 0.5)
  let first = vecmin(inwin*tc + (1 - inwin))
  let last = vecmax(inwin*tc)
  let ok = 0
  if count ge 3
    if abs((last - first)/(count - 1)/per - nratio) lt 0.2
      let ok = 1
    end
  end
  if ok eq 0
    let errors = errors + 1
  end

  * retimer: ring edges on either side of the last data changes
  if (nratio eq 16) or (nratio eq 20) or (nratio eq 24)
    let c = v(xdiv.ckn) - vmid
    let c0 = c[0,n-2]
    let c1 = c[1,n-1]
    let crise = (c0 le 0) and (c1 gt 0)
    let tck = t0 + (t1 - t0)*(-c0)/(c1 - c0 + 1 - crise)
    let d = v(xdiv.mod1c) - vmid
    let d0 = d[0,n-2]
    let d1 = d[1,n-1]
    let edge = 0
    while edge < 2
      if edge eq 0
        let change = (d0 le 0) and (d1 gt 0)
      else
        let change = (d0 ge 0) and (d1 lt 0)
      end
      let tch = t0 + (t1 - t0)*(-d0)/(d1 - d0 + 1 - change)
      let chwin = change and (tch gt tstop - 3.2e-9 - 2*per) and (tch le tstop - 2*per)
      let nch = floor(mean(chwin)*length(chwin) + 0.5)
      if nch eq 1
        let td = vecmax(chwin*tch)
        let after = crise and (tck gt td)
        let before = crise and (tck le td)
        let tnext = vecmin(after*tck + (1 - after))
        let tprev = vecmax(before*tck)
        let setup = 100*(tnext - td)/per
        let hold = 1e12*(td - tprev)
      else
        let setup = fail_margin
        let hold = fail_margin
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
  let nratio = nratio + 1
end

echo cell1_fmax_ghz = $&fmax
echo ratio_errors = $&errors
echo setup_margin_pct = $&setup_worst
echo hold_margin_ps = $&hold_worst
.endc
.end
