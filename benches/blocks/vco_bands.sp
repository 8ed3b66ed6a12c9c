Oscillator bands and tuning
.include header.spice
.include cells.spice

.param code=66 vc=0.9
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

.control
set num_threads=1

* Control window and clock threshold of this corner
let supply = @vdd[dc]
let window = vector(3)
let window[0] = 0.5
let window[1] = supply/2
let window[2] = supply-0.5
let half_window = supply/2-0.5
let level = supply/2
set threshold = "$&level"

let f_low = vector(32)
let f_mid = vector(32)
let f_high = vector(32)
let p_mid = vector(32)
let f_now = 0
let top_band_mhz = 0

* Sweep every coarse band with band[1:0] = 10, then the top code at the top of the window
let coarse = 0
while coarse < 33
  let c = coarse*4+2
  let first = 0
  if coarse = 32
    let c = 127
    let first = 2
  end
  alterparam code = $&c
  let k = first
  while k < 3
    let v_now = window[k]
    alterparam vc = $&v_now
    reset
    tran 20p 30n 0 20p

    * Count rising edges first, so that a stopped ring reads 0 MHz instead of a failed meas
    let above = v(clk0) gt $threshold
    let last = length(above)-1
    let before_last = last-1
    let rises = (above[1,$&last] - above[0,$&before_last]) gt 0.5
    let edge_count = mean(rises)*length(rises)
    let f_now = 0
    if edge_count >= 10
      meas tran t_start when v(clk0)=$threshold rise=3
      meas tran t_stop when v(clk0)=$threshold rise=9
      let f_now = 6/(t_stop-t_start)/1e6
    end
    if coarse < 32
      echo "band$&coarse vctrl=$&v_now freq_mhz = $&f_now"
      if k = 0
        let f_low[coarse] = f_now
      end
      if k = 1
        let f_mid[coarse] = f_now
        meas tran supply_current avg i(vdd) from=10n to=30n
        let p_mid[coarse] = -supply_current*1e3*supply
      end
      if k = 2
        let f_high[coarse] = f_now
      end
    else
      let top_band_mhz = f_now
    end
    let k = k + 1
  end
  let coarse = coarse + 1
end

* Coverage of the window
let coverage_low_mhz = f_low[0]
let coverage_high_mhz = vecmax(f_high)

* Overlap of adjacent coarse bands, over all of them and over those that reach into 600 to 800 MHz
let overlap_all_min_pct = 1000
let overlap_min_pct = 1000
let pair = 0
while pair < 31
  let upper = pair + 1
  let overlap_now = 1000
  if f_low[upper] > 0
    let overlap_now = (f_high[pair] - f_low[upper])/f_low[upper]*100
  end
  if overlap_now < overlap_all_min_pct
    let overlap_all_min_pct = overlap_now
  end
  if f_high[pair] >= 600
    if f_low[upper] <= 800
      if overlap_now < overlap_min_pct
        let overlap_min_pct = overlap_now
      end
    end
  end
  if pair = 7
    let overlap_carry_31_32_pct = overlap_now
  end
  if pair = 15
    let overlap_carry_63_64_pct = overlap_now
  end
  let pair = pair + 1
end

* Kvco at the lock point of every N, from the band that the search keeps and a parabola through the
* three points of the window; a lock point that the band cannot reach reads 0
let kvco_min_mhz_per_v = 1000
let kvco_max_mhz_per_v = 0
foreach target 600 650 700 750 800
  let chosen = 0
  let coarse = 0
  while coarse < 32
    if f_mid[coarse] < $target
      let chosen = coarse
    end
    let coarse = coarse + 1
  end
  let slope = (f_high[chosen] - f_low[chosen])/(2*half_window)
  let curve = (f_high[chosen] - 2*f_mid[chosen] + f_low[chosen])/(2*half_window*half_window)
  let offset = $target - f_mid[chosen]
  let kvco_now = 0
  if f_high[chosen] >= $target
    if f_low[chosen] > 0
      let x = offset/slope
      if abs(curve) > 1e-6
        let x = (sqrt(slope*slope + 4*curve*offset) - slope)/(2*curve)
      end
      let kvco_now = slope + 2*curve*x
    end
  end
  let lock_code = chosen*4+2
  echo "lock_code_$target = $&lock_code"
  echo "kvco_$target = $&kvco_now"
  if $target = 600
    let kvco_600_mhz_per_v = kvco_now
  end
  if $target = 800
    let kvco_800_mhz_per_v = kvco_now
  end
  if kvco_now < kvco_min_mhz_per_v
    let kvco_min_mhz_per_v = kvco_now
  end
  if kvco_now > kvco_max_mhz_per_v
    let kvco_max_mhz_per_v = kvco_now
  end
end

foreach name kvco_600_mhz_per_v kvco_800_mhz_per_v kvco_min_mhz_per_v kvco_max_mhz_per_v coverage_low_mhz coverage_high_mhz overlap_min_pct overlap_all_min_pct overlap_carry_31_32_pct overlap_carry_63_64_pct top_band_mhz
  let value = $name
  echo "$name = $&value"
end
print f_mid p_mid
.endc
.end
