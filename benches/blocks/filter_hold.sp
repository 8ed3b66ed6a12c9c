loop filter hold settling from the window edge
.include header.spice
.include cells.spice

* supplies and hold pulse
vsupply vdd 0 {vdd}
vhold hold 0 pwl(0 0 1n 0 1.05n {vdd})
vmid vcm 0 {vdd/2}
xfilter hold vcm vctrl vdd 0 loop_filter
.ic v(vctrl)=0.5 v(xfilter.zero)=0.5

.control
tran 20n 20u uic

* time to within 1 % of vcm on vctrl and on the zero node
let error = (v(vcm) - v(vctrl))/v(vcm)
let error_zero = (v(vcm) - v(xfilter.zero))/v(vcm)
meas tran vctrl_settle when error=0.01 cross=1
meas tran zero_settle when error_zero=0.01 cross=1
meas tran vctrl_error_5us find error at=5u
let vctrl_settle_us = vctrl_settle*1e6
let zero_settle_us = zero_settle*1e6
let vctrl_error_5us_pct = vctrl_error_5us*100
print vctrl_settle_us zero_settle_us vctrl_error_5us_pct
.endc
.end
