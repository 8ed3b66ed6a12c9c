phase detector, pump and filter: net charge against phase error
.include header.spice
.include cells.spice

* supplies, reference current and code 32
vsupply vdd 0 {vdd}
iref vdd icp 10u
venable enable 0 {vdd}
vcp5 cp5 0 pulse({vdd} {vdd} 0 100p 100p 1 2)
vcp4 cp4 0 0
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
xpump up upb dn dnb cp5 cp4 cp3 cp2 cp1 cp0 enable icp out vdd 0 charge_pump

* zero-volt ammeter between pump and filter
vsense out vctrl 0
xfilter hold 0 0 vcm vcm vcm vctrl vdd 0 loop_filter

* start both flops cleared, as after a reset, so that the first edges pair up
.ic v(vctrl)=0.9 v(xfilter.zero)=0.9 v(xpfd.state_up)=0 v(xpfd.state_dn)=0 v(xpfd.state_b_up)={vdd} v(xpfd.state_b_dn)={vdd}

.control
option reltol=1e-4
save all @m.xpump.xmupc5.msky130_fd_pr__pfet_01v8[id] @m.xpump.xmdownc5.msky130_fd_pr__nfet_01v8[id]
op
let high = @vsupply[dc]
let half = high/2
set high = "$&high"
set half = "$&half"

* phase error -4000 ps, second reference cycle
alter @vfb_source[pulse] = [ 0 $high 6000p 60p 60p 9.94n 20n ]
tran 2p 41n 0 5p
meas tran charge integ i(vsense) from=20n to=40n
let charge_fc = charge*1e15
set charge_m4000 = "$&charge_fc"
echo "charge_fc_m4000 = $charge_m4000"
* down leg alone for 4 ns
meas tran down_full avg i(vsense) from=28.5n to=29.5n
let down_full_ua = -down_full*1e6
set down_full = "$&down_full_ua"
echo "icp_down_ua = $down_full"

* phase error -1000 ps, second reference cycle
alter @vfb_source[pulse] = [ 0 $high 9000p 60p 60p 9.94n 20n ]
tran 2p 41n 0 5p
meas tran charge integ i(vsense) from=20n to=40n
let charge_fc = charge*1e15
set charge_m1000 = "$&charge_fc"
echo "charge_fc_m1000 = $charge_m1000"
* late up leg before either leg starts to turn off
meas tran up_end when v(up)=$half fall=2
meas tran dn_end when v(dn)=$half fall=2
let first_end = (up_end lt dn_end)*up_end + (up_end ge dn_end)*dn_end
let from = first_end - 120p
let to = first_end - 20p
set from = "$&from"
set to = "$&to"
meas tran late_up avg i(vsense) from=$from to=$to
let late_up_ua = late_up*1e6
set late_up = "$&late_up_ua"

* phase error -100 ps, second reference cycle
alter @vfb_source[pulse] = [ 0 $high 9900p 60p 60p 9.94n 20n ]
tran 2p 41n 0 5p
meas tran charge integ i(vsense) from=20n to=40n
let charge_fc = charge*1e15
set charge_m100 = "$&charge_fc"
echo "charge_fc_m100 = $charge_m100"

* phase error -75 ps, second reference cycle
alter @vfb_source[pulse] = [ 0 $high 9925p 60p 60p 9.94n 20n ]
tran 2p 41n 0 5p
meas tran charge integ i(vsense) from=20n to=40n
let charge_fc = charge*1e15
set charge_m75 = "$&charge_fc"
echo "charge_fc_m75 = $charge_m75"

* phase error -50 ps, second reference cycle
alter @vfb_source[pulse] = [ 0 $high 9950p 60p 60p 9.94n 20n ]
tran 2p 41n 0 5p
meas tran charge integ i(vsense) from=20n to=40n
let charge_fc = charge*1e15
set charge_m50 = "$&charge_fc"
echo "charge_fc_m50 = $charge_m50"

* phase error -25 ps, second reference cycle
alter @vfb_source[pulse] = [ 0 $high 9975p 60p 60p 9.94n 20n ]
tran 2p 41n 0 5p
meas tran charge integ i(vsense) from=20n to=40n
let charge_fc = charge*1e15
set charge_m25 = "$&charge_fc"
echo "charge_fc_m25 = $charge_m25"

