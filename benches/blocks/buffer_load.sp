phase buffer delay, edges and power at 800 MHz into 100 fF
.include header.spice
.include cells.spice

.param period=1.25n
.param edge=150p

* supplies, the buffer under test on its own
vsupply vdd 0 {vdd}
vbuffer vdd_buffer 0 {vdd}

* ring-like input edges through the source impedance, loaded by a matching first stage
vclock source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rsource source in 300
xbuffer in out vdd_buffer 0 phase_buffer

* phase select input and wiring, about 100 fF of MIM
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

tran 25p 12n

* delay and edges on the fourth cycle, power over four cycles
let vin = v(in) / $supply
let vout = v(out) / $supply
meas tran in_rise when vin=0.5 rise=4
meas tran out_rise when vout=0.5 rise=4
meas tran in_fall when vin=0.5 fall=4
meas tran out_fall when vout=0.5 fall=4
let delay_rise_ps = 1e12 * (out_rise - in_rise)
let delay_fall_ps = 1e12 * (out_fall - in_fall)
echo delay_rise_ps = $&delay_rise_ps
echo delay_fall_ps = $&delay_fall_ps

meas tran rise_start when vout=0.1 rise=4
meas tran rise_end when vout=0.9 rise=4
meas tran fall_start when vout=0.9 fall=4
meas tran fall_end when vout=0.1 fall=4
let rise_ps = 1e12 * (rise_end - rise_start)
let fall_ps = 1e12 * (fall_end - fall_start)
echo rise_ps = $&rise_ps
echo fall_ps = $&fall_ps

meas tran current avg i(vbuffer) from=5n to=10n
let power_uw = -current * $supply * 1e6
echo buffer_power_uw = $&power_uw
.endc
.end
