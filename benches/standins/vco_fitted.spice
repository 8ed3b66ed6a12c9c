* Fitted oscillator and divider for the settling run
* The ring, its buffers and the divider become one phase integrator whose tuning curve is fitted to
* the transistor oscillator's own runs at the corner. Its clk_div output is already divided by N, so
* the settling core joins it straight to div_clk. The header, tune block and band bank stay on
* transistors as the loads of the bias, sensing amplifiers and vctrl.
.subckt vco_fitted vctrl vd vf ivr_band igm_band band6 band5 band4 band3 band2 band1 band0 step_up step_down enable hold
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk_div vddr vdd vss
+ f_preset=800e6 v_preset=0.9 kvco=190e6 lag=1e-12 n_divide=16 ring_ohms=1000

* real loads
xheader step_up step_down enable vddr vdd vss supply_header
xtune vctrl vd vf igm_band vpd vddr vss vco_tune
xbank band6 band5 band4 band3 band2 band1 band0 ivr_band igm_band enable hold vpd vdd vss band_bank

* ring supply current, about 1.8 V over 1 kOhm at tt
rring vddr vss {ring_ohms}

* tune path lag
blag vss tuned i = v(vctrl, vss)
rlag tuned vss 1
clag tuned vss {lag}

* divided phase in cycles, a rising edge at each whole cycle
bfrequency vss phase i = (f_preset + kvco*(v(tuned, vss) - v_preset))/n_divide
cphase phase vss 1
bdivided divided vss v = v(vdd, vss)/2*(1 + tanh(100*sin(2*pi*v(phase, vss))))
rdivided divided clk_div 300

* phase outputs held low
r0 clk0 vss 1k
r1 clk1 vss 1k
r2 clk2 vss 1k
r3 clk3 vss 1k
r4 clk4 vss 1k
r5 clk5 vss 1k
r6 clk6 vss 1k
r7 clk7 vss 1k
.ends vco_fitted
