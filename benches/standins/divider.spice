* Behavioural divider stand-in
* Fixed division by 16; the n inputs are ignored.
.subckt divider clk_in n4 n3 n2 n1 n0 div_clk vdd vss
aclock [clk_in] [clock] clock_in
.model clock_in adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
adivide clock divided divide16
.model divide16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
aout [divided] [div_clk] clock_out
.model clock_out dac_bridge(out_low=0 out_high=1.8 t_rise=5e-11 t_fall=5e-11)
.ends divider
