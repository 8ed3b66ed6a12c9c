trim chord against small-signal slope, sense amplifiers and tune pair
.include header.spice
.include cells.spice

.param code=15 range=0 offset=0 short=0 held=0 rheld=1e15 level=0.9
.param drop=0.048 band=38 vc=0.93
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* supplies, vddr one header drop (about 48 mV) below vdd and moved by the trim step
vsupply vdd 0 {vdd}
vring vddr 0 dc {vdd-drop+offset} ac 1
vground vss 0 0

* bias currents and controls
isense vdd isense 10u
iampf vdd iamp_f 10u
iampd vdd iamp_d 10u
vshort sense_short 0 {vdd*short}
vhold sense_hold 0 {vdd*held}
vtrim3 trim3 0 {vdd*b3}
vtrim2 trim2 0 {vdd*b2}
vtrim1 trim1 0 {vdd*b1}
vtrim0 trim0 0 {vdd*b0}
vrange trim_range 0 {vdd*range}

* held vn_avg, a source switched in through rheld in place of C_avg's charge
rheld vn_avg held_source {rheld}
vheld held_source 0 {level}

xsense sense_short sense_hold isense vn vn_avg vddr vdd vss supply_sense
xampf vn vn_avg iamp_f trim3 trim2 trim1 trim0 trim_range vf vdd vss sense_amp
xampd vn_avg vn iamp_d trim3 trim2 trim1 trim0 trim_range vd vdd vss sense_amp
cw_vd vd vss 10f
cw_vf vf vss 10f

* tune path at the tt lock point for 800 MHz (band 38, vctrl 0.93 V)
* Its master sits on a fixed middle level, so that only vd - vf moves the pair.
vtune_ring vddr_tune 0 {vdd-drop}
vctrl vctrl 0 {vc}
iivr vdd ivr_band 10u
iigm vdd igm_band 10u
venable enable 0 {vdd}
vbank_hold hold 0 0
vb6 band6 0 {vdd*(floor(band/64)-2*floor(band/128))}
vb5 band5 0 {vdd*(floor(band/32)-2*floor(band/64))}
vb4 band4 0 {vdd*(floor(band/16)-2*floor(band/32))}
vb3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 band0 0 {vdd*(band-2*floor(band/2))}
xtune vctrl vd vf igm_band vpd vddr_tune vss vco_tune
xbank band6 band5 band4 band3 band2 band1 band0 ivr_band igm_band enable hold vpd vdd vss band_bank
cw_vpd vpd vss 16f

* Start the amplifiers near their level, and resolve microvolt differences for the slopes. Without the
* nodeset one operating point at these tolerances settled with vd above 6 V.
.nodeset v(vd)=0.9 v(vf)=0.9
.options reltol=1e-6 vntol=1e-10 abstol=1e-15

.control
set noaskquit

* results live in the const plot, since every analysis opens a new plot
setplot const
let kept = vector(3)
let ripple = vector(2)
let worst_amp_pct = 0
let worst_pair_pct = 0
let worst_chain_pct = 0
let failures = 0

