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
vcp5 cp5 0 0

xpump up upb dn dnb cp5 cp4 cp3 cp2 cp1 cp0 enable icp out vdd 0 charge_pump

.control
* take logic high and the window from the supply
op
let high = @vsupply[dc]
let stop = 0.5u + (high - 0.8)*10u
set high = "$&high"
set stop = "$&stop"
let top = high - 0.5
print top

* code 16, up on then dn on
alter vcp0 dc=0
alter vcp1 dc=0
alter vcp2 dc=0
alter vcp3 dc=0
alter vcp4 dc=$high
alter vcp5 dc=0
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
let unit_16 = 1e6*(up_16 + dn_16)/(2*16)
let shifted = 100 + mismatch_max_16
set high_16 = "$&shifted"
let shifted = 100 + mismatch_min_16
set low_16 = "$&shifted"
set unit_16 = "$&unit_16"
print unit_16

* code 19, up on then dn on
alter vcp0 dc=$high
alter vcp1 dc=$high
alter vcp2 dc=0
alter vcp3 dc=0
alter vcp4 dc=$high
alter vcp5 dc=0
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
meas tran up_19 find iup when v(out)=0.9
meas tran dn_19 find idn when v(out)=0.9
meas tran mismatch_max_19 max mismatch_pct from=2.5u to=$stop
meas tran mismatch_min_19 min mismatch_pct from=2.5u to=$stop
meas tran up_03_19 find iup at=0.4u
meas tran dn_03_19 find idn at=0.4u
meas tran up_15_19 find iup at=12.9u
meas tran dn_15_19 find idn at=12.9u
let unit_19 = 1e6*(up_19 + dn_19)/(2*19)
let shifted = 100 + mismatch_max_19
set high_19 = "$&shifted"
let shifted = 100 + mismatch_min_19
set low_19 = "$&shifted"
set unit_19 = "$&unit_19"
print unit_19

* code 21, up on then dn on
alter vcp0 dc=$high
alter vcp1 dc=0
alter vcp2 dc=$high
alter vcp3 dc=0
alter vcp4 dc=$high
alter vcp5 dc=0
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
meas tran up_21 find iup when v(out)=0.9
meas tran dn_21 find idn when v(out)=0.9
meas tran mismatch_max_21 max mismatch_pct from=2.5u to=$stop
meas tran mismatch_min_21 min mismatch_pct from=2.5u to=$stop
meas tran up_03_21 find iup at=0.4u
meas tran dn_03_21 find idn at=0.4u
meas tran up_15_21 find iup at=12.9u
meas tran dn_15_21 find idn at=12.9u
let unit_21 = 1e6*(up_21 + dn_21)/(2*21)
let shifted = 100 + mismatch_max_21
set high_21 = "$&shifted"
let shifted = 100 + mismatch_min_21
set low_21 = "$&shifted"
set unit_21 = "$&unit_21"
print unit_21

* code 29, up on then dn on
alter vcp0 dc=$high
alter vcp1 dc=0
alter vcp2 dc=$high
alter vcp3 dc=$high
alter vcp4 dc=$high
alter vcp5 dc=0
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
meas tran up_29 find iup when v(out)=0.9
meas tran dn_29 find idn when v(out)=0.9
meas tran mismatch_max_29 max mismatch_pct from=2.5u to=$stop
meas tran mismatch_min_29 min mismatch_pct from=2.5u to=$stop
meas tran up_03_29 find iup at=0.4u
meas tran dn_03_29 find idn at=0.4u
meas tran up_15_29 find iup at=12.9u
meas tran dn_15_29 find idn at=12.9u
let unit_29 = 1e6*(up_29 + dn_29)/(2*29)
let shifted = 100 + mismatch_max_29
set high_29 = "$&shifted"
let shifted = 100 + mismatch_min_29
set low_29 = "$&shifted"
set unit_29 = "$&unit_29"
print unit_29

* code 32, up on then dn on
alter vcp0 dc=0
alter vcp1 dc=0
alter vcp2 dc=0
alter vcp3 dc=0
alter vcp4 dc=0
alter vcp5 dc=$high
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
meas tran up_32 find iup when v(out)=0.9
meas tran dn_32 find idn when v(out)=0.9
meas tran mismatch_max_32 max mismatch_pct from=2.5u to=$stop
meas tran mismatch_min_32 min mismatch_pct from=2.5u to=$stop
meas tran up_03_32 find iup at=0.4u
meas tran dn_03_32 find idn at=0.4u
meas tran up_15_32 find iup at=12.9u
meas tran dn_15_32 find idn at=12.9u
let unit_32 = 1e6*(up_32 + dn_32)/(2*32)
let shifted = 100 + mismatch_max_32
set high_32 = "$&shifted"
let shifted = 100 + mismatch_min_32
set low_32 = "$&shifted"
set unit_32 = "$&unit_32"
print unit_32

* code 45, up on then dn on
alter vcp0 dc=$high
alter vcp1 dc=0
alter vcp2 dc=$high
alter vcp3 dc=$high
alter vcp4 dc=0
alter vcp5 dc=$high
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
meas tran up_45 find iup when v(out)=0.9
meas tran dn_45 find idn when v(out)=0.9
meas tran mismatch_max_45 max mismatch_pct from=2.5u to=$stop
meas tran mismatch_min_45 min mismatch_pct from=2.5u to=$stop
meas tran up_03_45 find iup at=0.4u
meas tran dn_03_45 find idn at=0.4u
meas tran up_15_45 find iup at=12.9u
meas tran dn_15_45 find idn at=12.9u
let unit_45 = 1e6*(up_45 + dn_45)/(2*45)
let shifted = 100 + mismatch_max_45
set high_45 = "$&shifted"
let shifted = 100 + mismatch_min_45
set low_45 = "$&shifted"
set unit_45 = "$&unit_45"
print unit_45

* code 63, up on then dn on
alter vcp0 dc=$high
alter vcp1 dc=$high
alter vcp2 dc=$high
alter vcp3 dc=$high
alter vcp4 dc=$high
alter vcp5 dc=$high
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
meas tran up_63 find iup when v(out)=0.9
meas tran dn_63 find idn when v(out)=0.9
meas tran mismatch_max_63 max mismatch_pct from=2.5u to=$stop
meas tran mismatch_min_63 min mismatch_pct from=2.5u to=$stop
meas tran up_03_63 find iup at=0.4u
meas tran dn_03_63 find idn at=0.4u
meas tran up_15_63 find iup at=12.9u
meas tran dn_15_63 find idn at=12.9u
let unit_63 = 1e6*(up_63 + dn_63)/(2*63)
let shifted = 100 + mismatch_max_63
set high_63 = "$&shifted"
let shifted = 100 + mismatch_min_63
set low_63 = "$&shifted"
set unit_63 = "$&unit_63"
print unit_63

* worst mismatch over every code, and the unit current
compose highs values $high_16 $high_19 $high_21 $high_29 $high_32 $high_45 $high_63
compose lows values $low_16 $low_19 $low_21 $low_29 $low_32 $low_45 $low_63
compose units values $unit_16 $unit_19 $unit_21 $unit_29 $unit_32 $unit_45 $unit_63
let cp_mismatch_max_pct = vecmax(highs) - 100
let cp_mismatch_min_pct = vecmin(lows) - 100
let cp_unit_min_ua = vecmin(units)
let cp_unit_max_ua = vecmax(units)
print cp_mismatch_max_pct cp_mismatch_min_pct cp_unit_min_ua cp_unit_max_ua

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

