vctrl monitor trip points, offset and decision delay
.include header.spice
.include cells.spice

* supply and 50 MHz reference through 300 ohm
vsupply vdd 0 {vdd}
vref_source ref_source 0 pulse(0 {vdd} 5n 60p 60p 9.94n 20n)
rref ref_source ref 300

* ramp vctrl across each divider tap both ways at 2 mV a reference cycle, then step to the window's ends
vctrl vctrl 0 pwl(0 {vdd/2} 100n {vdd/2}
+ 101n {2*vdd/3-0.025} 601n {2*vdd/3+0.025} 651n {2*vdd/3+0.025} 1151n {2*vdd/3-0.025}
+ 1200n {2*vdd/3-0.025} 1201n {vdd-0.5} 1300n {vdd-0.5}
+ 1301n {vdd/3+0.025} 1801n {vdd/3-0.025} 1851n {vdd/3-0.025} 2351n {vdd/3+0.025}
+ 2400n {vdd/3+0.025} 2401n 0.5 2500n 0.5)

xmonitor ref vctrl vctrl_high vctrl_low vdd 0 vctrl_monitor

* load each output with about 10 fF
xload_high vctrl_high 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_low vctrl_low 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1

.control
op
let half = @vsupply[dc]/2
set half = "$&half"
tran 10p 2500n 0 50p

* flips on each ramp and the ref edge that sampled each
meas tran flip_high_rising when v(vctrl_high)=$half rise=1 td=101n
meas tran flip_high_falling when v(vctrl_high)=$half fall=1 td=601n
meas tran flip_low_falling when v(vctrl_low)=$half rise=1 td=1301n
meas tran flip_low_rising when v(vctrl_low)=$half fall=1 td=1851n
let edge_high_rising = 5n + 20n*floor((flip_high_rising - 5n)/20n)
let edge_high_falling = 5n + 20n*floor((flip_high_falling - 5n)/20n)
let edge_low_falling = 5n + 20n*floor((flip_low_falling - 5n)/20n)
let edge_low_rising = 5n + 20n*floor((flip_low_rising - 5n)/20n)
let before_high_rising = edge_high_rising - 20n
let before_high_falling = edge_high_falling - 20n
let before_low_falling = edge_low_falling - 20n
let before_low_rising = edge_low_rising - 20n

* trip point halfway between the deciding sample and the one before it
meas tran at_high_rising find v(vctrl) at=edge_high_rising
meas tran pre_high_rising find v(vctrl) at=before_high_rising
meas tran at_high_falling find v(vctrl) at=edge_high_falling
meas tran pre_high_falling find v(vctrl) at=before_high_falling
meas tran at_low_falling find v(vctrl) at=edge_low_falling
meas tran pre_low_falling find v(vctrl) at=before_low_falling
meas tran at_low_rising find v(vctrl) at=edge_low_rising
meas tran pre_low_rising find v(vctrl) at=before_low_rising
meas tran tap_high find v(xmonitor.threshold_high) at=edge_high_rising
meas tran tap_low find v(xmonitor.threshold_low) at=edge_low_falling
let trip_high_rising = (at_high_rising + pre_high_rising)/2
let trip_high_falling = (at_high_falling + pre_high_falling)/2
let trip_low_falling = (at_low_falling + pre_low_falling)/2
let trip_low_rising = (at_low_rising + pre_low_rising)/2
print trip_high_rising trip_high_falling trip_low_falling trip_low_rising tap_high tap_low

* offsets against the taps, hysteresis, and errors against 0.6 V and vdd - 0.6 V
let offset_high_mv = ((trip_high_rising + trip_high_falling)/2 - tap_high)*1000
let offset_low_mv = ((trip_low_falling + trip_low_rising)/2 - tap_low)*1000
let hysteresis_high_mv = (trip_high_rising - trip_high_falling)*1000
let hysteresis_low_mv = (trip_low_rising - trip_low_falling)*1000
let target_high = @vsupply[dc] - 0.6
let tap_high_error_mv = (tap_high - target_high)*1000
let tap_low_error_mv = (tap_low - 0.6)*1000
let error_high_rising = abs(trip_high_rising - target_high)
let error_high_falling = abs(trip_high_falling - target_high)
let error_low_falling = abs(trip_low_falling - 0.6)
let error_low_rising = abs(trip_low_rising - 0.6)
let threshold_high_error_mv = 1000*(error_high_rising + (error_high_falling - error_high_rising)*(error_high_falling gt error_high_rising))
let threshold_low_error_mv = 1000*(error_low_falling + (error_low_rising - error_low_falling)*(error_low_rising gt error_low_falling))
print offset_high_mv offset_low_mv hysteresis_high_mv hysteresis_low_mv
print tap_high_error_mv tap_low_error_mv threshold_high_error_mv threshold_low_error_mv

* delay from the sampling ref edge to each output, worst direction
let delay_high_rising = flip_high_rising - edge_high_rising
let delay_high_falling = flip_high_falling - edge_high_falling
let delay_low_falling = flip_low_falling - edge_low_falling
let delay_low_rising = flip_low_rising - edge_low_rising
let delay_high_ps = 1e12*(delay_high_rising + (delay_high_falling - delay_high_rising)*(delay_high_falling gt delay_high_rising))
let delay_low_ps = 1e12*(delay_low_falling + (delay_low_rising - delay_low_falling)*(delay_low_rising gt delay_low_falling))
print delay_high_ps delay_low_ps

* steps that end 4 ns before a ref edge must be decided on that edge
meas tran flip_high_step when v(vctrl_high)=$half rise=1 td=1151n
meas tran flip_low_step when v(vctrl_low)=$half rise=1 td=2351n
let step_high_ns = (flip_high_step - 1205n)*1e9
let step_low_ns = (flip_low_step - 2405n)*1e9
print step_high_ns step_low_ns

* outputs mid-window and at both ends of the control window
meas tran mid_high find v(vctrl_high) at=95n
meas tran mid_low find v(vctrl_low) at=95n
meas tran top_high find v(vctrl_high) at=1295n
meas tran top_low find v(vctrl_low) at=1295n
meas tran bottom_high find v(vctrl_high) at=2495n
meas tran bottom_low find v(vctrl_low) at=2495n

* supply current over the last 20 cycles
meas tran supply_avg avg i(vsupply) from=2100n to=2500n
let supply_ua = -supply_avg*1e6
print supply_ua
.endc
.end
