loop filter hold at vcm and the two string taps
.include header.spice
.include cells.spice

* supply and enable through a driver resistance
vsupply vdd 0 {vdd}
venable enable_drive 0 {vdd}
renable enable_drive enable 300

* bias cell with diode-terminated outputs
xbias enable vcm vcm_low vcm_high icp ivr_band igm_band isense iamp_d iamp_f vdd 0 bias
xd_icp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_ivr_band ivr_band ivr_band 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_igm_band igm_band igm_band 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_isense isense isense 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_iamp_d iamp_d iamp_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_iamp_f iamp_f iamp_f 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

* hold high, hold_sel 00, 01, 10, 00 at 5 us intervals, 100 ps edges through 300 ohm
vhold hold_drive 0 {vdd}
vsel1 sel1_drive 0 pwl(0 0 10u 0 10.0001u {vdd} 15u {vdd} 15.0001u 0)
vsel0 sel0_drive 0 pwl(0 0 5u 0 5.0001u {vdd} 10u {vdd} 10.0001u 0)
rhold hold_drive hold 300
rsel1 sel1_drive hold_sel1 300
rsel0 sel0_drive hold_sel0 300
xfilter hold hold_sel1 hold_sel0 vcm vcm_low vcm_high vctrl vdd 0 loop_filter

* Start the held filter's operating point at mid-supply. From 0 V the ss solution
* overflows a resistor body expression and needs gmin stepping.
.nodeset v(vctrl)={vdd/2} v(xfilter.zero)={vdd/2}

* second bias cell for two released filters at the window ends
xbias_leak enable leak_vcm leak_vcm_low leak_vcm_high leak_icp leak_ivr_band leak_igm_band leak_isense
+ leak_iamp_d leak_iamp_f vdd 0 bias
xd_leak_icp leak_icp leak_icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_leak_ivr_band leak_ivr_band leak_ivr_band 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_leak_igm_band leak_igm_band leak_igm_band 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_leak_isense leak_isense leak_isense 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_leak_iamp_d leak_iamp_d leak_iamp_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_leak_iamp_f leak_iamp_f leak_iamp_f 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
vrelease release 0 0
xleak_low release release release leak_vcm leak_vcm_low leak_vcm_high vctrl_low vdd 0 loop_filter
xleak_high release release release leak_vcm leak_vcm_low leak_vcm_high vctrl_high vdd 0 loop_filter
.ic v(vctrl_low)=0.5 v(xleak_low.zero)=0.5 v(vctrl_high)={vdd-0.5} v(xleak_high.zero)={vdd-0.5}

.control
tran 10n 20u 0 10n

* compare the taps before the first step with the ideal string
let supply = v(vdd)[0]
let ideal_middle = supply/2
let ideal_low = supply/3
let ideal_high = supply*2/3
let middle_level = v(vcm)[0]
let low_level = v(vcm_low)[0]
let high_level = v(vcm_high)[0]
let vcm_error_mv = (middle_level - ideal_middle) * 1e3
let vcm_low_error_mv = (low_level - ideal_low) * 1e3
let vcm_high_error_mv = (high_level - ideal_high) * 1e3
echo "vcm_v = $&middle_level"
echo "vcm_low_v = $&low_level"
echo "vcm_high_v = $&high_level"
echo "vcm_error_mv = $&vcm_error_mv"
echo "vcm_low_error_mv = $&vcm_low_error_mv"
echo "vcm_high_error_mv = $&vcm_high_error_mv"

* time each step to 1 mV of its tap, with the errors 4 us after it and at its end
set steps = ( low high middle )
set begins = ( 5 10 15 )
set nodes = ( vctrl xfilter.zero )
set labels = ( vctrl zero )
let step_index = 1
repeat 3
  set position = "$&step_index"
  set step = $steps[$position]
  set begin = $begins[$position]
  let count_start = $begin + 4
  let finish = $begin + 4.99
  set count_start = "$&count_start"
  set finish = "$&finish"
  let window = (time ge {$begin}u) * (time le {$finish}u)
  let node_index = 1
  repeat 2
    set which = "$&node_index"
    set node = $nodes[$which]
    set label = $labels[$which]
    let late = (abs(v($node) - {$step}_level) gt 1m) * window * time
    let settle_us = vecmax(late) * 1e6 - $begin
    meas tran at_count find v($node) at={$count_start}u
    meas tran at_end find v($node) at={$finish}u
    let error_4us_mv = (at_count - {$step}_level) * 1e3
    let final_error_mv = (at_end - ideal_{$step}) * 1e3
    if settle_us ge 4.98
      echo "{$label}_settle_{$step}_us = not settled in 5 us"
    else
      echo "{$label}_settle_{$step}_us = $&settle_us"
    end
    echo "{$label}_error_4us_{$step}_mv = $&error_4us_mv"
    echo "{$label}_final_error_{$step}_mv = $&final_error_mv"
    let node_index = node_index + 1
  end

  * vcm also sets the V/R currents, so report how far the step pulls it
  meas tran vcm_at_count find v(vcm) at={$count_start}u
  let vcm_shift_4us_mv = (vcm_at_count - middle_level) * 1e3
  echo "vcm_shift_4us_{$step}_mv = $&vcm_shift_4us_mv"
  let step_index = step_index + 1
end

* measure the drift of the released filters from 1 to 20 us
meas tran low_start find v(vctrl_low) at=1u
meas tran low_end find v(vctrl_low) at=20u
meas tran high_start find v(vctrl_high) at=1u
meas tran high_end find v(vctrl_high) at=20u
let leak_low_mv_per_us = (low_end - low_start) * 1e3 / 19
let leak_high_mv_per_us = (high_end - high_start) * 1e3 / 19
echo "leak_low_mv_per_us = $&leak_low_mv_per_us"
echo "leak_high_mv_per_us = $&leak_high_mv_per_us"
.endc
.end
