phase detector, pump and filter: net charge against phase error
.include header.spice
.include cells.spice

* supplies, reference current and code 16
vsupply vdd 0 {vdd}
iref vdd icp 10u
venable enable 0 {vdd}
vcp4 cp4 0 {vdd}
vcp3 cp3 0 0
vcp2 cp2 0 0
vcp1 cp1 0 0
vcp0 cp0 0 0
vhold hold 0 0
vmid vcm 0 {vdd/2}

* 50 MHz clocks with 60 ps edges through 300 ohm, fb delay set per run
vref_source ref_source 0 pulse(0 {vdd} 10n 60p 60p 9.94n 20n)
vfb_source fb_source 0 pulse(0 {vdd} 10n 60p 60p 9.94n 20n)
rref ref_source ref 300
rfb fb_source fb 300

xpfd ref fb up upb dn dnb vdd 0 pfd
xpump up upb dn dnb cp4 cp3 cp2 cp1 cp0 enable icp out vdd 0 charge_pump

* zero-volt ammeter between pump and filter
vsense out vctrl 0
xfilter hold 0 0 vcm vcm vcm vctrl vdd 0 loop_filter

* start both flops cleared, as after a reset, so that the first edges pair up
.ic v(vctrl)=0.9 v(xfilter.zero)=0.9 v(xpfd.state_up)=0 v(xpfd.state_dn)=0 v(xpfd.state_b_up)={vdd} v(xpfd.state_b_dn)={vdd}

.control
op
let high = @vsupply[dc]
let half = high/2
set high = "$&high"
set half = "$&half"

* phase error -8000 ps
alter @vfb_source[pulse] = [ 0 $high 2000p 60p 60p 9.94n 20n ]
tran 10p 81n 0 20p
meas tran charge integ i(vsense) from=60n to=80n
let charge_fc = charge*1e15
set charge_m8000 = "$&charge_fc"
echo "charge_fc_m8000 = $charge_m8000"

* phase error -4000 ps
alter @vfb_source[pulse] = [ 0 $high 6000p 60p 60p 9.94n 20n ]
tran 10p 81n 0 20p
meas tran charge integ i(vsense) from=60n to=80n
let charge_fc = charge*1e15
set charge_m4000 = "$&charge_fc"
echo "charge_fc_m4000 = $charge_m4000"

* phase error -1000 ps
alter @vfb_source[pulse] = [ 0 $high 9000p 60p 60p 9.94n 20n ]
tran 10p 81n 0 20p
meas tran charge integ i(vsense) from=60n to=80n
let charge_fc = charge*1e15
set charge_m1000 = "$&charge_fc"
echo "charge_fc_m1000 = $charge_m1000"
meas tran dn_edge when v(dn)=$half rise=4
let sample = dn_edge + 300p
set sample = "$&sample"
let current_ua = abs(i(vsense))*1e6
meas tran dn_after_300ps_ua find current_ua at=$sample

* phase error -500 ps
alter @vfb_source[pulse] = [ 0 $high 9500p 60p 60p 9.94n 20n ]
tran 10p 81n 0 20p
meas tran charge integ i(vsense) from=60n to=80n
let charge_fc = charge*1e15
set charge_m500 = "$&charge_fc"
echo "charge_fc_m500 = $charge_m500"

* phase error -200 ps
alter @vfb_source[pulse] = [ 0 $high 9800p 60p 60p 9.94n 20n ]
tran 10p 81n 0 20p
meas tran charge integ i(vsense) from=60n to=80n
let charge_fc = charge*1e15
set charge_m200 = "$&charge_fc"
echo "charge_fc_m200 = $charge_m200"

* phase error -100 ps
alter @vfb_source[pulse] = [ 0 $high 9900p 60p 60p 9.94n 20n ]
tran 10p 81n 0 20p
meas tran charge integ i(vsense) from=60n to=80n
let charge_fc = charge*1e15
set charge_m100 = "$&charge_fc"
echo "charge_fc_m100 = $charge_m100"

* phase error -50 ps
alter @vfb_source[pulse] = [ 0 $high 9950p 60p 60p 9.94n 20n ]
tran 10p 81n 0 20p
meas tran charge integ i(vsense) from=60n to=80n
let charge_fc = charge*1e15
set charge_m50 = "$&charge_fc"
echo "charge_fc_m50 = $charge_m50"

