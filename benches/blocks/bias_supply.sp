Ring sensitivity to the bias block's supply alone
.include header.spice
.include cells.spice

.param code=66 ripple=0

* Ring on a clean supply, bias on its own supply with the ripple
vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd+ripple}
venable enable 0 {vdd}
vhold hold 0 0
vstep_up step_up 0 0
vstep_down step_down 0 0
vd vd 0 {0.52*vdd}
vf vf 0 {0.52*vdd}

* Band code bits
vb6 band6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vb5 band5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vb4 band4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb3 band3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 band2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 band0 0 {vdd*(code-2*floor(code/2))}

xbias enable vcm vcm_low vcm_high icp ivr_band igm_band isense iamp_d iamp_f vdd_bias 0 bias

* vctrl rests on the loop filter's capacitors with the hold gate open, as in lock with the pump idle
vhold_sel1 hold_sel1 0 0
vhold_sel0 hold_sel0 0 0
xfilter hold hold_sel1 hold_sel0 vcm vcm_low vcm_high vctrl vdd 0 loop_filter
vm_ivr ivr_band ivr_ring 0
vm_igm igm_band igm_ring 0
xvco vctrl vd vf ivr_ring igm_ring band6 band5 band4 band3 band2 band1 band0 step_up step_down enable hold
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk_div vddr vdd 0 vco

* Bias outputs that the ring does not use, into their own diodes
vm_icp icp icp_diode 0
xd_icp icp_diode icp_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_isense isense isense 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_iamp_d iamp_d iamp_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_iamp_f iamp_f iamp_f 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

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

* Start vctrl and the filter's zero at mid-supply
.ic v(vctrl)={vdd/2} v(xfilter.zero)={vdd/2}

* Steer the V/R string off the overflow of its xhigh_po body at ff
.nodeset v(vcm)={vdd/2} v(xbias.vr_sense)={vdd/2} v(xbias.vr_resistor1)={0.375*vdd}
.nodeset v(xbias.vr_resistor2)={0.25*vdd} v(xbias.vr_resistor3)={0.125*vdd}

* Device bypass lets the band bank's filtered gate drift, so it stays off
.options bypass=0

.control
set num_threads=1

* Search band[6:2] at vctrl = vcm with band[1:0] = 10
let coarse = 0
let bit = 16
while bit >= 1
  let trial = coarse + bit
  let c = trial*4+2
  alterparam code = $&c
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

* Ring frequency and bias currents with the bias supply 20 mV low, level and high
let f_bias = vector(3)
let ivr_level = vector(3)
let igm_level = vector(3)
let icp_level = vector(3)
let supply = vector(2)
let vctrl_level = vector(3)
let k = 0
while k < 3
  let r_now = 0.02*k-0.02
  alterparam ripple = $&r_now
  reset
  tran 20p 60n 0 20p
  meas tran t_start when v(clk0)=0.9 rise=5
  meas tran t_stop when v(clk0)=0.9 rise=35
  meas tran ivr_now avg i(vm_ivr) from=10n to=60n
  meas tran igm_now avg i(vm_igm) from=10n to=60n
  meas tran icp_now avg i(vm_icp) from=10n to=60n
  meas tran supply_now avg v(vdd) from=10n to=60n
  meas tran vctrl_now avg v(vctrl) from=10n to=60n
  let f_bias[k] = 30/(t_stop-t_start)/1e6
  let ivr_level[k] = abs(ivr_now)
  let igm_level[k] = abs(igm_now)
  let icp_level[k] = abs(icp_now)
  let supply[0] = supply_now
  let vctrl_level[k] = vctrl_now
  let k = k + 1
end
setplot const

* Sensitivities in %/% of the bias supply
let span = 0.04/supply[0]
let ring_pct_per_pct = (f_bias[2]-f_bias[0])/f_bias[1]/span
let ivr_band_pct_per_pct = (ivr_level[2]-ivr_level[0])/ivr_level[1]/span
let igm_band_pct_per_pct = (igm_level[2]-igm_level[0])/igm_level[1]/span
let icp_pct_per_pct = (icp_level[2]-icp_level[0])/icp_level[1]/span
let freq_mhz = f_bias[1]
let vctrl_mv_per_pct = (vctrl_level[2]-vctrl_level[0])*1000/(span*100)
let vctrl_mv = vctrl_level[1]*1000
foreach name lock_code freq_mhz vctrl_mv ring_pct_per_pct ivr_band_pct_per_pct igm_band_pct_per_pct icp_pct_per_pct vctrl_mv_per_pct
  let value = $name
  echo "$name = $&value"
end
.endc
.end
