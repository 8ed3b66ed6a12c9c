Oscillator bands and tuning
.include header.spice
.include cells.spice

.param code=66 vc=0.9 vdiff=0
.param vcm_sense=0.9

* Supplies and block-bench stimulus
vdd vdd 0 {vdd}
vctrl vctrl 0 {vc}
vd vd 0 {vcm_sense+vdiff/2}
vf vf 0 {vcm_sense-vdiff/2}
iivr vdd ivr_band 10u
iigm vdd igm_band 10u
venable enable 0 {vdd}
vhold hold 0 0
vstep_up step_up 0 0
vstep_down step_down 0 0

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
let f_low = vector(32)
let f_mid = vector(32)
let f_high = vector(32)
let p_mid = vector(32)

* Sweep every coarse band with band[1:0] = 10
let coarse = 0
while coarse < 32
  let c = coarse*4+2
  alterparam code = $&c
  foreach cv 0.5 0.9 1.3
    alterparam vc = $cv
    reset
    tran 20p 30n 0 20p
    meas tran t_start when v(clk0)=0.9 rise=3
    meas tran t_stop when v(clk0)=0.9 rise=9
    let f_now = 6/(t_stop-t_start)/1e6
    echo "band$&coarse vctrl=$cv freq_mhz = $&f_now"
    if $cv = 0.5
      let f_low[coarse] = f_now
    end
    if $cv = 0.9
      let f_mid[coarse] = f_now
      meas tran supply avg i(vdd) from=10n to=30n
      let p_mid[coarse] = -supply*1e3*1.8
    end
    if $cv = 1.3
      let f_high[coarse] = f_now
    end
  end
  let coarse = coarse + 1
end

* Coverage and overlap of adjacent coarse bands
let coverage_low_mhz = vecmin(f_low)
let coverage_high_mhz = vecmax(f_high)
let overlap = (f_high[0,30] - f_low[1,31]) / f_low[1,31] * 100
let overlap_min_pct = vecmin(overlap)
let kvco = (f_high - f_low) / 0.8
let kvco_min_mhz_per_v = vecmin(kvco)
let kvco_max_mhz_per_v = vecmax(kvco)
print coverage_low_mhz coverage_high_mhz overlap_min_pct kvco_min_mhz_per_v kvco_max_mhz_per_v
print f_mid p_mid
.endc
.end
