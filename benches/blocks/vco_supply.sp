Oscillator lock point, supply sensitivity and compensation gain
.include header.spice
.include cells.spice

.param code=66 vc=0.9 vdiff=0
.param vcm_sense=0.9 scale=1 up=0 down=0

* Supplies and block-bench stimulus
vdd vdd 0 {vdd*scale}
vctrl vctrl 0 {vc}
vd vd 0 {vcm_sense+vdiff/2} ac 0.5 180
vf vf 0 {vcm_sense-vdiff/2} ac 0.5
iivr vdd ivr_band 10u
iigm vdd igm_band 10u
venable enable 0 {vdd}
vhold hold 0 0
vstep_up step_up 0 {up*vdd}
vstep_down step_down 0 {down*vdd}

* Band code bits
vb6 band6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vb5 band5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vb4 band4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb3 band3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 band2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 band0 0 {vdd*(code-2*floor(code/2))}

xvco vctrl vd vf ivr_band igm_band band6 band5 band4 band3 band2 band1 band0 step_up step_down enable hold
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

* Device bypass lets the band bank's filtered gate drift, so it stays off
.options bypass=0

.control
set num_threads=1

* Search band[6:2] from the top bit at vctrl = 0.9 V, band[1:0] = 10
let coarse = 0
let bit = 16
while bit >= 1
  let trial = coarse + bit
  let c = trial*4+2
  alterparam code = $&c
  alterparam vc = 0.9
  reset
  tran 20p 20n 0 20p
  meas tran t_start when v(clk0)=0.9 rise=4
  meas tran t_stop when v(clk0)=0.9 rise=12
  let f_now = 8/(t_stop-t_start)/1e6
  echo "search coarse=$&trial freq_mhz = $&f_now"
  if f_now < 800
    let coarse = trial
  end
  let bit = bit/2
end
setplot const
let lock_code = coarse*4+2
alterparam code = $&lock_code

setplot const
* Find vctrl for 800 MHz from two points, then check it
let lock_freq_mhz = vector(1)
let phase = vector(8)
let gaps = vector(8)
let v_points = vector(2)
let f_points = vector(2)
let v_points[0] = 0.9
let v_points[1] = 1.1
let k = 0
while k < 2
  let v_now = v_points[k]
  alterparam vc = $&v_now
  reset
  tran 20p 30n 0 20p
  meas tran t_start when v(clk0)=0.9 rise=5
  meas tran t_stop when v(clk0)=0.9 rise=20
  let f_points[k] = 15/(t_stop-t_start)/1e6
  let k = k + 1
end
setplot const
let kvco_mhz_per_v = (f_points[1]-f_points[0])/0.2
let lock_vctrl = 0.9 + (800-f_points[0])/kvco_mhz_per_v
alterparam vc = $&lock_vctrl
reset
tran 20p 30n 0 20p
meas tran t_start when v(clk0)=0.9 rise=5
meas tran t_stop when v(clk0)=0.9 rise=20
let lock_freq_mhz[0] = 15/(t_stop-t_start)/1e6

* Phase spacing at the buffer outputs
let period = (t_stop-t_start)/15
meas tran edge0 when v(clk0)=0.9 rise=1 td=20n
meas tran edge1 when v(clk1)=0.9 rise=1 td=20n
meas tran edge2 when v(clk2)=0.9 rise=1 td=20n
meas tran edge3 when v(clk3)=0.9 rise=1 td=20n
meas tran edge4 when v(clk4)=0.9 rise=1 td=20n
meas tran edge5 when v(clk5)=0.9 rise=1 td=20n
meas tran edge6 when v(clk6)=0.9 rise=1 td=20n
meas tran edge7 when v(clk7)=0.9 rise=1 td=20n
let phase[0] = 0
let phase[1] = (edge1-edge0)/period*360
let phase[2] = (edge2-edge0)/period*360
let phase[3] = (edge3-edge0)/period*360
let phase[4] = (edge4-edge0)/period*360
let phase[5] = (edge5-edge0)/period*360
let phase[6] = (edge6-edge0)/period*360
let phase[7] = (edge7-edge0)/period*360
let k = 1
while k < 8
  if phase[k] < 0
    let phase[k] = phase[k] + 360
  end
  let k = k + 1
