bias enable start-up
.include header.spice
.include cells.spice

* supply and a 100 ps enable edge at 1 us through a driver resistance
vsupply vdd 0 {vdd}
venable enable_drive 0 pwl(0 0 1u 0 1.0001u {vdd})
renable enable_drive enable 300

* bias cell with diode-terminated outputs
xbias enable vcm vcm_low vcm_high icp ivr_band igm_band isense iamp_d iamp_f vdd 0 bias
vm_icp icp icp_diode 0
vm_ivr_band ivr_band ivr_band_diode 0
vm_igm_band igm_band igm_band_diode 0
vm_isense isense isense_diode 0
vm_iamp_d iamp_d iamp_d_diode 0
vm_iamp_f iamp_f iamp_f_diode 0
xd_icp icp_diode icp_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_ivr_band ivr_band_diode ivr_band_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_igm_band igm_band_diode igm_band_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_isense isense_diode isense_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_iamp_d iamp_d_diode iamp_d_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_iamp_f iamp_f_diode iamp_f_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

.control
set outputs = ( icp ivr_band igm_band isense iamp_d iamp_f )
let settle_all = 0

* run at -40, 27 and 125 C on the corner's process and supply
foreach temperature -40 27 125
  if $temperature < 0
    set tag = m40
  else
    set tag = $temperature
  end
  option temp = $temperature

  * Keep the step at 0.1 ns: at 0.2 ns the trapezoidal error left the outputs up to 1 % off their
  * operating point at the end of the run, which read as a settling time of the whole run.
  tran 1n 5u 0 0.1n
  let last = length(time) - 1

  * settle to 1 % of the final value, timed from the enable edge
  let settle_max = 0
  let off_max = 0
  foreach name $outputs
    let current = i(vm_$name)
    let final = current[last]
    let error = abs(current / final - 1)
    let late = (error gt 0.01) * time
    let settle_us = (vecmax(late) - 1e-6) * 1e6
    if settle_us > settle_max
      let settle_max = settle_us
    end
    let early = (time lt 0.99e-6) * abs(current)
    if vecmax(early) > off_max
      let off_max = vecmax(early)
    end
  end
  let igm_final_ua = i(vm_igm_band)[last] * 1e6
  let icp_final_ua = i(vm_icp)[last] * 1e6
  let off_na = off_max * 1e9
  echo "settle_max_us_$tag = $&settle_max"
  echo "igm_band_final_ua_$tag = $&igm_final_ua"
  echo "icp_final_ua_$tag = $&icp_final_ua"
  echo "off_before_enable_na_$tag = $&off_na"
  if settle_max > settle_all
    let settle_all = settle_max
  end
end
echo "settle_max_us = $&settle_all"
.endc
.end
