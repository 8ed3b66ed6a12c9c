bias power-up with enable high
.include header.spice
.include cells.spice

* enable tied high while the supply ramps from 1 to 3 us
vramp vdd_ramp 0 pwl(0 0 1u 0 3u {vdd})
renable_ramp vdd_ramp enable_ramp 300
xramp enable_ramp ramp_vcm ramp_vcm_low ramp_vcm_high ramp_icp ramp_ivr_band ramp_igm_band ramp_isense ramp_iamp_d ramp_iamp_f vdd_ramp 0 bias
vm_ramp_icp ramp_icp ramp_icp_diode 0
vm_ramp_igm_band ramp_igm_band ramp_igm_band_diode 0
vm_ramp_ivr_band ramp_ivr_band ramp_ivr_band_diode 0
xd_ramp_icp ramp_icp_diode ramp_icp_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_ramp_igm_band ramp_igm_band_diode ramp_igm_band_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_ramp_ivr_band ramp_ivr_band_diode ramp_ivr_band_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_ramp_isense ramp_isense ramp_isense 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_ramp_iamp_d ramp_iamp_d ramp_iamp_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_ramp_iamp_f ramp_iamp_f ramp_iamp_f 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

.control
foreach temperature -40 27 125
  if $temperature < 0
    set tag = m40
  else
    set tag = $temperature
  end
  option temp = $temperature
  tran 1n 6u 0 0.2n
  let last = length(time) - 1

  * settle to 1 % of the final value, timed from the end of the ramp
  foreach name icp igm_band ivr_band
    let current = i(vm_ramp_$name)
    let final = current[last]
    let error = abs(current / final - 1)
    let late = (error gt 0.01) * time
    let settle_us = (vecmax(late) - 3e-6) * 1e6
    let final_ua = final * 1e6
    echo "ramp_{$name}_ua_$tag = $&final_ua"
    echo "ramp_{$name}_settle_us_$tag = $&settle_us"
  end
end
.endc
.end
