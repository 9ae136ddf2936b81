* VILKA park buffer: settling of vctrl to each park level from both window ends
.param start=0.15 select=1 switch=30n test=0
.option reltol=1e-4

* supplies ramp up from zero, since the bias has no operating point with them on
Vsupply vdd 0 pwl(0 0 1n {vdd})
Vpark vdd_park 0 pwl(0 0 1n {vdd})

* park select from the controller: off until the bias has started, then the chosen level.
* The bias starts within a few ns of the supply ramp, and a select at 100 ns read the same
* settling to 0.01 ns.
Vsel0 sel0_src 0 pwl(0 0 {switch} 0 {switch+20p} {vdd*(select-2*floor(select/2))})
Vsel1 sel1_src 0 pwl(0 0 {switch} 0 {switch+20p} {vdd*floor(select/2)})
Rsel0 sel0_src sel0_in 100
Rsel1 sel1_src sel1_in 100
Nsel0_p1 sel0_inv sel0_in vdd vdd pmos_lvt l=20n nfin=2
Nsel0_n1 sel0_inv sel0_in 0 0 nmos_lvt l=20n nfin=2
Nsel0_p2 park_sel0 sel0_inv vdd vdd pmos_lvt l=20n nfin=2
Nsel0_n2 park_sel0 sel0_inv 0 0 nmos_lvt l=20n nfin=2
Nsel1_p1 sel1_inv sel1_in vdd vdd pmos_lvt l=20n nfin=2
Nsel1_n1 sel1_inv sel1_in 0 0 nmos_lvt l=20n nfin=2
Nsel1_p2 park_sel1 sel1_inv vdd vdd pmos_lvt l=20n nfin=2
Nsel1_n2 park_sel1 sel1_inv 0 0 nmos_lvt l=20n nfin=2

Xbias vdd iref vpark_lo vpark_mid vpark_hi vbn_cml vdd 0 bias_beta
Xpark park_sel0 park_sel1 vpark_lo vpark_mid vpark_hi vbn_cml vctrl1 vdd_park 0 park_buf
Xlpf vctrl1 vctrl 0 lpf

* the pump's reference input and the ring's varactor gates on vctrl
Niref iref iref 0 0 nmos_lvt l=60n nfin=32
Cvar vctrl 0 {60f*cap_scale}

* wires between blocks
Csel0 park_sel0 0 {1f*cap_scale*wire_scale}
Csel1 park_sel1 0 {1f*cap_scale*wire_scale}
Clo vpark_lo 0 {1f*cap_scale*wire_scale}
Cmid vpark_mid 0 {1f*cap_scale*wire_scale}
Chi vpark_hi 0 {1f*cap_scale*wire_scale}
Cbn vbn_cml 0 {1f*cap_scale*wire_scale}
Cvctrl vctrl 0 {1f*cap_scale*wire_scale}

* output resistance: 40 uA into vctrl1 and back out, 15 ns each, once settled
Itest 0 vctrl1 pwl(0 0 130n 0 130.1n {test} 145n {test} 145.1n {-test} 160n {-test} 160.1n 0)

* the whole filter, C1 included, starts at the window end
.ic v(vctrl1)={start} v(xlpf.nz)={start} v(vctrl)={start}

.control
* the last time that vctrl is 2 mV or more off its level, after the select changes, in runs
* that go on 35 ns past the 115 ns limit. The largest step is 10 ps, which reads the same
* settling as 5 ps to 0.01 ns; at 20 ps ff stopped on "timestep too small" at sel0_in.
set settle_worst = 0
foreach top 0 1
  foreach select 1 2 3
    if $top eq 1
      alterparam start = $window_top
      set from = top
    else
      alterparam start = 0.15
      set from = bottom
    end
    alterparam select = $select
    reset
    tran 20p 180n 0 10p uic
    * a numeric top, since an expression in vdd is lost at the next reset
    if $top eq 0
      let top_level = vecmax(v(vdd)) - 0.15
      set window_top = "$&top_level"
    end
    if $select eq 1
      let level = v(vpark_lo)
    end
    if $select eq 2
      let level = v(vpark_mid)
    end
    if $select eq 3
      let level = v(vpark_hi)
    end
    let error_mv = abs(v(vctrl) - level)*1e3
    meas tran settled when error_mv=2 fall=LAST > /dev/null
    meas tran final find error_mv at=179n > /dev/null
    let value = (settled - 30e-9)*1e9
    echo "level $select from the window $from: within 2 mV $&value ns after the select, $&final mV off at 179 ns"
    if value gt $settle_worst
      set settle_worst = "$&value"
    end
  end
end

* output resistance at the middle level
alterparam start = 0.15
alterparam select = 2
alterparam test = 40u
reset
tran 20p 170n 0 10p uic
meas tran before find v(vctrl1) at=129.5n > /dev/null
meas tran pushed find v(vctrl1) at=144.5n > /dev/null
meas tran after find v(vctrl1) at=159.5n > /dev/null
let resistance = (pushed - (before + after)/2)/60e-6
echo "park_settle_ns = $settle_worst"
echo "park_resistance_ohm = $&resistance"
.endc

.end
