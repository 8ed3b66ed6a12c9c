charge pump up and down current against the output voltage
.include header.spice
.include cells.spice

* supplies, reference current and held output
vsupply vdd 0 {vdd}
iref vdd icp 10u
vout out 0 0.9
venable enable 0 {vdd}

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

.option rshunt=1e12

.control
* take the window ends and logic high from the supply
op
let high = @vsupply[dc]
let top = high - 0.5
set high = "$&high"
set top = "$&top"
echo "window_top = $top"

* sweep code 12 with up on, then with dn on
alter vcp0 dc=0
alter vcp1 dc=0
alter vcp2 dc=$high
alter vcp3 dc=$high
alter vcp4 dc=0
alter vup dc=$high
alter vupb dc=0
alter vdn dc=0
alter vdnb dc=$high
dc vout 0.3 1.5 0.02
let iup = i(vout)
alter vup dc=0
alter vupb dc=$high
alter vdn dc=$high
alter vdnb dc=0
dc vout 0.3 1.5 0.02
let idn = -i(vout)
let iup = dc1.iup
let mismatch_pct = 200*(iup - idn)/(iup + idn)
meas dc up_ua_12 find iup at=0.9
meas dc dn_ua_12 find idn at=0.9
meas dc mismatch_max_12 max mismatch_pct from=0.5 to=$top
meas dc mismatch_min_12 min mismatch_pct from=0.5 to=$top
meas dc up_low_12 find iup at=0.3
meas dc dn_low_12 find idn at=0.3
meas dc up_high_12 find iup at=1.5
meas dc dn_high_12 find idn at=1.5

* sweep code 13 with up on, then with dn on
alter vcp0 dc=$high
alter vcp1 dc=0
alter vcp2 dc=$high
alter vcp3 dc=$high
alter vcp4 dc=0
alter vup dc=$high
alter vupb dc=0
alter vdn dc=0
alter vdnb dc=$high
dc vout 0.3 1.5 0.02
let iup = i(vout)
alter vup dc=0
alter vupb dc=$high
alter vdn dc=$high
alter vdnb dc=0
dc vout 0.3 1.5 0.02
let idn = -i(vout)
let iup = dc3.iup
let mismatch_pct = 200*(iup - idn)/(iup + idn)
meas dc up_ua_13 find iup at=0.9
meas dc dn_ua_13 find idn at=0.9
meas dc mismatch_max_13 max mismatch_pct from=0.5 to=$top
meas dc mismatch_min_13 min mismatch_pct from=0.5 to=$top
meas dc up_low_13 find iup at=0.3
meas dc dn_low_13 find idn at=0.3
meas dc up_high_13 find iup at=1.5
meas dc dn_high_13 find idn at=1.5

* sweep code 14 with up on, then with dn on
alter vcp0 dc=0
alter vcp1 dc=$high
alter vcp2 dc=$high
alter vcp3 dc=$high
alter vcp4 dc=0
alter vup dc=$high
alter vupb dc=0
alter vdn dc=0
alter vdnb dc=$high
dc vout 0.3 1.5 0.02
let iup = i(vout)
alter vup dc=0
alter vupb dc=$high
alter vdn dc=$high
alter vdnb dc=0
dc vout 0.3 1.5 0.02
let idn = -i(vout)
let iup = dc5.iup
let mismatch_pct = 200*(iup - idn)/(iup + idn)
meas dc up_ua_14 find iup at=0.9
meas dc dn_ua_14 find idn at=0.9
meas dc mismatch_max_14 max mismatch_pct from=0.5 to=$top
meas dc mismatch_min_14 min mismatch_pct from=0.5 to=$top
meas dc up_low_14 find iup at=0.3
meas dc dn_low_14 find idn at=0.3
meas dc up_high_14 find iup at=1.5
meas dc dn_high_14 find idn at=1.5

* sweep code 15 with up on, then with dn on
alter vcp0 dc=$high
alter vcp1 dc=$high
alter vcp2 dc=$high
alter vcp3 dc=$high
alter vcp4 dc=0
alter vup dc=$high
alter vupb dc=0
alter vdn dc=0
alter vdnb dc=$high
dc vout 0.3 1.5 0.02
let iup = i(vout)
alter vup dc=0
alter vupb dc=$high
alter vdn dc=$high
alter vdnb dc=0
dc vout 0.3 1.5 0.02
let idn = -i(vout)
let iup = dc7.iup
let mismatch_pct = 200*(iup - idn)/(iup + idn)
meas dc up_ua_15 find iup at=0.9
meas dc dn_ua_15 find idn at=0.9
meas dc mismatch_max_15 max mismatch_pct from=0.5 to=$top
meas dc mismatch_min_15 min mismatch_pct from=0.5 to=$top
meas dc up_low_15 find iup at=0.3
meas dc dn_low_15 find idn at=0.3
meas dc up_high_15 find iup at=1.5
meas dc dn_high_15 find idn at=1.5

* sweep code 16 with up on, then with dn on
alter vcp0 dc=0
alter vcp1 dc=0
alter vcp2 dc=0
alter vcp3 dc=0
alter vcp4 dc=$high
alter vup dc=$high
alter vupb dc=0
alter vdn dc=0
alter vdnb dc=$high
dc vout 0.3 1.5 0.02
let iup = i(vout)
alter vup dc=0
alter vupb dc=$high
alter vdn dc=$high
alter vdnb dc=0
dc vout 0.3 1.5 0.02
let idn = -i(vout)
let iup = dc9.iup
let mismatch_pct = 200*(iup - idn)/(iup + idn)
meas dc up_ua_16 find iup at=0.9
meas dc dn_ua_16 find idn at=0.9
meas dc mismatch_max_16 max mismatch_pct from=0.5 to=$top
meas dc mismatch_min_16 min mismatch_pct from=0.5 to=$top
meas dc up_low_16 find iup at=0.3
meas dc dn_low_16 find idn at=0.3
meas dc up_high_16 find iup at=1.5
meas dc dn_high_16 find idn at=1.5

* show the disabled pump at full code
alter venable dc=0
alter vup dc=$high
alter vupb dc=0
dc vout 0.3 1.5 0.02
let ioff_na = i(vout)*1e9
meas dc disabled_max_na max ioff_na
meas dc disabled_min_na min ioff_na
.endc
.end
