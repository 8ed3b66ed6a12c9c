loop filter values, settling and hold leakage
.include header.spice
.include cells.spice

* supplies and hold control
vsupply vdd 0 {vdd}
vhold hold 0 0
vmid vcm 0 {vdd/2}
vlow vcm_low 0 {vdd/3}
vhigh vcm_high 0 {vdd*2/3}

* drive vctrl from a source for the small-signal and leakage runs
vtest vctrl 0 dc 0.5 ac 1
xfilter hold 0 0 vcm vcm_low vcm_high vctrl vdd 0 loop_filter

.control
* extract R, C1 and C2 from the admittance at two frequencies
ac dec 10 1k 100meg
let y = -i(vtest)
let yi = imag(y)
let yr = real(y)
meas ac ylow find yi at=1k
meas ac yre find yr at=100meg
meas ac yim find yi at=100meg
let ctot = ylow/(2*pi*1e3)
let c2 = yim/(2*pi*1e8)
let r = 1/yre
let c1 = ctot - c2
print r c1 c2

* sum the leakage with hold low at both window ends
op
let leak_low_pa = -i(vtest)*1e12
print leak_low_pa
alter vtest dc=1.3
op
let leak_high_pa = -i(vtest)*1e12
print leak_high_pa

* repeat at 125 C whatever the corner
option temp=125
op
let leak_high_125c_pa = -i(vtest)*1e12
print leak_high_125c_pa
alter vtest dc=0.5
op
let leak_low_125c_pa = -i(vtest)*1e12
print leak_low_125c_pa
.endc
.end
