* charge pump: currents over the control window, up/down match, leakage
.param tset=24n tper=2n vlo=0.15 vmid={vdd/2} vhi={vdd-0.15}

* drivers through a 100 ohm source and two inverters, so up and upb come with real edges
.subckt drive in out outb vdd vss
Rs in a 100
Np1 outb a vdd vdd pmos_lvt l=20n nfin=4
Nn1 outb a vss vss nmos_lvt l=20n nfin=4
Np2 out outb vdd vdd pmos_lvt l=20n nfin=4
Nn2 out outb vss vss nmos_lvt l=20n nfin=4
Ca a vss {0.15f*cap_scale*wire_scale}
Cb outb vss {1f*cap_scale*wire_scale}
Cc out vss {1f*cap_scale*wire_scale}
.ends

* supplies ramped from zero: the operating point of the servo loop does not converge at ff
vsup vdd 0 pwl(0 0 1n {vdd})
vcp vddcp 0 pwl(0 0 1n {vdd})
ven en 0 pwl(0 {vdd} {9*tset} {vdd} {9*tset+1n} 0)
vzero zero 0 0

xbias vdd iref vpark_lo vpark_mid vpark_hi vbn_cml vdd 0 bias_beta
xcp up upb dn dnb icp0 icp1 icp2 icp3 en zero zero zero iref vpark_lo vpark_mid vpark_hi vctrl1 vddcp 0 cp

* equal 600 ps up and down pulses every 2 ns, so the dummy servo sees balanced charge as in lock
vupin upin 0 pulse(0 {vdd} 0.5n 20p 20p 600p {tper} 108)
vdnin dnin 0 pulse(0 {vdd} 1.3n 20p 20p 600p {tper} 108)
xdup upin up upb vdd 0 drive
xddn dnin dn dnb vdd 0 drive

* codes 4, 8 and 15, each at the bottom, middle and top of the window
vb0 icp0 0 pwl(0 0 {6*tset} 0 {6*tset+1n} {vdd})
vb1 icp1 0 pwl(0 0 {6*tset} 0 {6*tset+1n} {vdd})
vb2 icp2 0 pwl(0 {vdd} {3*tset} {vdd} {3*tset+1n} 0 {6*tset} 0 {6*tset+1n} {vdd})
vb3 icp3 0 pwl(0 0 {3*tset} 0 {3*tset+1n} {vdd})
vhold vctrl1 0 pwl(0 {vlo}
+ {1*tset} {vlo} {1*tset+50p} {vmid} {2*tset} {vmid} {2*tset+50p} {vhi}
+ {3*tset} {vhi} {3*tset+50p} {vlo} {4*tset} {vlo} {4*tset+50p} {vmid}
+ {5*tset} {vmid} {5*tset+50p} {vhi} {6*tset} {vhi} {6*tset+50p} {vlo}
+ {7*tset} {vlo} {7*tset+50p} {vmid} {8*tset} {vmid} {8*tset+50p} {vhi}
+ {9*tset} {vhi} {9*tset+50p} {vlo} {9*tset+40n} {vlo} {9*tset+40n+50p} {vmid}
+ {9*tset+80n} {vmid} {9*tset+80n+50p} {vhi})
Cload vctrl1 0 {1f*cap_scale*wire_scale}

.control
tran 2p 336n 0 5p uic

* pulse currents in the last period of each setting
let iup = vector(9)
let idn = vector(9)
let nominal = vector(9)
let k = 0
while k < 9
  let last = (k + 1) * 24e-9 - 2e-9
  let ua = last + 0.85e-9
  let ub = last + 1.08e-9
  let da = last + 1.65e-9
  let db = last + 1.88e-9
  meas tran iu avg i(vhold) from=$&ua to=$&ub > /dev/null
  meas tran id avg i(vhold) from=$&da to=$&db > /dev/null
  let iup[k] = iu * 1e6
  let idn[k] = -id * 1e6
  let k = k + 1
end

* each code against its own mid-window current, since the bias moves Icp as 1/R by design
let k = 0
while k < 9
  let middle = floor(k/3)*3 + 1
  let nominal[k] = (iup[middle] + idn[middle]) / 2
  let k = k + 1
end
print iup idn

* window at the nominal code 8
let i_up_min_ua = vecmin(iup[3,5])
let i_up_max_ua = vecmax(iup[3,5])
let i_dn_min_ua = vecmin(idn[3,5])
let i_dn_max_ua = vecmax(idn[3,5])

* worst over codes 4, 8 and 15, each at the bottom, middle and top of the window
let dev_up = abs(iup / nominal - 1) * 100
let dev_dn = abs(idn / nominal - 1) * 100
let window_dev_pct = vecmax(dev_up)
if vecmax(dev_dn) gt window_dev_pct
  let window_dev_pct = vecmax(dev_dn)
end
let mismatch = abs(iup - idn) / ((iup + idn) / 2) * 100
let mismatch_pct = vecmax(mismatch)
meas tran icp_avg avg i(vcp) from=100n to=120n > /dev/null
let cp_power_uw = -icp_avg * v(vddcp)[length(time) - 1] * 1e6

* leakage with the pump disabled and park off, over the window, after 30 ns of settling
let leak = vector(3)
let j = 0
while j < 3
  let la = 216e-9 + j * 40e-9 + 30e-9
  let lb = la + 10e-9
  meas tran il avg i(vhold) from=$&la to=$&lb > /dev/null
  let leak[j] = abs(il) * 1e9
  let j = j + 1
end
let leak_na = vecmax(leak)

print i_up_min_ua i_up_max_ua i_dn_min_ua i_dn_max_ua window_dev_pct mismatch_pct leak_na cp_power_uw
.endc
.end
