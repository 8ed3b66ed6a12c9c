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

setplot const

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
  let x = 0
  if f_high[chosen] >= $target
    if f_low[chosen] > 0
      if f_low[chosen] <= $target
        let x = offset/slope
        if abs(curve) > 1e-6
          let x = (sqrt(slope*slope + 4*curve*offset) - slope)/(2*curve)
        end
        let kvco_now = slope + 2*curve*x
      end
    end
  end
  let lock_code = chosen*4+2
  echo "lock_code_$target = $&lock_code"
  echo "kvco_$target = $&kvco_now"
  if $target = 600
    let kvco_600_mhz_per_v = kvco_now
    let lock_band_600 = chosen
    let lock_v_600 = window[1] + x
    let lock_found_600 = kvco_now gt 0
  end
  if $target = 800
    let kvco_800_mhz_per_v = kvco_now
    let lock_band_800 = chosen
    let lock_v_800 = window[1] + x
    let lock_found_800 = kvco_now gt 0
  end
  if kvco_now < kvco_min_mhz_per_v
    let kvco_min_mhz_per_v = kvco_now
  end
  if kvco_now > kvco_max_mhz_per_v
    let kvco_max_mhz_per_v = kvco_now
  end
end

* Tuning slope at the Kvco count's hold points against the lock point's, from chords of 0.1 V, at the
* bands for 600 and 800 MHz, and the pump code that the logic's count gives there
let hold_low = supply/2 - supply/6
let hold_high = supply/2 + supply/6
let chord = 0.05
let hold_points = vector(8)
let f_hold = vector(8)
foreach target 600 800
  let c = lock_band_$target*4+2
  let lock_v = lock_v_$target
  if lock_found_$target = 0
    let lock_v = window[1]
  end
  alterparam code = $&c
  let hold_points[0] = hold_low - chord
  let hold_points[1] = hold_low
  let hold_points[2] = hold_low + chord
  let hold_points[3] = lock_v - chord
  let hold_points[4] = lock_v + chord
  let hold_points[5] = hold_high - chord
  let hold_points[6] = hold_high
  let hold_points[7] = hold_high + chord
  let k = 0
  while k < 8
    let v_now = hold_points[k]
    alterparam vc = $&v_now
    reset
    tran 20p 30n 0 20p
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
    echo "slope_band$&c vctrl=$&v_now freq_mhz = $&f_now"
    let f_hold[k] = f_now
    let k = k + 1
  end
  setplot const
  let slope_lock = (f_hold[4] - f_hold[3])/(2*chord)
  let slope_hold_low = (f_hold[2] - f_hold[0])/(2*chord)
  let slope_hold_high = (f_hold[7] - f_hold[5])/(2*chord)
  let hold_ratio_low_$target = 0
  let hold_ratio_high_$target = 0
  if lock_found_$target > 0
    if slope_lock > 0
      let hold_ratio_low_$target = slope_hold_low/slope_lock
      let hold_ratio_high_$target = slope_hold_high/slope_lock
    end
  end
  echo "slope_lock_$target = $&slope_lock"
  echo "slope_hold_low_$target = $&slope_hold_low"
  echo "slope_hold_high_$target = $&slope_hold_high"

  * Counts of 512 reference cycles at N = 12 for 600 MHz and N = 16 for 800 MHz, divided as the logic does
  let divide_n = $target/50
  let count_low = floor(f_hold[1]*1e6/divide_n*512/50e6)
  let count_high = floor(f_hold[6]*1e6/divide_n*512/50e6)
  let delta = count_high - count_low
  let counted_code_$target = 64
  if delta > 0
    let counted_code_$target = floor((32*131 + delta)/(2*delta))
  end
  let count_kvco_$target = (f_hold[6] - f_hold[1])/(hold_high - hold_low)
  let count_fail_$target = ((count_low gt 512) + (count_high lt 512) + (counted_code_$target gt 63)) gt 0
  echo "count_low_$target = $&count_low"
  echo "count_high_$target = $&count_high"
end
let counted_code_n12 = counted_code_600
let counted_code_n16 = counted_code_800
let cal_fail_n12 = count_fail_600
let cal_fail_n16 = count_fail_800
let hold_ratio_min = hold_ratio_low_600
foreach ratio hold_ratio_high_600 hold_ratio_low_800 hold_ratio_high_800
  if $ratio < hold_ratio_min
    let hold_ratio_min = $ratio
  end
end

foreach name kvco_600_mhz_per_v kvco_800_mhz_per_v kvco_min_mhz_per_v kvco_max_mhz_per_v coverage_low_mhz coverage_high_mhz overlap_min_pct overlap_all_min_pct overlap_carry_31_32_pct overlap_carry_63_64_pct top_band_mhz hold_ratio_low_600 hold_ratio_high_600 hold_ratio_low_800 hold_ratio_high_800 hold_ratio_min count_kvco_600 count_kvco_800 counted_code_n12 counted_code_n16 cal_fail_n12 cal_fail_n16
  let value = $name
  echo "$name = $&value"
end
print f_mid p_mid
.endc
.end
