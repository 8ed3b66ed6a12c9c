vctrl monitor kickback onto the loop filter
.include header.spice
.include cells.spice

* supply and 50 MHz reference through 300 ohm
vsupply vdd 0 {vdd}
vref_source ref_source 0 pulse(0 {vdd} 5n 60p 60p 9.94n 20n)
rref ref_source ref 300

* filter alone holds vctrl just under the upper threshold
vhold hold 0 0
vmid vcm 0 {vdd/2}
vlow vcm_low 0 {vdd/3}
vhigh vcm_high 0 {vdd*2/3}
xfilter hold 0 0 vcm vcm_low vcm_high vctrl vdd 0 loop_filter
.ic v(vctrl)=1.19 v(xfilter.zero)=1.19

xmonitor ref vctrl vctrl_high vctrl_low vdd 0 vctrl_monitor
xload_high vctrl_high 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_low vctrl_low 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1

.control
tran 10p 500n 0 20p

* ripple over the last ten cycles and drift over the run
meas tran vctrl_max max v(vctrl) from=300n to=500n
meas tran vctrl_min min v(vctrl) from=300n to=500n
meas tran vctrl_start find v(vctrl) at=1n
meas tran vctrl_end find v(vctrl) at=500n
let kickback_mv = (vctrl_max - vctrl_min)*1000
let drift_uv = (vctrl_end - vctrl_start)*1e6
print kickback_mv drift_uv
.endc
.end
