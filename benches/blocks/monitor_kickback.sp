vctrl monitor kickback onto the loop filter
.include header.spice
.include cells.spice

* supply and 50 MHz reference through 300 ohm
vsupply vdd 0 {vdd}
vref_source ref_source 0 pulse(0 {vdd} 5n 60p 60p 9.94n 20n)
rref ref_source ref 300

* hold levels for the filters, all switches open
vhold hold 0 0
vmid vcm 0 {vdd/2}
vlow vcm_low 0 {vdd/3}
vhigh vcm_high 0 {vdd*2/3}

* one floating filter and monitor at each threshold and mid-window
xfilter_top hold 0 0 vcm vcm_low vcm_high vctrl_top vdd 0 loop_filter
xmonitor_top ref vctrl_top high_top low_top vdd 0 vctrl_monitor
xfilter_mid hold 0 0 vcm vcm_low vcm_high vctrl_mid vdd 0 loop_filter
xmonitor_mid ref vctrl_mid high_mid low_mid vdd 0 vctrl_monitor
xfilter_bottom hold 0 0 vcm vcm_low vcm_high vctrl_bottom vdd 0 loop_filter
xmonitor_bottom ref vctrl_bottom high_bottom low_bottom vdd 0 vctrl_monitor
.ic v(vctrl_top)={2*vdd/3} v(xfilter_top.zero)={2*vdd/3}
.ic v(vctrl_mid)={vdd/2} v(xfilter_mid.zero)={vdd/2}
.ic v(vctrl_bottom)={vdd/3} v(xfilter_bottom.zero)={vdd/3}

* load each output with about 10 fF
xload_high_top high_top 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_low_top low_top 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_high_mid high_mid 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_low_mid low_mid 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_high_bottom high_bottom 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_low_bottom low_bottom 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1

* vctrl floats on its capacitors, so no device may be bypassed
.options bypass=0

.control
tran 10p 600n 0 20p

* ripple over the last 25 cycles and drift over the run
meas tran top_max max v(vctrl_top) from=100n to=600n
meas tran top_min min v(vctrl_top) from=100n to=600n
meas tran top_start find v(vctrl_top) at=100n
meas tran top_end find v(vctrl_top) at=600n
meas tran mid_max max v(vctrl_mid) from=100n to=600n
meas tran mid_min min v(vctrl_mid) from=100n to=600n
meas tran mid_start find v(vctrl_mid) at=100n
meas tran mid_end find v(vctrl_mid) at=600n
meas tran bottom_max max v(vctrl_bottom) from=100n to=600n
meas tran bottom_min min v(vctrl_bottom) from=100n to=600n
meas tran bottom_start find v(vctrl_bottom) at=100n
meas tran bottom_end find v(vctrl_bottom) at=600n
let kickback_top_mv = (top_max - top_min)*1000
let kickback_mid_mv = (mid_max - mid_min)*1000
let kickback_bottom_mv = (bottom_max - bottom_min)*1000
let drift_top_uv = (top_end - top_start)*1e6
let drift_mid_uv = (mid_end - mid_start)*1e6
let drift_bottom_uv = (bottom_end - bottom_start)*1e6
print kickback_top_mv kickback_mid_mv kickback_bottom_mv
print drift_top_uv drift_mid_uv drift_bottom_uv
let kickback_mv = kickback_top_mv
let kickback_mv = kickback_mv + (kickback_mid_mv - kickback_mv)*(kickback_mid_mv gt kickback_mv)
let kickback_mv = kickback_mv + (kickback_bottom_mv - kickback_mv)*(kickback_bottom_mv gt kickback_mv)
print kickback_mv
let drift_uv = abs(drift_top_uv)
let drift_uv = drift_uv + (abs(drift_mid_uv) - drift_uv)*(abs(drift_mid_uv) gt drift_uv)
let drift_uv = drift_uv + (abs(drift_bottom_uv) - drift_uv)*(abs(drift_bottom_uv) gt drift_uv)
print drift_uv

* decisions held at each level
meas tran top_high_out find v(high_top) at=595n
meas tran bottom_low_out find v(low_bottom) at=595n
meas tran mid_high_out find v(high_mid) at=595n
meas tran mid_low_out find v(low_mid) at=595n
.endc
.end