* phase error 0 ps, second reference cycle
alter @vfb_source[pulse] = [ 0 $high 10000p 60p 60p 9.94n 20n ]
tran 2p 41n 0 5p
meas tran charge integ i(vsense) from=20n to=40n
let charge_fc = charge*1e15
set charge_p0 = "$&charge_fc"
echo "charge_fc_p0 = $charge_p0"
meas tran up_width trig v(up) val=$half rise=2 targ v(up) val=$half fall=2
meas tran dn_width trig v(dn) val=$half rise=2 targ v(dn) val=$half fall=2
let overlap_ps = 0.5*(up_width + dn_width)*1e12
print overlap_ps
* charge of each selected leg's output cascode over the cycle
meas tran up_charge integ @m.xpump.xmupc5.msky130_fd_pr__pfet_01v8[id] from=20n to=40n
meas tran down_charge integ @m.xpump.xmdownc5.msky130_fd_pr__nfet_01v8[id] from=20n to=40n
let up_pulse_fc = abs(up_charge)*1e15
let down_pulse_fc = abs(down_charge)*1e15
let pulse_mismatch_pct = 200*(up_pulse_fc - down_pulse_fc)/(up_pulse_fc + down_pulse_fc)
print up_pulse_fc down_pulse_fc pulse_mismatch_pct

* phase error 25 ps, second reference cycle
alter @vfb_source[pulse] = [ 0 $high 10025p 60p 60p 9.94n 20n ]
tran 2p 41n 0 5p
meas tran charge integ i(vsense) from=20n to=40n
let charge_fc = charge*1e15
set charge_p25 = "$&charge_fc"
echo "charge_fc_p25 = $charge_p25"

* phase error 50 ps, second reference cycle
alter @vfb_source[pulse] = [ 0 $high 10050p 60p 60p 9.94n 20n ]
tran 2p 41n 0 5p
meas tran charge integ i(vsense) from=20n to=40n
let charge_fc = charge*1e15
set charge_p50 = "$&charge_fc"
echo "charge_fc_p50 = $charge_p50"

* phase error 75 ps, second reference cycle
alter @vfb_source[pulse] = [ 0 $high 10075p 60p 60p 9.94n 20n ]
tran 2p 41n 0 5p
meas tran charge integ i(vsense) from=20n to=40n
let charge_fc = charge*1e15
set charge_p75 = "$&charge_fc"
echo "charge_fc_p75 = $charge_p75"

* phase error 100 ps, second reference cycle
alter @vfb_source[pulse] = [ 0 $high 10100p 60p 60p 9.94n 20n ]
tran 2p 41n 0 5p
meas tran charge integ i(vsense) from=20n to=40n
let charge_fc = charge*1e15
set charge_p100 = "$&charge_fc"
echo "charge_fc_p100 = $charge_p100"

* phase error 1000 ps, second reference cycle
alter @vfb_source[pulse] = [ 0 $high 11000p 60p 60p 9.94n 20n ]
tran 2p 41n 0 5p
meas tran charge integ i(vsense) from=20n to=40n
let charge_fc = charge*1e15
set charge_p1000 = "$&charge_fc"
echo "charge_fc_p1000 = $charge_p1000"
* late down leg before either leg starts to turn off
meas tran up_end when v(up)=$half fall=2
meas tran dn_end when v(dn)=$half fall=2
let first_end = (up_end lt dn_end)*up_end + (up_end ge dn_end)*dn_end
let from = first_end - 120p
let to = first_end - 20p
set from = "$&from"
set to = "$&to"
meas tran late_dn avg i(vsense) from=$from to=$to
let late_dn_ua = -late_dn*1e6
set late_dn = "$&late_dn_ua"

* phase error 4000 ps, second reference cycle
alter @vfb_source[pulse] = [ 0 $high 14000p 60p 60p 9.94n 20n ]
tran 2p 41n 0 5p
meas tran charge integ i(vsense) from=20n to=40n
let charge_fc = charge*1e15
set charge_p4000 = "$&charge_fc"
echo "charge_fc_p4000 = $charge_p4000"
* up leg alone for 4 ns
meas tran up_full avg i(vsense) from=32.5n to=33.5n
let up_full_ua = up_full*1e6
set up_full = "$&up_full_ua"
echo "icp_up_ua = $up_full"

* first pulse after the code turns on, dn held high for 40 ns with the code off before
alter @vcp5[pulse] = [ 0 $high 51n 100p 100p 1 2 ]
alter @vref_source[pulse] = [ 0 $high 50.5n 60p 60p 9.94n 20n ]
alter @vfb_source[pulse] = [ 0 $high 10n 60p 60p 9.94n 20n ]
tran 2p 121n 0 5p
meas tran first integ i(vsense) from=60n to=80n
meas tran settled integ i(vsense) from=100n to=120n
let first_pulse_fc = (first - settled)*1e15
print first_pulse_fc

