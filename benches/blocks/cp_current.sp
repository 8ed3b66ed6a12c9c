charge pump up and down current against the output voltage
.include header.spice
.include cells.spice

* supplies and reference current
vsupply vdd 0 {vdd}
iref vdd icp 10u
venable enable 0 {vdd}

* ramp the held output at 0.1 V/us, slow enough to read as DC, then hold at 1.5 V
vout out 0 pwl(0 0.3 0.5u 0.3 12.5u 1.5)

* switch levels and code bits, set per run
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vcp0 cp0 0 0
vcp1 cp1 0 0
vcp2 cp2 0 0
vcp3 cp3 0 0
vcp4 cp4 0 0

xpump up upb dn dnb cp4 cp3 cp2 cp1 cp0 enable icp out vdd 0 charge_pump

.control
* take logic high and the window from the supply
op
let high = @vsupply[dc]
let stop = 0.5u + (high - 0.8)*10u
set high = "$&high"
set stop = "$&stop"
let top = high - 0.5
print top

* code 12, up on then dn on
alter vcp0 dc=0
alter vcp1 dc=0
alter vcp2 dc=$high
alter vcp3 dc=$high
alter vcp4 dc=0
alter vup dc=$high
alter vupb dc=0
alter vdn dc=0
alter vdnb dc=$high
tran 50n 13u 0 50n
linearize i(vout) v(out)
let iup = i(vout)
set upplot = $curplot
alter vup dc=0
alter vupb dc=$high
alter vdn dc=$high
alter vdnb dc=0
tran 50n 13u 0 50n
linearize i(vout) v(out)
let idn = -i(vout)
let iup = {$upplot}.iup
let mismatch_pct = 200*(iup - idn)/(iup + idn)
meas tran up_12 find iup when v(out)=0.9
meas tran dn_12 find idn when v(out)=0.9
meas tran mismatch_max_12 max mismatch_pct from=2.5u to=$stop
meas tran mismatch_min_12 min mismatch_pct from=2.5u to=$stop
meas tran up_03_12 find iup at=0.4u
meas tran dn_03_12 find idn at=0.4u
meas tran up_15_12 find iup at=12.9u
meas tran dn_15_12 find idn at=12.9u

* code 13, up on then dn on
alter vcp0 dc=$high
alter vcp1 dc=0
alter vcp2 dc=$high
alter vcp3 dc=$high
alter vcp4 dc=0
alter vup dc=$high
alter vupb dc=0
alter vdn dc=0
alter vdnb dc=$high
tran 50n 13u 0 50n
linearize i(vout) v(out)
let iup = i(vout)
set upplot = $curplot
alter vup dc=0
alter vupb dc=$high
alter vdn dc=$high
alter vdnb dc=0
tran 50n 13u 0 50n
linearize i(vout) v(out)
let idn = -i(vout)
let iup = {$upplot}.iup
let mismatch_pct = 200*(iup - idn)/(iup + idn)
meas tran up_13 find iup when v(out)=0.9
meas tran dn_13 find idn when v(out)=0.9
meas tran mismatch_max_13 max mismatch_pct from=2.5u to=$stop
meas tran mismatch_min_13 min mismatch_pct from=2.5u to=$stop
meas tran up_03_13 find iup at=0.4u
meas tran dn_03_13 find idn at=0.4u
meas tran up_15_13 find iup at=12.9u
meas tran dn_15_13 find idn at=12.9u

* code 14, up on then dn on
alter vcp0 dc=0
alter vcp1 dc=$high
alter vcp2 dc=$high
alter vcp3 dc=$high
alter vcp4 dc=0
alter vup dc=$high
alter vupb dc=0
alter vdn dc=0
alter vdnb dc=$high
tran 50n 13u 0 50n
linearize i(vout) v(out)
let iup = i(vout)
set upplot = $curplot
alter vup dc=0
alter vupb dc=$high
alter vdn dc=$high
alter vdnb dc=0
tran 50n 13u 0 50n
linearize i(vout) v(out)
let idn = -i(vout)
let iup = {$upplot}.iup
let mismatch_pct = 200*(iup - idn)/(iup + idn)
meas tran up_14 find iup when v(out)=0.9
meas tran dn_14 find idn when v(out)=0.9
meas tran mismatch_max_14 max mismatch_pct from=2.5u to=$stop
meas tran mismatch_min_14 min mismatch_pct from=2.5u to=$stop
meas tran up_03_14 find iup at=0.4u
meas tran dn_03_14 find idn at=0.4u
meas tran up_15_14 find iup at=12.9u
meas tran dn_15_14 find idn at=12.9u

* code 15, up on then dn on
alter vcp0 dc=$high
alter vcp1 dc=$high
alter vcp2 dc=$high
alter vcp3 dc=$high
alter vcp4 dc=0
alter vup dc=$high
alter vupb dc=0
alter vdn dc=0
alter vdnb dc=$high
tran 50n 13u 0 50n
linearize i(vout) v(out)
let iup = i(vout)
set upplot = $curplot
alter vup dc=0
alter vupb dc=$high
alter vdn dc=$high
alter vdnb dc=0
tran 50n 13u 0 50n
linearize i(vout) v(out)
let idn = -i(vout)
let iup = {$upplot}.iup
let mismatch_pct = 200*(iup - idn)/(iup + idn)
meas tran up_15 find iup when v(out)=0.9
meas tran dn_15 find idn when v(out)=0.9
meas tran mismatch_max_15 max mismatch_pct from=2.5u to=$stop
meas tran mismatch_min_15 min mismatch_pct from=2.5u to=$stop
meas tran up_03_15 find iup at=0.4u
meas tran dn_03_15 find idn at=0.4u
meas tran up_15_15 find iup at=12.9u
meas tran dn_15_15 find idn at=12.9u

* code 16, up on then dn on
alter vcp0 dc=0
alter vcp1 dc=0
alter vcp2 dc=0
alter vcp3 dc=0
alter vcp4 dc=$high
alter vup dc=$high
alter vupb dc=0
alter vdn dc=0
alter vdnb dc=$high
tran 50n 13u 0 50n
linearize i(vout) v(out)
let iup = i(vout)
set upplot = $curplot
alter vup dc=0
alter vupb dc=$high
alter vdn dc=$high
alter vdnb dc=0
tran 50n 13u 0 50n
linearize i(vout) v(out)
let idn = -i(vout)
let iup = {$upplot}.iup
let mismatch_pct = 200*(iup - idn)/(iup + idn)
meas tran up_16 find iup when v(out)=0.9
meas tran dn_16 find idn when v(out)=0.9
meas tran mismatch_max_16 max mismatch_pct from=2.5u to=$stop
meas tran mismatch_min_16 min mismatch_pct from=2.5u to=$stop
meas tran up_03_16 find iup at=0.4u
meas tran dn_03_16 find idn at=0.4u
meas tran up_15_16 find iup at=12.9u
meas tran dn_15_16 find idn at=12.9u

* check the disabled pump at full code with up and dn on
alter venable dc=0
alter vup dc=$high
alter vupb dc=0
tran 50n 13u 0 50n
let leak_na = i(vout)*1e9
meas tran disabled_03_na find leak_na at=0.4u
meas tran disabled_15_na find leak_na at=12.9u
.endc
.end
