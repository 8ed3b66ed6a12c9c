* Behavioural phase detector stand-in
* Two set-on-edge flops and a reset after 300 ps.
.subckt pfd ref fb up upb dn dnb vdd vss
ain [ref fb] [dref dfb] clock_in
.model clock_in adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
ahigh high pullup
.model pullup d_pullup
aup high dref lowset reset qup qupb flop
adn high dfb lowset reset qdn qdnb flop
alow lowset pulldown
.model pulldown d_pulldown
.model flop d_dff(clk_delay=1e-11 set_delay=1e-11 reset_delay=1e-11 rise_delay=1e-11 fall_delay=1e-11)
aand [qup qdn] reset resetgate
.model resetgate d_and(rise_delay=3e-10 fall_delay=1e-11)
aout [qup qupb qdn qdnb] [up upb dn dnb] levels
.model levels dac_bridge(out_low=0 out_high=1.8 t_rise=3e-11 t_fall=3e-11)
.ends pfd
