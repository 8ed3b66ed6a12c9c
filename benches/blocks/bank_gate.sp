Ring sensitivity to the band bank's filtered gate
.include header.spice
.include cells.spice

.param code=66 vc=0.9 inject=0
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

* The filtered gate has no DC path but its resistor, so a few nA moved across that resistor
* shift the gate by a few mV from the operating point onward, with no settling in the run.
igate xvco.xbank.bank_sum xvco.xbank.bank_filter dc {inject}
iac xvco.xbank.bank_sum xvco.xbank.bank_filter dc 0 ac 0

* Kick the ring off its balanced point
.ic v(xvco.p0)=0 v(xvco.p4)=1.8

* Device bypass lets the band bank's filtered gate drift, so it stays off
.options bypass=0 method=trap

.control
set num_threads=1

* Levels of this corner
let supply = @vdd[dc]
let vcm_now = supply/2
let level = supply/2
set threshold = "$&level"
let step = 3n
let f_now = 0
let lock_code = 0
let f_probe = vector(2)
let gate_probe = vector(2)
let vpd_probe = vector(2)
alterparam vc = $&vcm_now

foreach target 600 800
  setplot const

  * Search band[6:2] from the top bit at vcm, band[1:0] = 10, as the control logic does
  let coarse = 0
  let bit = 16
  while bit >= 1
    let trial = coarse + bit
    let c = trial*4+2
    alterparam code = $&c
    alterparam inject = 0
    reset
    tran 20p 30n 0 20p
    meas tran t_start when v(clk0)=$threshold rise=3
    meas tran t_stop when v(clk0)=$threshold rise=9
    let f_now = 6/(t_stop-t_start)/1e6
    if f_now < $target
      let coarse = trial
    end
    let bit = bit/2
  end
  setplot const
  let lock_code = coarse*4+2
  alterparam code = $&lock_code

  * Move the gate down and up across its resistor
  let k = 0
  while k < 2
    let i_now = (2*k-1)*step
    alterparam inject = $&i_now
    reset
    tran 20p 50n 0 20p
    meas tran t_start when v(clk0)=$threshold rise=4
    meas tran t_stop when v(clk0)=$threshold rise=24
    meas tran gate_level avg v(xvco.xbank.bank_filter) from=10n to=50n
    meas tran vpd_level avg v(xvco.vpd) from=10n to=50n
    let f_probe[k] = 20/(t_stop-t_start)/1e6
    let gate_probe[k] = gate_level
    let vpd_probe[k] = vpd_level
    let k = k + 1
  end
  setplot const
  let sensitivity = (f_probe[1]-f_probe[0])/(gate_probe[1]-gate_probe[0])/1000
  let vpd_gain = (vpd_probe[1]-vpd_probe[0])/(gate_probe[1]-gate_probe[0])
  let gate_step_mv = (gate_probe[1]-gate_probe[0])*1000
  let f_lock = (f_probe[1]+f_probe[0])/2
  echo "lock_code_$target = $&lock_code"
  echo "freq_mhz_$target = $&f_lock"
  echo "gate_step_mv_$target = $&gate_step_mv"
  echo "vpd_per_gate_$target = $&vpd_gain"
  echo "gate_mhz_per_mv_$target = $&sensitivity"
end

* Gate voltage against a current across the filter resistor, normalised to its low-frequency value:
* a noise transfer read above the corner sees the gate sensitivity times this
alterparam inject = 0
reset
op
alter iac acmag = 1
ac dec 20 1k 100meg
let gate_transfer = mag(v(xvco.xbank.bank_filter))/mag(v(xvco.xbank.bank_filter)[0])
meas ac gate_corner_hz when gate_transfer=0.7071 fall=1
meas ac gate_transfer_1m find gate_transfer at=1e6
meas ac gate_transfer_5m find gate_transfer at=5e6
let gate_resistance_kohm = mag(v(xvco.xbank.bank_filter)[0])/1000
let vpd_per_gate_op = mag(v(xvco.vpd)[0])/mag(v(xvco.xbank.bank_filter)[0])
echo "vpd_per_gate_op = $&vpd_per_gate_op"
echo "gate_resistance_kohm = $&gate_resistance_kohm"
echo "gate_corner_hz = $&gate_corner_hz"
echo "gate_transfer_1m = $&gate_transfer_1m"
echo "gate_transfer_5m = $&gate_transfer_5m"
.endc
.end