end
let k = 0
while k < 8
  let next = phase[0] + 360
  if k < 7
    let after = k + 1
    let next = phase[after]
  end
  let gaps[k] = next - phase[k] - 45
  let k = k + 1
end

setplot const
* Ring supply steps with vd = vf
let f_supply = vector(3)
let rail_supply = vector(3)
let scales = vector(3)
let scales[0] = 0.98
let scales[1] = 1.0
let scales[2] = 1.02
let k = 0
while k < 3
  let s_now = scales[k]
  alterparam scale = $&s_now
  reset
  tran 20p 30n 0 20p
  meas tran t_start when v(clk0)=0.9 rise=5
  meas tran t_stop when v(clk0)=0.9 rise=20
  meas tran rail avg v(vddr) from=10n to=30n
  let f_supply[k] = 15/(t_stop-t_start)/1e6
  let rail_supply[k] = rail
  let k = k + 1
end
setplot const
let intrinsic_pct_per_pct = (f_supply[2]-f_supply[0])/f_supply[1] / ((rail_supply[2]-rail_supply[0])/rail_supply[1])
alterparam scale = 1

setplot const
* Header drop at the down, middle and up levels
let drop = vector(3)
let f_level = vector(3)
let k = 0
while k < 3
  let up_now = k eq 2
  let down_now = k eq 0
  alterparam up = $&up_now
  alterparam down = $&down_now
  reset
  tran 20p 30n 0 20p
  meas tran t_start when v(clk0)=0.9 rise=5
  meas tran t_stop when v(clk0)=0.9 rise=20
  meas tran rail avg v(vddr) from=10n to=30n
  meas tran supply avg v(vdd) from=10n to=30n
  let f_level[k] = 15/(t_stop-t_start)/1e6
  let drop[k] = (supply-rail)*1000
  let k = k + 1
end
setplot const
let header_drop_mv = drop[1]
let step_down_mv = drop[0]-drop[1]
let step_up_mv = drop[1]-drop[2]
let step_balance_pct = (step_up_mv/step_down_mv-1)*100
let step_down_shift_pct = (f_level[0]/f_level[1]-1)*100
let step_up_shift_pct = (f_level[2]/f_level[1]-1)*100
alterparam up = 0
alterparam down = 0

setplot const
* Compensation input steps of vd - vf
let f_comp = vector(2)
let k = 0
while k < 2
  let dv = 0.2*k-0.1
  alterparam vdiff = $&dv
  reset
  tran 20p 30n 0 20p
  meas tran t_start when v(clk0)=0.9 rise=5
  meas tran t_stop when v(clk0)=0.9 rise=20
  let f_comp[k] = 15/(t_stop-t_start)/1e6
  let k = k + 1
end
setplot const
let comp_delay_ns = vector(1)
let comp_mhz_per_v = (f_comp[1]-f_comp[0])/0.2
let needed_gain = intrinsic_pct_per_pct*f_supply[1]/rail_supply[1]/(2*abs(comp_mhz_per_v))
alterparam vdiff = 0

setplot const
* Delay from vd - vf to vpd at the operating point, ring held static, from the phase at 50 MHz
reset
ac dec 20 100k 1g
let gain = v(xvco.vpd)
let phase_deg = 180/PI*cph(gain)
meas ac phase_50m find phase_deg at=5e7
meas ac phase_200k find phase_deg at=2e5
let comp_delay_ns[0] = -(phase_50m - phase_200k)/360/4.98e7*1e9


setplot const
let spacing_error_deg = vecmax(abs(gaps))

* Report
foreach name lock_code lock_vctrl lock_freq_mhz kvco_mhz_per_v spacing_error_deg intrinsic_pct_per_pct comp_mhz_per_v needed_gain comp_delay_ns header_drop_mv step_down_mv step_up_mv step_balance_pct step_down_shift_pct step_up_shift_pct
  let value = $name
  echo "$name = $&value"
end
.endc
.end
