Oscillator supply sensitivity and compensation gain
.include header.spice
.include cells.spice

.param code=66 vc=0.9 vdiff=0
.param vcm_sense=0.9 scale=1

* Supplies and block-bench stimulus
vdd vdd 0 {vdd*scale}
vctrl vctrl 0 {vc}
vd vd 0 {vcm_sense+vdiff/2}
vf vf 0 {vcm_sense-vdiff/2}
iivr vdd ivr_band 10u
iigm vdd igm_band 10u
venable enable 0 {vdd}
vtrim trim_step 0 0

* Band code bits
vb6 band6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vb5 band5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vb4 band4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb3 band3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 band2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 band0 0 {vdd*(code-2*floor(code/2))}

xvco vctrl vd vf ivr_band igm_band band6 band5 band4 band3 band2 band1 band0 trim_step enable
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk_div vddr vdd 0 vco

* Phase select loads and the divider input
xc0 clk0 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xc1 clk1 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xc2 clk2 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xc3 clk3 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xc4 clk4 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xc5 clk5 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xc6 clk6 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xc7 clk7 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xcdiv clk_div 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1

* Kick the ring off its balanced point
.ic v(xvco.p0)=0 v(xvco.p4)=1.8

.control
set num_threads=1
let c = 82
alterparam code = $&c

* Ring supply steps with vd = vf
foreach s 0.98 1.0 1.02
  alterparam scale = $s
  alterparam vdiff = 0
  reset
  tran 20p 30n 0 20p
  meas tran t_start when v(clk0)=0.9 rise=5
  meas tran t_stop when v(clk0)=0.9 rise=20
  meas tran rail avg v(vddr) from=10n to=30n
  let f_mhz = 15/(t_stop-t_start)/1e6
  echo "freq_mhz scale=$s = $&f_mhz"
  echo "vddr_v scale=$s = $&rail"
end

* Compensation input steps at nominal supply
foreach dv -0.1 0.1
  alterparam scale = 1
  alterparam vdiff = $dv
  reset
  tran 20p 30n 0 20p
  meas tran t_start when v(clk0)=0.9 rise=5
  meas tran t_stop when v(clk0)=0.9 rise=20
  let f_mhz = 15/(t_stop-t_start)/1e6
  echo "freq_mhz vdiff=$dv = $&f_mhz"
end
.endc
.end
