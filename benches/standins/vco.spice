* Behavioural oscillator stand-in
* Phase integrator with a fixed gain around 0.9 V; band, trim and supply inputs are ignored.
.subckt vco vctrl vd vf ivr_band igm_band band6 band5 band4 band3 band2 band1 band0 step_up step_down enable hold
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk_div vddr vdd vss
.param fcenter=800e6 kvco=170e6 vmid=0.9
bfreq vss phase i = fcenter + kvco*(v(vctrl, vss) - vmid)
cphase phase vss 1
rphase phase vss 1e12
b0 s0 vss v = v(vdd, vss)/2*(1 + tanh(6*sin(2*pi*(v(phase, vss) - 0/8))))
b1 s1 vss v = v(vdd, vss)/2*(1 + tanh(6*sin(2*pi*(v(phase, vss) - 1/8))))
b2 s2 vss v = v(vdd, vss)/2*(1 + tanh(6*sin(2*pi*(v(phase, vss) - 2/8))))
b3 s3 vss v = v(vdd, vss)/2*(1 + tanh(6*sin(2*pi*(v(phase, vss) - 3/8))))
b4 s4 vss v = v(vdd, vss)/2*(1 + tanh(6*sin(2*pi*(v(phase, vss) - 4/8))))
b5 s5 vss v = v(vdd, vss)/2*(1 + tanh(6*sin(2*pi*(v(phase, vss) - 5/8))))
b6 s6 vss v = v(vdd, vss)/2*(1 + tanh(6*sin(2*pi*(v(phase, vss) - 6/8))))
b7 s7 vss v = v(vdd, vss)/2*(1 + tanh(6*sin(2*pi*(v(phase, vss) - 7/8))))
r0 s0 clk0 100
r1 s1 clk1 100
r2 s2 clk2 100
r3 s3 clk3 100
r4 s4 clk4 100
r5 s5 clk5 100
r6 s6 clk6 100
r7 s7 clk7 100
rdiv s0 clk_div 100
rvddr vdd vddr 1
rivr ivr_band vss 50k
rigm igm_band vss 50k
.ends vco
