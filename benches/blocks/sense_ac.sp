sensing chain gain, levels and trim law from vddr to vd - vf
.include header.spice
.include cells.spice

.param code=15 range=0
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* supplies, with vddr one header drop below vdd
vsupply vdd 0 {vdd}
vring vddr 0 dc {vdd-0.03} ac 1
vground vss 0 0

* bias currents and controls
isense vdd isense 10u
iampf vdd iamp_f 10u
iampd vdd iamp_d 10u
vshort sense_short 0 0
vhold sense_hold 0 0
vtrim3 trim3 0 {vdd*b3}
vtrim2 trim2 0 {vdd*b2}
vtrim1 trim1 0 {vdd*b1}
vtrim0 trim0 0 {vdd*b0}
vrange trim_range 0 {vdd*range}

xsense sense_short sense_hold isense vn vn_avg vddr vdd vss supply_sense
xampf vn vn_avg iamp_f trim3 trim2 trim1 trim0 trim_range vf vdd vss sense_amp
xampd vn_avg vn iamp_d trim3 trim2 trim1 trim0 trim_range vd vdd vss sense_amp

* load each output with the tune pair's gate, about 30 fF
xloadf vf vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1 m=1
xloadd vd vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1 m=1

.control
set noaskquit

* sweep the trim law at 1 MHz in both ranges, gain of one amplifier
foreach r 0 1
  alterparam range=$r
  set previous = 0
  set step_max = 0
  set step_min = 10
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam code=$c
    reset
    ac lin 1 1meg 1meg
    let a = mag((v(vd) - v(vf))/(v(vn) - v(vn_avg)))/2
    echo "amp_gain_range{$r}_code$c = $&a"
    if $c > 0
      let step = a - $previous
      if step > $step_max
        set step_max = "$&step"
      end
      if step < $step_min
        set step_min = "$&step"
      end
    end
    set previous = "$&a"
  end
  echo "gain_step_max_range$r = $step_max"
  echo "gain_step_min_range$r = $step_min"
end

* full response at three codes in each range
foreach r 0 1
foreach c 0 8 15
  alterparam range=$r
  alterparam code=$c
  reset

  * levels and power, the three 10 uA references included
  op
  let vn_dc = v(vn)
  let vn_avg_dc = v(vn_avg)
  let vf_dc = v(vf)
  let vd_dc = v(vd)
  let power_mw = -1e3*(v(vdd)*i(vsupply) + v(vddr)*i(vring)) + 1e3*v(vdd)*30e-6
  echo "range = $r code = $c"
  print vn_dc vn_avg_dc vf_dc vd_dc power_mw

  * gain from vddr, high-pass corner, flatness and phase
  ac dec 40 100 2g
  let g = v(vd) - v(vf)
  let gm = mag(g)
  let gp = 180/pi*cph(g)
  meas ac gain_1k find gm at=1k
  meas ac gain_200k find gm at=200k
  meas ac gain_1m find gm at=1meg
  meas ac gain_5m find gm at=5meg
  meas ac gain_100m find gm at=100meg
  meas ac phase_200k_deg find gp at=200k
  meas ac phase_5m_deg find gp at=5meg
  let half = gain_1m/sqrt(2)
  meas ac corner_hz when gm=half rise=1
  meas ac top_hz when gm=half fall=last
  let flat_200k_pct = 100*(gain_200k/gain_1m - 1)
  let flat_5m_pct = 100*(gain_5m/gain_1m - 1)

  * split the delay at 5 MHz between divider and amplifiers
  let ratio = mag(v(vn))
  meas ac vn_ratio_1m find ratio at=1meg
  meas ac vn_ratio_100m find ratio at=100meg
  let amp = (v(vd) - v(vf))/(v(vn) - v(vn_avg))
  let amp_phase = 180/pi*cph(amp)
  let sense_phase = 180/pi*cph(v(vn) - v(vn_avg))
  meas ac amp_phase_5m find amp_phase at=5meg
  meas ac sense_phase_5m find sense_phase at=5meg
  let amp_delay_ns = -amp_phase_5m/360/5e6*1e9
  let sense_delay_ns = -(sense_phase_5m - 180/pi*corner_hz/5e6)/360/5e6*1e9
  let delay_ns = -(phase_5m_deg - 180/pi*corner_hz/5e6)/360/5e6*1e9
  print flat_200k_pct flat_5m_pct amp_delay_ns sense_delay_ns delay_ns
end
end
.endc
.end