* phase error -20 ps
alter @vfb_source[pulse] = [ 0 $high 9980p 60p 60p 9.94n 20n ]
tran 10p 81n 0 20p
meas tran charge integ i(vsense) from=60n to=80n
let charge_fc = charge*1e15
set charge_m20 = "$&charge_fc"
echo "charge_fc_m20 = $charge_m20"

* phase error 0 ps
alter @vfb_source[pulse] = [ 0 $high 10000p 60p 60p 9.94n 20n ]
tran 10p 81n 0 20p
meas tran charge integ i(vsense) from=60n to=80n
let charge_fc = charge*1e15
set charge_p0 = "$&charge_fc"
echo "charge_fc_p0 = $charge_p0"
meas tran up_width trig v(up) val=$half rise=4 targ v(up) val=$half fall=4
meas tran dn_width trig v(dn) val=$half rise=4 targ v(dn) val=$half fall=4
let overlap_ps = 0.5*(up_width + dn_width)*1e12
print overlap_ps

* phase error 20 ps
alter @vfb_source[pulse] = [ 0 $high 10020p 60p 60p 9.94n 20n ]
tran 10p 81n 0 20p
meas tran charge integ i(vsense) from=60n to=80n
let charge_fc = charge*1e15
set charge_p20 = "$&charge_fc"
echo "charge_fc_p20 = $charge_p20"

* phase error 50 ps
alter @vfb_source[pulse] = [ 0 $high 10050p 60p 60p 9.94n 20n ]
tran 10p 81n 0 20p
meas tran charge integ i(vsense) from=60n to=80n
let charge_fc = charge*1e15
set charge_p50 = "$&charge_fc"
echo "charge_fc_p50 = $charge_p50"

* phase error 100 ps
alter @vfb_source[pulse] = [ 0 $high 10100p 60p 60p 9.94n 20n ]
tran 10p 81n 0 20p
meas tran charge integ i(vsense) from=60n to=80n
let charge_fc = charge*1e15
set charge_p100 = "$&charge_fc"
echo "charge_fc_p100 = $charge_p100"

* phase error 200 ps
alter @vfb_source[pulse] = [ 0 $high 10200p 60p 60p 9.94n 20n ]
tran 10p 81n 0 20p
meas tran charge integ i(vsense) from=60n to=80n
let charge_fc = charge*1e15
set charge_p200 = "$&charge_fc"
echo "charge_fc_p200 = $charge_p200"

* phase error 500 ps
alter @vfb_source[pulse] = [ 0 $high 10500p 60p 60p 9.94n 20n ]
tran 10p 81n 0 20p
meas tran charge integ i(vsense) from=60n to=80n
let charge_fc = charge*1e15
set charge_p500 = "$&charge_fc"
echo "charge_fc_p500 = $charge_p500"

* phase error 1000 ps
alter @vfb_source[pulse] = [ 0 $high 11000p 60p 60p 9.94n 20n ]
tran 10p 81n 0 20p
meas tran charge integ i(vsense) from=60n to=80n
let charge_fc = charge*1e15
set charge_p1000 = "$&charge_fc"
echo "charge_fc_p1000 = $charge_p1000"
meas tran up_edge when v(up)=$half rise=4
let sample = up_edge + 300p
set sample = "$&sample"
let current_ua = abs(i(vsense))*1e6
meas tran up_after_300ps_ua find current_ua at=$sample

* phase error 4000 ps
alter @vfb_source[pulse] = [ 0 $high 14000p 60p 60p 9.94n 20n ]
tran 10p 81n 0 20p
meas tran charge integ i(vsense) from=60n to=80n
let charge_fc = charge*1e15
set charge_p4000 = "$&charge_fc"
echo "charge_fc_p4000 = $charge_p4000"

* phase error 8000 ps
alter @vfb_source[pulse] = [ 0 $high 18000p 60p 60p 9.94n 20n ]
tran 10p 81n 0 20p
meas tran charge integ i(vsense) from=60n to=80n
let charge_fc = charge*1e15
set charge_p8000 = "$&charge_fc"
echo "charge_fc_p8000 = $charge_p8000"

* gain, offset and spread of the gain near zero
let gain_fc_per_ns = ($charge_p100 - $charge_m100)/0.2
let gain_20ps = ($charge_p20 - $charge_m20)/0.04
let gain_1ns = ($charge_p1000 - $charge_m1000)/2
let gain_8ns = ($charge_p8000 - $charge_m8000)/16
let offset_ps = -$charge_p0/gain_fc_per_ns*1000
print gain_fc_per_ns gain_20ps gain_1ns gain_8ns offset_ps
.endc
.end
