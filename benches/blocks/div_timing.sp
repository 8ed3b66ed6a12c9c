divider power, delay and output edges at 800 MHz
.include header.spice
.include cells.spice

.param period=1.25n
.param edge=50p

* supplies, one per divider for its power
vsupply vdd 0 {vdd}
vdivider12 vdd12 0 {vdd}
vdivider16 vdd16 0 {vdd}

* clock through the source impedance into one phase buffer per divider
vclock source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rsource12 source in12 300
rsource16 source in16 300
xbuffer12 in12 clk12 vdd 0 phase_buffer
xbuffer16 in16 clk16 vdd 0 phase_buffer

* dividers at both ends of the range
xdivider12 clk12 0 vdd vdd 0 0 div12 vdd12 0 divider
xdivider16 clk16 vdd 0 0 0 0 div16 vdd16 0 divider

* detector input load, about 10 fF
xload12 div12 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
xload16 div16 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1

.control
set num_threads=1
op
let supply = v(vdd)
let half = supply / 2
let low = supply / 10
let high = supply * 0.9
set half = "$&half"
set low = "$&low"
set high = "$&high"
set supply = "$&supply"

tran 25p 130n

* power over whole output periods, delay from clk_in and output edges
* A failed meas leaves its vector alone, so each is cleared first.
foreach n 12 16
  let dn = v(div$n) / $half
  let cn = v(clk$n) / $half
  let en = v(div$n) / $supply
  let start = 0
  meas tran start when dn=1 rise=3
  let finish = 0
  meas tran finish when dn=1 rise=5
  let current = 0
  set from = "$&start"
  set to = "$&finish"
  meas tran current avg i(vdivider$n) from=$from to=$to
  let power_uw = -current * $supply * 1e6
  echo divider_power_uw_n$n = $&power_uw

  let clock_first = 0
  meas tran clock_first when cn=1 rise=1
  let out_rise = 0
  meas tran out_rise when dn=1 rise=4
  let out_fall = 0
  meas tran out_fall when dn=1 fall=4
  let lag_rise = out_rise - clock_first
  let delay_rise_ps = 1e12 * (lag_rise - 1.25e-9 * floor(lag_rise / 1.25e-9))
  let lag_fall = out_fall - clock_first
  let delay_fall_ps = 1e12 * (lag_fall - 1.25e-9 * floor(lag_fall / 1.25e-9))
  echo delay_rise_ps_n$n = $&delay_rise_ps
  echo delay_fall_ps_n$n = $&delay_fall_ps

  let rise_start = 0
  meas tran rise_start when en=0.1 rise=4
  let rise_end = 0
  meas tran rise_end when en=0.9 rise=4
  let fall_start = 0
  meas tran fall_start when en=0.9 fall=4
  let fall_end = 0
  meas tran fall_end when en=0.1 fall=4
  let rise_ps = 1e12 * (rise_end - rise_start)
  let fall_ps = 1e12 * (fall_end - fall_start)
  echo rise_ps_n$n = $&rise_ps
  echo fall_ps_n$n = $&fall_ps

  * check for dips while high and bumps while low, away from the edges
  set edge_at = "$&out_rise"
  let next_fall = 0
  meas tran next_fall when dn=1 fall=1 td=$edge_at
  let high_from = out_rise + 100p
  let high_to = next_fall - 100p
  let low_from = next_fall + 100p
  let low_to = out_rise + (finish - start) / 2 - 100p
  set high_from = "$&high_from"
  set high_to = "$&high_to"
  set low_from = "$&low_from"
  set low_to = "$&low_to"
  let high_min_v = 0
  meas tran high_min_v min v(div$n) from=$high_from to=$high_to
  let low_max_v = 0
  meas tran low_max_v max v(div$n) from=$low_from to=$low_to
  echo high_min_v_n$n = $&high_min_v
  echo low_max_v_n$n = $&low_max_v

  let output_period = (finish - start) / 2
  let high_time = out_fall - out_rise
  let duty_pct = 100 * (high_time / output_period - floor(high_time / output_period))
  echo duty_pct_n$n = $&duty_pct
end
.endc
.end
