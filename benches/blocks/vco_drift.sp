Oscillator temperature drift at vcm
.include header.spice
.include cells.spice

.param code=50 vc=0.9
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

* Guide the bias string, whose poly body expression overflowed in the operating point at ss
.nodeset v(vcm)={vdd/2} v(xbias.vr_sense)={vdd/2} v(xbias.vr_resistor1)={0.375*vdd}
.nodeset v(xbias.vr_resistor2)={0.25*vdd} v(xbias.vr_resistor3)={0.125*vdd}

* Device bypass lets the band bank's filtered gate drift, so it stays off
.options bypass=0 method=trap

.control
set num_threads=1
let vcm_now = @vdd[dc]/2
let level = @vdd[dc]/2
set threshold = "$&level"

* Search band[6:2] from the top bit at vcm and 27 C, band[1:0] = 10
let coarse = 0
let bit = 16
while bit >= 1
  let trial = coarse + bit
  let c = trial*4+2
  alterparam code = $&c
  alterparam vc = $&vcm_now
  reset
  option temp = 27
  tran 20p 30n 0 20p
  meas tran t_start when v(clk0)=$threshold rise=3
  meas tran t_stop when v(clk0)=$threshold rise=9
  let f_now = 6/(t_stop-t_start)/1e6
  echo "search coarse=$&trial freq_mhz = $&f_now"
  if f_now < 800
    let coarse = trial
  end
  let bit = bit/2
end
setplot const
let lock_code = coarse*4+2
alterparam code = $&lock_code
echo "drift_code = $&lock_code"

* Step the temperature at that band
let temperatures = vector(3)
let temperatures[0] = -40
let temperatures[1] = 27
let temperatures[2] = 125
let freq = vector(3)
let k = 0
while k < 3
  let t_now = temperatures[k]
  reset
  option temp = $&t_now
  tran 20p 30n 0 20p
  meas tran t_start when v(clk0)=$threshold rise=4
  meas tran t_stop when v(clk0)=$threshold rise=12
  let freq[k] = 8/(t_stop-t_start)/1e6
  let f_now = freq[k]
  echo "freq_mhz temp=$&t_now = $&f_now"
  let k = k + 1
end
let drift_cold_pct = (freq[0]/freq[1]-1)*100
let drift_hot_pct = (freq[2]/freq[1]-1)*100
echo "drift_cold_pct = $&drift_cold_pct"
echo "drift_hot_pct = $&drift_hot_pct"
.endc
.end
