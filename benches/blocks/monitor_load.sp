vctrl monitor input admittance on vctrl
.include header.spice
.include cells.spice

* supply and reference held low through 300 ohm
vsupply vdd 0 {vdd}
vref_source ref_source 0 0
rref ref_source ref 300

* one monitor at each vctrl level, driven by its own small-signal source
vlow vctrl_low_level 0 dc 0.6 ac 1
vmid vctrl_mid_level 0 dc 0.9 ac 1
vhigh vctrl_high_level 0 dc 1.2 ac 1
xlow ref vctrl_low_level high_a low_a vdd 0 vctrl_monitor
xmid ref vctrl_mid_level high_b low_b vdd 0 vctrl_monitor
xhigh ref vctrl_high_level high_c low_c vdd 0 vctrl_monitor

* load each output with about 10 fF
xload_high_a high_a 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_low_a low_a 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_high_b high_b 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_low_b low_b 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_high_c high_c 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_low_c low_c 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1

.control
ac dec 20 100k 25meg

* equivalent capacitance and parallel resistance at each level
let c2 = 1.5e-12
let omega = 2*pi*real(frequency)
let c_low = real(imag(-i(vlow))/omega)
let c_mid = real(imag(-i(vmid))/omega)
let c_high = real(imag(-i(vhigh))/omega)
let g_low = real(-i(vlow))
let g_mid = real(-i(vmid))
let g_high = real(-i(vhigh))

* read the spot frequencies, starting from values that fail every limit
let c_100k_0p6 = 1
let c_100k_0p9 = 1
let c_100k_1p2 = 1
let c_2m_0p6 = 1
let c_2m_0p9 = 1
let c_2m_1p2 = 1
let c_20m_0p6 = 1
let c_20m_0p9 = 1
let c_20m_1p2 = 1
let g_2m_0p6 = 1
let g_2m_0p9 = 1
let g_2m_1p2 = 1
meas ac c_100k_0p6 find c_low at=100k
meas ac c_100k_0p9 find c_mid at=100k
meas ac c_100k_1p2 find c_high at=100k
meas ac c_2m_0p6 find c_low at=2meg
meas ac c_2m_0p9 find c_mid at=2meg
meas ac c_2m_1p2 find c_high at=2meg
meas ac c_20m_0p6 find c_low at=20meg
meas ac c_20m_0p9 find c_mid at=20meg
meas ac c_20m_1p2 find c_high at=20meg
meas ac g_2m_0p6 find g_low at=2meg
meas ac g_2m_0p9 find g_mid at=2meg
meas ac g_2m_1p2 find g_high at=2meg

* report in fF and as a share of C2
let load_ff_100k_0p6 = c_100k_0p6*1e15
let load_ff_100k_0p9 = c_100k_0p9*1e15
let load_ff_100k_1p2 = c_100k_1p2*1e15
let load_ff_2m_0p6 = c_2m_0p6*1e15
let load_ff_2m_0p9 = c_2m_0p9*1e15
let load_ff_2m_1p2 = c_2m_1p2*1e15
let load_ff_20m_0p6 = c_20m_0p6*1e15
let load_ff_20m_0p9 = c_20m_0p9*1e15
let load_ff_20m_1p2 = c_20m_1p2*1e15
print load_ff_100k_0p6 load_ff_100k_0p9 load_ff_100k_1p2
print load_ff_2m_0p6 load_ff_2m_0p9 load_ff_2m_1p2
print load_ff_20m_0p6 load_ff_20m_0p9 load_ff_20m_1p2
let in_band = (real(frequency) le 20.001meg)
let c_all_max = vecmax(in_band*c_low)
let c_mid_max = vecmax(in_band*c_mid)
let c_high_max = vecmax(in_band*c_high)
let sweep_max = c_all_max
let sweep_max = sweep_max + (c_mid_max - sweep_max)*(c_mid_max gt sweep_max)
let sweep_max = sweep_max + (c_high_max - sweep_max)*(c_high_max gt sweep_max)
let c_all_min = vecmin(c_low + 1*(1 - in_band))
let c_mid_min = vecmin(c_mid + 1*(1 - in_band))
let c_high_min = vecmin(c_high + 1*(1 - in_band))
let sweep_max = sweep_max + (c_20m_0p6 - sweep_max)*(c_20m_0p6 gt sweep_max)
let sweep_max = sweep_max + (c_20m_0p9 - sweep_max)*(c_20m_0p9 gt sweep_max)
let sweep_max = sweep_max + (c_20m_1p2 - sweep_max)*(c_20m_1p2 gt sweep_max)
let sweep_min = c_all_min
let sweep_min = sweep_min + (c_mid_min - sweep_min)*(c_mid_min lt sweep_min)
let sweep_min = sweep_min + (c_high_min - sweep_min)*(c_high_min lt sweep_min)
let load_ff_max = sweep_max*1e15
let load_ff_min = sweep_min*1e15
let load_pct_c2_max = 100*sweep_max/c2
print load_ff_max load_ff_min load_pct_c2_max

* parallel resistance at 2 MHz, signed, and the smallest magnitude
let rp_mohm_2m_0p6 = 1e-6/g_2m_0p6
let rp_mohm_2m_0p9 = 1e-6/g_2m_0p9
let rp_mohm_2m_1p2 = 1e-6/g_2m_1p2
print rp_mohm_2m_0p6 rp_mohm_2m_0p9 rp_mohm_2m_1p2
let g_2m_max = abs(g_2m_0p6)
let g_2m_max = g_2m_max + (abs(g_2m_0p9) - g_2m_max)*(abs(g_2m_0p9) gt g_2m_max)
let g_2m_max = g_2m_max + (abs(g_2m_1p2) - g_2m_max)*(abs(g_2m_1p2) gt g_2m_max)
let rp_2m_min_mohm = 1e-6/g_2m_max
print rp_2m_min_mohm

* DC leakage at 125 C whatever the corner
option temp=125
op
let leak_na_0p6 = -i(vlow)*1e9
let leak_na_0p9 = -i(vmid)*1e9
let leak_na_1p2 = -i(vhigh)*1e9
print leak_na_0p6 leak_na_0p9 leak_na_1p2
let leak_125c_max_na = abs(leak_na_0p6)
let leak_125c_max_na = leak_125c_max_na + (abs(leak_na_0p9) - leak_125c_max_na)*(abs(leak_na_0p9) gt leak_125c_max_na)
let leak_125c_max_na = leak_125c_max_na + (abs(leak_na_1p2) - leak_125c_max_na)*(abs(leak_na_1p2) gt leak_125c_max_na)
print leak_125c_max_na
.endc
.end
