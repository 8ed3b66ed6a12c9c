* PLL analog core

.subckt pll_core ref_clk enable hold hold_sel1 hold_sel0 step_up step_down sense_short sense_hold
+ band6 band5 band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0 trim_range
+ cp5 cp4 cp3 cp2 cp1 cp0 n4 n3 n2 n1 n0
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 div_clk vctrl_high vctrl_low vdd vss

* bias and references
xbias enable vcm vcm_low vcm_high icp ivr_band igm_band isense iamp_d iamp_f vdd vss bias

* oscillator with header, tune, band bank and phase buffers
xvco vctrl vd vf ivr_band igm_band band6 band5 band4 band3 band2 band1 band0 step_up step_down enable hold
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk_div vddr vdd vss vco

* supply-noise sensing and compensation amplifiers
xsense sense_short sense_hold isense vn vn_avg vddr vdd vss supply_sense
xampf vn vn_avg iamp_f trim3 trim2 trim1 trim0 trim_range vf vdd vss sense_amp
xampd vn_avg vn iamp_d trim3 trim2 trim1 trim0 trim_range vd vdd vss sense_amp

* feedback divider
xdiv clk_div n4 n3 n2 n1 n0 div_clk vdd vss divider

* detector, pump, filter and window monitor
xpfd ref_clk div_clk up upb dn dnb vdd vss pfd
xcp up upb dn dnb cp5 cp4 cp3 cp2 cp1 cp0 enable icp vctrl vdd vss charge_pump
xfilter hold hold_sel1 hold_sel0 vcm vcm_low vcm_high vctrl vdd vss loop_filter
xmonitor ref_clk vctrl vctrl_high vctrl_low vdd vss vctrl_monitor

* estimated wire loads between blocks, about 0.1 fF per um of metal
cw_ref_clk ref_clk vss 30f
cw_div_clk div_clk vss 25f
cw_vctrl vctrl vss 30f
cw_vcm vcm vss 20f
cw_vcm_low vcm_low vss 20f
cw_vcm_high vcm_high vss 20f
cw_icp icp vss 20f
cw_ivr_band ivr_band vss 25f
cw_igm_band igm_band vss 25f
cw_isense isense vss 15f
cw_iamp_d iamp_d vss 15f
cw_iamp_f iamp_f vss 15f
cw_vn vn vss 10f
cw_vn_avg vn_avg vss 10f
cw_vd vd vss 15f
cw_vf vf vss 15f
cw_vddr vddr vss 20f
cw_up up vss 5f
cw_upb upb vss 5f
cw_dn dn vss 5f
cw_dnb dnb vss 5f
.ends pll_core