foreach r 0 1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam range=$r
  alterparam code=$c

  * level that sense_hold holds, taken with sense_short closed
  alterparam short=1
  alterparam held=0
  alterparam rheld=1e15
  reset
  op
  let kept[0] = v(vn_avg)
  let kept[1] = v(vn) - v(vn_avg)
  let kept[2] = v(vddr)

  * slope that the ripple sees, short open and hold released, at 1 MHz
  alterparam short=0
  reset
  ac lin 1 1meg 1meg
  let ripple[0] = mag((v(vd) - v(vf))/(v(vn) - v(vn_avg)))

  * hold vn_avg at that level, check the held slope at 1 MHz
  setplot const
  let level_now = kept[0]
  let low = kept[2] - 0.036
  let high = kept[2] + 0.036
  alterparam held=1
  alterparam rheld=1
  alterparam level=$&level_now
  reset
  ac lin 1 1meg 1meg
  let ripple[1] = mag((v(vd) - v(vf))/(v(vn) - v(vn_avg)))

  * sweep vddr over the trim's step in 2 mV steps, each point from the last
  reset
  save all @m.xtune.xmps.msky130_fd_pr__pfet_01v8_lvt[id] @m.xtune.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
  save @m.xampf.xm11.msky130_fd_pr__nfet_01v8_lvt[id] @m.xampf.xm12.msky130_fd_pr__nfet_01v8_lvt[id]
  save @m.xtune.xmd.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xtune.xmd.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  dc vring $&low $&high 0.002

  * chords over the ends, slopes over the two points beside the middle
  let input = v(vn) - v(vn_avg)
  let output = v(vd) - v(vf)
  let pair = @m.xtune.xmps.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xtune.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
  let inner = @m.xampf.xm12.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xampf.xm11.msky130_fd_pr__nfet_01v8_lvt[id]
  let margin = @m.xtune.xmd.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xtune.xmd.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let points = length(input)
  let amp_chord = (output[36] - output[0])/(input[36] - input[0])
  let amp_slope = (output[19] - output[17])/(input[19] - input[17])
  let amp_slope_1m = ripple[0]
  let amp_held_1m = ripple[1]
  let amp_pct = 100*(amp_chord/amp_slope_1m - 1)
  let input_pair_pct = 100*((inner[36] - inner[0])/(inner[19] - inner[17])*(input[19] - input[17])/(input[36] - input[0]) - 1)
  let swing_mv = 1e3*(output[36] - output[0])
  let pair_chord_us = 1e6*(pair[36] - pair[0])/(output[36] - output[0])
  let pair_slope_us = 1e6*(pair[19] - pair[17])/(output[19] - output[17])
  let pair_pct = 100*(pair_chord_us/pair_slope_us - 1)
  let chain_pct = 100*((1 + amp_pct/100)*(1 + pair_pct/100) - 1)
  let vd_mid = v(vd)[18]
  let vd_margin_mv = 1e3*vecmin(margin)
  let held_offset_uv = 1e6*kept[1]

  * flag a false solution: a short sweep, vd above the rail, or a held or swept slope off the ripple's
  let off_held = abs(amp_held_1m/amp_slope_1m - 1)
  let off_swept = abs(amp_slope/amp_slope_1m - 1)
  let bad = (points ne 37) | (vecmax(v(vd)) gt vecmax(v(vdd)) + 0.05) | (off_held gt 0.01) | (off_swept gt 0.01)
  if bad
    let failures = failures + 1
    echo "range $r code $c: false operating point, left out of the worst figures"
  else
    if abs(amp_pct) > abs(worst_amp_pct)
      let worst_amp_pct = amp_pct
    end
    if abs(pair_pct) > abs(worst_pair_pct)
      let worst_pair_pct = pair_pct
    end
    if abs(chain_pct) > abs(worst_chain_pct)
      let worst_chain_pct = chain_pct
    end
  end

  * every figure at codes 0, 8 and 15, the ratios at the others
  if ($c = 0) | ($c = 8) | ($c = 15)
    echo "range = $r code = $c"
    foreach name held_offset_uv vd_mid swing_mv amp_chord amp_slope amp_slope_1m amp_pct input_pair_pct pair_chord_us pair_slope_us pair_pct vd_margin_mv chain_pct
      let value = $name
      echo "  $name = $&value"
    end
  else
    echo "range $r code $c amp_pct = $&amp_pct pair_pct = $&pair_pct chain_pct = $&chain_pct vd_margin_mv = $&vd_margin_mv"
  end
end
end

echo "worst_amp_pct = $&worst_amp_pct"
echo "worst_pair_pct = $&worst_pair_pct"
echo "worst_chain_pct = $&worst_chain_pct"
echo "failures = $&failures"
.endc
.end
