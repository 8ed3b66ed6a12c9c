vctrl monitor trip points, offset and decision delay
.include header.spice
.include cells.spice

* supply and 50 MHz reference through 300 ohm
vsupply vdd 0 {vdd}
vref_source ref_source 0 pulse(0 {vdd} 5n 60p 60p 9.94n 20n)
rref ref_source ref 300

* ramp vctrl slowly across each divider tap, 0.5 mV a reference cycle
vctrl vctrl 0 pwl(0 {2*vdd/3-0.02} 0.8u {2*vdd/3+0.02} 0.85u {vdd/3+0.02} 1.65u {vdd/3-0.02})

xmonitor ref vctrl vctrl_high vctrl_low vdd 0 vctrl_monitor

* load each output with about 10 fF
xload_high vctrl_high 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_low vctrl_low 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1

.control
op
let high = @vsupply[dc]
let half = high/2
set half = "$&half"
set high = "$&high"
print v(xmonitor.threshold_high) v(xmonitor.threshold_low)
tran 10p 1.65u 0 50p

* trip points at the comparator inputs against the divider taps, and the input filter's lag
meas tran flip_high when v(vctrl_high)=$half rise=1 td=50n
meas tran vctrl_at_high find v(vctrl) at=flip_high
meas tran sample_at_high find v(xmonitor.vctrl_sample) at=flip_high
meas tran tap_high find v(xmonitor.threshold_high) at=flip_high
meas tran flip_low when v(vctrl_low)=$half rise=1 td=50n
meas tran vctrl_at_low find v(vctrl) at=flip_low
meas tran sample_at_low find v(xmonitor.vctrl_sample) at=flip_low
meas tran tap_low find v(xmonitor.threshold_low) at=flip_low
let offset_high_mv = (sample_at_high - tap_high)*1000
let offset_low_mv = (sample_at_low - tap_low)*1000
let lag_high_mv = (vctrl_at_high - sample_at_high)*1000
let lag_low_mv = (vctrl_at_low - sample_at_low)*1000
let tap_high_error_mv = (tap_high - ($high - 0.6))*1000
let tap_low_error_mv = (tap_low - 0.6)*1000
print offset_high_mv offset_low_mv lag_high_mv lag_low_mv tap_high_error_mv tap_low_error_mv

* delay from the sampling ref edge to each output
let delay_high_ps = (flip_high - 5n - 20n*floor((flip_high - 5n)/20n))*1e12
let delay_low_ps = (flip_low - 5n - 20n*floor((flip_low - 5n)/20n))*1e12
print delay_high_ps delay_low_ps

* both outputs must be low in the middle of the window
meas tran high_after_window find v(vctrl_high) at=0.864u
meas tran low_before_window find v(vctrl_low) at=0.864u
.endc
.end
