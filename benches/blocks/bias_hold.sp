bias vcm under the hold gate
.include header.spice
.include cells.spice

* supply and enable through a driver resistance
vsupply vdd 0 {vdd}
venable enable_drive 0 {vdd}
renable enable_drive enable 300

* bias cell with diode-terminated outputs
xbias enable vcm vcm_low vcm_high icp ivr_band igm_band isense iamp_d iamp_f vdd 0 bias
vm_icp icp icp_diode 0
vm_ivr_band ivr_band ivr_band_diode 0
xd_icp icp_diode icp_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_ivr_band ivr_band_diode ivr_band_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_igm_band igm_band igm_band 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_isense isense isense 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_iamp_d iamp_d iamp_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_iamp_f iamp_f iamp_f 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

* filter capacitor of 30 pF, held at 0.5 V, then joined to vcm at 1 us through 2 kOhm
vgate gate 0 pwl(0 0 1u 0 1.0001u 1)
vprecharge precharge 0 0.5
sprecharge precharge filter 0 gate switch_low
shold vcm filter gate 0 switch_high
xfilter filter 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=6 m=6
.model switch_high sw vt=0.5 vh=0.05 ron=2k roff=1e12
.model switch_low sw vt=0.5 vh=-0.05 ron=100 roff=1e12

.control
op
let vcm_start = v(vcm)
let icp_start = i(vm_icp)
set vcm_start = "$&vcm_start"
set icp_start = "$&icp_start"
tran 2n 16u 0 2n

* dip and recovery of vcm and of the V/R currents
let vcm_dip_mv = ($vcm_start - vecmin(v(vcm))) * 1e3
let icp_dip_pct = (1 - vecmin(i(vm_icp)) / $icp_start) * 100
let vcm_error = abs(v(vcm) - $vcm_start)
let late = (vcm_error gt 0.009) * time
let settle_1pct_us = (vecmax(late) - 1e-6) * 1e6
let late = (vcm_error gt 0.001) * time
let settle_1mv_us = (vecmax(late) - 1e-6) * 1e6
echo "vcm_dip_mv = $&vcm_dip_mv"
echo "icp_dip_pct = $&icp_dip_pct"
echo "vcm_settle_1pct_us = $&settle_1pct_us"
echo "vcm_settle_1mv_us = $&settle_1mv_us"
.endc
.end
