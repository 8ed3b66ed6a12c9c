Oscillator power split and disable
.include header.spice
.include cells.spice

.param code=46 vc=0.9 on=1
.param vcm={vdd/2}

* Separate supplies for the core (header, tune, bank), the phase buffers and the bias block
vcore vdd_core 0 {vdd}
vbuffers vdd_buffers 0 {vdd}
vctrl vctrl 0 {vc}
vd vd 0 {vcm}
vf vf 0 {vcm}
vbias vdd_bias 0 {vdd}
venable enable_drive 0 {vdd*on}
renable enable_drive enable 300
vhold hold 0 0
vstep_up step_up 0 0
vstep_down step_down 0 0

* Band references from the bias block, whose other outputs drive diode loads
xbias enable vcm vcm_low vcm_high icp ivr_band igm_band isense iamp_d iamp_f vdd_bias 0 bias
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

* The cells of the vco subcircuit, wired as there
xheader step_up step_down enable vddr vdd_core 0 supply_header
xtune vctrl vd vf igm_band vpd vddr 0 vco_tune
xbank band6 band5 band4 band3 band2 band1 band0 ivr_band igm_band enable hold vpd vdd_core 0 band_bank
xring vpd p0 p1 p2 p3 p4 p5 p6 p7 vddr 0 vco_ring
xbuffer0 p0 clk0 vdd_buffers 0 phase_buffer
xbuffer1 p1 clk1 vdd_buffers 0 phase_buffer
xbuffer2 p2 clk2 vdd_buffers 0 phase_buffer
xbuffer3 p3 clk3 vdd_buffers 0 phase_buffer
xbuffer4 p4 clk4 vdd_buffers 0 phase_buffer
xbuffer5 p5 clk5 vdd_buffers 0 phase_buffer
xbuffer6 p6 clk6 vdd_buffers 0 phase_buffer
xbuffer7 p7 clk7 vdd_buffers 0 phase_buffer
xbuffer_div p0 clk_div vdd_buffers 0 phase_buffer
xdummy1 p1 vdd_buffers 0 phase_dummy
xdummy2 p2 vdd_buffers 0 phase_dummy
xdummy3 p3 vdd_buffers 0 phase_dummy
xdummy4 p4 vdd_buffers 0 phase_dummy
xdummy5 p5 vdd_buffers 0 phase_dummy
xdummy6 p6 vdd_buffers 0 phase_dummy
xdummy7 p7 vdd_buffers 0 phase_dummy
cw_vpd vpd 0 6f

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

.ic v(p0)=0 v(p4)=1.8

* Device bypass lets the band bank's filtered gate drift, so it stays off
.options bypass=0 method=trap

.control
set num_threads=1
let supply = @vcore[dc]
let vcm_now = supply/2
let level = supply/2
set threshold = "$&level"
alterparam vc = $&vcm_now

* Search band[6:2] from the top bit at vcm for 800 MHz, band[1:0] = 10
let coarse = 0
let bit = 16
while bit >= 1
  let trial = coarse + bit
  let c = trial*4+2
  alterparam code = $&c
  reset
  tran 20p 30n 0 20p
  meas tran t_start when v(clk0)=$threshold rise=3
  meas tran t_stop when v(clk0)=$threshold rise=9
  let f_now = 6/(t_stop-t_start)/1e6
  if f_now < 800
    let coarse = trial
  end
  let bit = bit/2
end
setplot const
let lock_code = coarse*4+2
alterparam code = $&lock_code
echo "power_code = $&lock_code"

* Run enabled at that band
alterparam on = 1
reset
tran 20p 30n 0 20p
meas tran core avg i(vcore) from=10n to=30n
meas tran buffers avg i(vbuffers) from=10n to=30n
meas tran t_start when v(clk0)=$threshold rise=5
meas tran t_stop when v(clk0)=$threshold rise=20
let freq_mhz = 15/(t_stop-t_start)/1e6
let core_mw = -core*1e3*supply
let buffers_mw = -buffers*1e3*supply
echo "freq_mhz = $&freq_mhz"
echo "core_mw = $&core_mw"
echo "buffers_mw = $&buffers_mw"

* Run disabled long enough for the ring rail to discharge
alterparam on = 0
reset
tran 100p 300n 0 100p
meas tran core avg i(vcore) from=250n to=300n
meas tran buffers avg i(vbuffers) from=250n to=300n
meas tran swing pp v(p0) from=250n to=300n
meas tran rail avg v(vddr) from=250n to=300n
let disabled_core_uw = -core*1e6*supply
let disabled_buffers_uw = -buffers*1e6*supply
echo "disabled_core_uw = $&disabled_core_uw"
echo "disabled_buffers_uw = $&disabled_buffers_uw"
echo "disabled_ring_swing_v = $&swing"
echo "disabled_vddr_v = $&rail"
.endc
.end
