* Oscillator with header, tune, bank and phase buffers
.subckt vco vctrl vd vf ivr_band igm_band band6 band5 band4 band3 band2 band1 band0 step_up step_down enable hold
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk_div vddr vdd vss

xheader step_up step_down enable vddr vdd vss supply_header
xtune vctrl vd vf igm_band vpd vddr vss vco_tune
xbank band6 band5 band4 band3 band2 band1 band0 ivr_band igm_band enable hold vpd vdd vss band_bank
xring vpd p0 p1 p2 p3 p4 p5 p6 p7 vddr vss vco_ring

* Phase buffers on vdd
xbuffer0 p0 clk0 vdd vss phase_buffer
xbuffer1 p1 clk1 vdd vss phase_buffer
xbuffer2 p2 clk2 vdd vss phase_buffer
xbuffer3 p3 clk3 vdd vss phase_buffer
xbuffer4 p4 clk4 vdd vss phase_buffer
xbuffer5 p5 clk5 vdd vss phase_buffer
xbuffer6 p6 clk6 vdd vss phase_buffer
xbuffer7 p7 clk7 vdd vss phase_buffer
xbuffer_div p0 clk_div vdd vss phase_buffer

* Dummy inputs match the divider tap on p0
xdummy1 p1 vdd vss phase_dummy
xdummy2 p2 vdd vss phase_dummy
xdummy3 p3 vdd vss phase_dummy
xdummy4 p4 vdd vss phase_dummy
xdummy5 p5 vdd vss phase_dummy
xdummy6 p6 vdd vss phase_dummy
xdummy7 p7 vdd vss phase_dummy

* Wire loads, about 0.1 fF per um
* vpd runs about 60 um from the tune and bank to the ring
cw_vpd vpd vss 6f
* vctrl, vd and vf each run about 100 um from the loop filter and sense amplifiers
cw_vctrl vctrl vss 10f
cw_vd vd vss 10f
cw_vf vf vss 10f
* bias lines about 150 um from the bias block
cw_ivr_band ivr_band vss 15f
cw_igm_band igm_band vss 15f
.ends
