bias restart from partial states
.include header.spice
.include cells.spice

* supply and enable, both high from the start
vsupply vdd 0 {vdd}
venable enable_drive 0 {vdd}
renable enable_drive enable 300

* two cells started with the core stalled low and half way
xlow enable low_vcm low_vcm_low low_vcm_high low_icp low_ivr_band low_igm_band low_isense low_iamp_d low_iamp_f vdd 0 bias
xmid enable mid_vcm mid_vcm_low mid_vcm_high mid_icp mid_ivr_band mid_igm_band mid_isense mid_iamp_d mid_iamp_f vdd 0 bias
.ic v(xlow.gm_nbias)=0.2 v(xlow.gm_pbias)=1.7 v(xlow.startup)=0
.ic v(xmid.gm_nbias)=0.6 v(xmid.gm_pbias)=1.3 v(xmid.startup)=0
.ic v(xlow.bg_gate)=1.7 v(xlow.bg_start)=0 v(xmid.bg_gate)=1.3 v(xmid.bg_start)=0

* diode loads, with ammeters on one output of each kind
vm_low_icp low_icp low_icp_diode 0
vm_low_igm_band low_igm_band low_igm_band_diode 0
vm_low_ivr_band low_ivr_band low_ivr_band_diode 0
vm_mid_icp mid_icp mid_icp_diode 0
vm_mid_igm_band mid_igm_band mid_igm_band_diode 0
vm_mid_ivr_band mid_ivr_band mid_ivr_band_diode 0
xd_low_icp low_icp_diode low_icp_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_low_igm_band low_igm_band_diode low_igm_band_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_low_ivr_band low_ivr_band_diode low_ivr_band_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_low_isense low_isense low_isense 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_low_iamp_d low_iamp_d low_iamp_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_low_iamp_f low_iamp_f low_iamp_f 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_mid_icp mid_icp_diode mid_icp_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_mid_igm_band mid_igm_band_diode mid_igm_band_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_mid_ivr_band mid_ivr_band_diode mid_ivr_band_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_mid_isense mid_isense mid_isense 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_mid_iamp_d mid_iamp_d mid_iamp_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_mid_iamp_f mid_iamp_f mid_iamp_f 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

.control
foreach temperature -40 27 125
  if $temperature < 0
    set tag = m40
  else
    set tag = $temperature
  end
  option temp = $temperature
  tran 1n 3u 0 0.2n
  let last = length(time) - 1

  * currents 3 us after release
  foreach cell low mid
    foreach name icp igm_band ivr_band
      let current_ua = i(vm_{$cell}_$name)[last] * 1e6
      echo "restart_{$cell}_{$name}_ua_$tag = $&current_ua"
    end
  end
end
.endc
.end
