Band bank output headroom at the highest code in use
.include header.spice
.include cells.spice

.param code=66 vc=0.9 hot=0
.param vcm={vdd/2}

* Supplies and block-bench stimulus
vdd vdd 0 {vdd}
vctrl vctrl 0 {vc}
vd vd 0 {vcm}
vf vf 0 {vcm}
venable enable_drive 0 {vdd}
renable enable_drive enable 300
vhold hold 0 0
vstep_up step_up 0 0
vstep_down step_down 0 0

* Band references from the bias block, whose other outputs drive diode loads
xbias enable vcm vcm_low vcm_high icp ivr_band igm_band isense iamp_d iamp_f vdd 0 bias
xload_icp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xload_isense isense isense 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xload_iamp_d iamp_d iamp_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xload_iamp_f iamp_f iamp_f 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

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
.options bypass=0 method=trap

.save v(clk0) v(xvco.vpd) v(xvco.xbank.out_source) v(xvco.xbank.bank_sum) v(xvco.xbank.bank_filter)
.save @m.xvco.xbank.xmo.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xvco.xbank.xmo.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xvco.xbank.xmwv.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1

* Levels of this corner
let supply = @vdd[dc]
let vcm_now = supply/2
let level = supply/2
set threshold = "$&level"
alterparam vc = $&vcm_now

* The highest code in use is the first coarse band that reaches 5 % above 800 MHz at vcm, which
* covers the temperature drift that band tracking follows in lock
let target = 840
let coarse = 0
let bit = 16
while bit >= 1
  let trial = coarse + bit
  let c = trial*4+2
  alterparam code = $&c
  reset
  tran 20p 30n 0 20p
  let above = v(clk0) gt $threshold
  let last = length(above)-1
  let before_last = last-1
  let rises = (above[1,$&last] - above[0,$&before_last]) gt 0.5
  let f_now = 0
  if mean(rises)*length(rises) >= 10
    meas tran t_start when v(clk0)=$threshold rise=3
    meas tran t_stop when v(clk0)=$threshold rise=9
    let f_now = 6/(t_stop-t_start)/1e6
  end
  echo "search code $&c freq_mhz = $&f_now"
  if f_now < target
    let coarse = trial
  end
  let bit = bit/2
end
setplot const
let top_code = coarse*4+6
if top_code > 122
  let top_code = 122
end

* Measure the output device a band below, at and a band above that code
let codes = vector(3)
let codes[0] = top_code-4
let codes[1] = top_code
let codes[2] = top_code+4
let out_current = vector(3)
let headroom = vector(3)
let reference = vector(3)
let frequency = vector(3)
let k = 0
while k < 3
  let c = codes[k]
  alterparam code = $&c
  reset
  tran 20p 30n 0 20p
  meas tran t_start when v(clk0)=$threshold rise=4
  meas tran t_stop when v(clk0)=$threshold rise=12
  let drain = v(xvco.vpd) - v(xvco.xbank.out_source)
  let excess = drain - @m.xvco.xbank.xmo.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  meas tran excess_avg avg excess from=10n to=30n
  meas tran current_avg avg @m.xvco.xbank.xmo.msky130_fd_pr__nfet_01v8_lvt[id] from=10n to=30n
  meas tran weight_vr avg @m.xvco.xbank.xmwv.msky130_fd_pr__nfet_01v8_lvt[id] from=10n to=30n
  let frequency[k] = 8/(t_stop-t_start)/1e6
  let out_current[k] = current_avg*1e6
  let headroom[k] = excess_avg
  let reference[k] = weight_vr*1e6
  let f_now = frequency[k]
  let i_now = out_current[k]
  let h_now = headroom[k]
  echo "code $&c freq_mhz = $&f_now out_ua = $&i_now vds_minus_vdsat_v = $&h_now"
  setplot const
  let k = k + 1
end

* Measure code 110 as well, which the ring needs for 840 MHz at this crossing once the V-to-I
* carries nothing at the bottom of the window
let vds_minus_vdsat_code110_v = vector(1)
let vpd_code110_v = vector(1)
alterparam code = 110
reset
tran 20p 30n 0 20p
let excess = v(xvco.vpd) - v(xvco.xbank.out_source) - @m.xvco.xbank.xmo.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran excess_avg avg excess from=10n to=30n
meas tran vpd_avg avg v(xvco.vpd) from=10n to=30n
let vds_minus_vdsat_code110_v[0] = excess_avg
let vpd_code110_v[0] = vpd_avg
setplot const

* A code is a quarter of a unit, and a unit is a fifth of the reference diode's current
let step_nominal_ua = reference[1]/20
let step_below_ua = (out_current[1]-out_current[0])/4
let step_above_ua = (out_current[2]-out_current[1])/4
let step_below_ratio = step_below_ua/step_nominal_ua
let step_above_ratio = step_above_ua/step_nominal_ua
let headroom_code = top_code
let headroom_freq_mhz = frequency[1]
let vds_minus_vdsat_v = headroom[1]
let vds_minus_vdsat_above_v = headroom[2]
* Offset that junction leakage leaves across the filter resistor at 125 C with hold low, since
* no other DC current flows there. The temperature is set after reset, which reloads the deck's own.
let leak_offset_hot_uv = vector(1)
alterparam code = $&top_code
reset
option temp = 125
op
let leak_offset_hot_uv[0] = (v(xvco.xbank.bank_filter) - v(xvco.xbank.bank_sum))*1e6
setplot const

foreach name leak_offset_hot_uv headroom_code headroom_freq_mhz vds_minus_vdsat_v vds_minus_vdsat_above_v vds_minus_vdsat_code110_v vpd_code110_v step_nominal_ua step_below_ua step_above_ua step_below_ratio step_above_ratio
  let value = $name
  echo "$name = $&value"
end
.endc
.end