* leg currents at the end of the reset pulse, as shares of full current
let icp_ua = ($up_full + $down_full)/2
let reset_up_share_pct = 100*($late_up + $down_full)/$up_full
let reset_dn_share_pct = 100*($late_dn + $up_full)/$down_full
print icp_ua reset_up_share_pct reset_dn_share_pct

* slope against Icp over 25 ps steps from -100 to +100 ps
let ratio_m100_m75 = ($charge_m75 - $charge_m100)/(0.025*icp_ua)
let shifted = 10 + ratio_m100_m75
set ratio_m100_m75 = "$&shifted"
let ratio_m75_m50 = ($charge_m50 - $charge_m75)/(0.025*icp_ua)
let shifted = 10 + ratio_m75_m50
set ratio_m75_m50 = "$&shifted"
let ratio_m50_m25 = ($charge_m25 - $charge_m50)/(0.025*icp_ua)
let shifted = 10 + ratio_m50_m25
set ratio_m50_m25 = "$&shifted"
let ratio_m25_p0 = ($charge_p0 - $charge_m25)/(0.025*icp_ua)
let shifted = 10 + ratio_m25_p0
set ratio_m25_p0 = "$&shifted"
let ratio_p0_p25 = ($charge_p25 - $charge_p0)/(0.025*icp_ua)
let shifted = 10 + ratio_p0_p25
set ratio_p0_p25 = "$&shifted"
let ratio_p25_p50 = ($charge_p50 - $charge_p25)/(0.025*icp_ua)
let shifted = 10 + ratio_p25_p50
set ratio_p25_p50 = "$&shifted"
let ratio_p50_p75 = ($charge_p75 - $charge_p50)/(0.025*icp_ua)
let shifted = 10 + ratio_p50_p75
set ratio_p50_p75 = "$&shifted"
let ratio_p75_p100 = ($charge_p100 - $charge_p75)/(0.025*icp_ua)
let shifted = 10 + ratio_p75_p100
set ratio_p75_p100 = "$&shifted"
* Each ratio is offset by 10 so that compose reads no minus sign as a subtraction.
compose ratios values $ratio_m100_m75 $ratio_m75_m50 $ratio_m50_m25 $ratio_m25_p0 $ratio_p0_p25 $ratio_p25_p50 $ratio_p50_p75 $ratio_p75_p100
let pfd_slope_ratio_min = vecmin(ratios) - 10
let pfd_slope_ratio_max = vecmax(ratios) - 10
let pfd_monotonic = pfd_slope_ratio_min gt 0
print ratio_m100_m75 ratio_m75_m50 ratio_m50_m25 ratio_m25_p0 ratio_p0_p25 ratio_p25_p50 ratio_p50_p75 ratio_p75_p100
print pfd_slope_ratio_min pfd_slope_ratio_max pfd_monotonic

* gain and static offset
let gain_fc_per_ns = ($charge_p100 - $charge_m100)/0.2
let gain_1ns = ($charge_p1000 - $charge_m1000)/2
let gain_4ns = ($charge_p4000 - $charge_m4000)/8
print gain_fc_per_ns gain_1ns gain_4ns

* static phase offset where the net charge crosses zero, between neighbouring runs
let errors = vector(11)
let charges = vector(11)
let errors[0] = -1000
let errors[1] = -100
let errors[2] = -75
let errors[3] = -50
let errors[4] = -25
let errors[5] = 0
let errors[6] = 25
let errors[7] = 50
let errors[8] = 75
let errors[9] = 100
let errors[10] = 1000
let charges[0] = $charge_m1000
let charges[1] = $charge_m100
let charges[2] = $charge_m75
let charges[3] = $charge_m50
let charges[4] = $charge_m25
let charges[5] = $charge_p0
let charges[6] = $charge_p25
let charges[7] = $charge_p50
let charges[8] = $charge_p75
let charges[9] = $charge_p100
let charges[10] = $charge_p1000
let crossings = 0
let index = 0
while index lt 10
  let next = index + 1
  if (charges[index] le 0) & (charges[next] gt 0)
    let static_offset_ps = errors[index] - charges[index]*(errors[next] - errors[index])/(charges[next] - charges[index])
    let crossings = crossings + 1
  end
  let index = index + 1
end

* A charge that never crosses zero, or crosses more than once, leaves no offset to read.
if crossings eq 1
  print static_offset_ps
else
  echo "error: the net charge crosses zero $&crossings times between -1000 and 1000 ps"
end
.endc
.end

