* bias: start-up from a supply ramp and from a supply step, unit current, park voltages
.param tramp=100n tstep=1n

* pump input stage as the load: the 12.5 uA diode and the gates of its bit mirrors
.subckt pump_input iref vss
Nd iref iref vss vss nmos_lvt l=60n nfin=32
Cg iref vss {4f*cap_scale}
Cw iref vss {1f*cap_scale*wire_scale}
.ends

* copy a: supply ramped from zero
vramp vdda 0 pwl(0 0 {tramp} {vdd})
xbiasa vdda ia vlo_a vmid_a vhi_a vbn_a vdda 0 bias_beta
vma ia ia_load 0
xloada ia_load 0 pump_input

* copy b: supply stepped with every node at zero
vstep vddb 0 pwl(0 0 {tstep} 0 {tstep+20p} {vdd})
xbiasb vddb ib vlo_b vmid_b vhi_b vbn_b vddb 0 bias_beta
vmb ib ib_load 0
xloadb ib_load 0 pump_input

* copy c: supply up, started in the zero-current state (mirror gate at vdd)
vsupc vddc 0 {vdd}
xbiasc vddc ic vlo_c vmid_c vhi_c vbn_c vddc 0 bias_beta
vmc ic ic_load 0
xloadc ic_load 0 pump_input
.ic v(xbiasc.pg)={vdd} v(xbiasc.ng)=0 v(ic)=0 v(xbiasc.xs)=0

.control
tran 10p 400n 0 20p uic

let final_a = i(vma)[length(i(vma)) - 1]
let final_b = i(vmb)[length(i(vmb)) - 1]
let dev_a = abs(i(vma) / final_a - 1)
let dev_b = abs(i(vmb) / final_b - 1)
let final_c = i(vmc)[length(i(vmc)) - 1]
let dev_c = abs(i(vmc) / final_c - 1)
* last time outside 5% of the final value, counted from the end of each supply edge
let late_a = vecmax((dev_a gt 0.05) * (time - 100e-9))
let late_b = vecmax((dev_b gt 0.05) * (time - 1e-9))
let late_c = vecmax((dev_c gt 0.05) * time)
let startup_ns = late_a * 1e9
if late_b gt late_a
  let startup_ns = late_b * 1e9
end
if late_c * 1e9 gt startup_ns
  let startup_ns = late_c * 1e9
end

let iref_ua = final_a * 1e6
let supply_final = v(vdda)[length(time) - 1]
let vpark_lo = v(vlo_a)[length(time) - 1]
let vpark_mid = v(vmid_a)[length(time) - 1]
let vpark_hi = v(vhi_a)[length(time) - 1]
meas tran isup avg i(vramp) from=350n to=400n > /dev/null
let bias_power_uw = -isup * supply_final * 1e6
print iref_ua startup_ns vpark_lo vpark_mid vpark_hi bias_power_uw

* Icp R1 over temperature at this corner's process and supply
* R1 and Rb are ideal, so the product drifts exactly as iref does
set iref_min = 1
set iref_max = 0
* iref is read 20 ns after the end of copy a's supply ramp, since the bias starts within
* 1 ns of it; at 160 ns iref read the same to six digits
foreach celsius -40 -10 25 60 95 125
  option temp=$celsius
  tran 10p 120n 0 20p uic
  let iref_t = i(vma)[length(time) - 1]
  let iref_t_ua = iref_t * 1e6
  echo iref at $celsius C: $&iref_t_ua uA
  if iref_t lt $iref_min
    set iref_min = "$&iref_t"
  end
  if iref_t gt $iref_max
    set iref_max = "$&iref_t"
  end
end
let icp_r1_drift_pct = ($iref_max / $iref_min - 1) * 100
print icp_r1_drift_pct
.endc
.end
