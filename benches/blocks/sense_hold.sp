sensing block start-up with sense_short, release, and held average
.include header.spice
.include cells.spice

* supplies ramp up from zero in 1 us, vddr one header drop below vdd
vsupply vdd 0 pwl(0 0 1u {vdd})
vring vddr 0 pwl(0 0 1u {vdd-0.03} 20u {vdd-0.03} 20.05u {vdd-0.066})
vground vss 0 0

* bias currents follow the supply ramp
isense vdd isense pwl(0 0 1u 10u)
iampf vdd iamp_f pwl(0 0 1u 10u)
iampd vdd iamp_d pwl(0 0 1u 10u)

* short through start-up, open at 5 us, hold from 10 us
vshort sense_short 0 pwl(0 0 1u {vdd} 5u {vdd} 5.001u 0)
vhold sense_hold 0 pwl(0 0 10u 0 10.001u {vdd})

* trim code 8
vtrim3 trim3 0 pwl(0 0 1u {vdd})
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vrange trim_range 0 0

xsense sense_short sense_hold isense vn vn_avg vddr vdd vss supply_sense
xampf vn vn_avg iamp_f trim3 trim2 trim1 trim0 trim_range vf vdd vss sense_amp
xampd vn_avg vn iamp_d trim3 trim2 trim1 trim0 trim_range vd vdd vss sense_amp
xloadf vf vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1 m=1
xloadd vd vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1 m=1

.control
set noaskquit

* run at the corner's temperature, then at 125 C
foreach pass 1 2
  if $pass = 2
    option temp=125
  end
  tran 5n 220u 0 20n uic
  let difference = v(vn) - v(vn_avg)
  let output = v(vd) - v(vf)

  * start-up: vn_avg reaches vn within 1 mV
  meas tran settle_time when difference=1m fall=last from=0 to=5u
  meas tran difference_short find difference at=4.9u
  meas tran output_short find output at=4.9u

  * release of sense_short, then hold
  meas tran difference_release find difference at=9.9u
  meas tran held_start find v(vn_avg) at=10.5u
  meas tran held_end find v(vn_avg) at=210.5u

  * the held vddr step reaches the amplifiers at DC
  meas tran difference_step find difference at=200u
  meas tran output_step find output at=200u
  meas tran vf_step find v(vf) at=200u
  meas tran vd_step find v(vd) at=200u

  * report in us and mV
  let settle_us = settle_time*1e6
  let offset_short_mv = difference_short*1e3
  let output_short_mv = output_short*1e3
  let offset_release_mv = difference_release*1e3
  let droop_mv = 1e3*(held_end - held_start)
  let step_mv = difference_step*1e3
  let output_step_mv = output_step*1e3
  echo "pass = $pass"
  print settle_us offset_short_mv output_short_mv offset_release_mv droop_mv step_mv output_step_mv vf_step vd_step
end
.endc
.end
