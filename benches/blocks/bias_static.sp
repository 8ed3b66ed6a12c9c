bias static operating point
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

* test current into vcm for its source resistance
ivcm_test 0 vcm 0

* loop filter resistor, 40 kOhm at tt
vfilter filter 0 1
xfilter filter 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=12.68

* second cell with every output held by one swept source
vsupply_sweep vdd_sweep 0 {vdd}
xsweep vdd_sweep vcm_sweep sweep_vcm_low sweep_vcm_high sweep_icp sweep_ivr_band sweep_igm_band sweep_isense sweep_iamp_d sweep_iamp_f vdd_sweep 0 bias
vc_icp output sweep_icp 0
vc_ivr_band output sweep_ivr_band 0
vc_igm_band output sweep_igm_band 0
vc_isense output sweep_isense 0
vc_iamp_d output sweep_iamp_d 0
vc_iamp_f output sweep_iamp_f 0
voutput output 0 0.8

* Steer both V/R strings off the overflow of their xhigh_po bodies
.nodeset v(vcm)={vdd/2} v(xbias.vr_sense)={vdd/2} v(xbias.vr_resistor1)={0.375*vdd}
.nodeset v(xbias.vr_resistor2)={0.25*vdd} v(xbias.vr_resistor3)={0.125*vdd}
.nodeset v(vcm_sweep)={vdd/2} v(xsweep.vr_sense)={vdd/2} v(xsweep.vr_resistor1)={0.375*vdd}
.nodeset v(xsweep.vr_resistor2)={0.25*vdd} v(xsweep.vr_resistor3)={0.125*vdd}
.control
set outputs = ( icp ivr_band igm_band isense iamp_d iamp_f )

* currents, vcm and power at the corner
op
let supply_v = v(vdd)
set supply = "$&supply_v"
foreach name $outputs
  let current_ua = i(vm_$name) * 1e6
  echo "{$name}_ua = $&current_ua"
end
let vcm_v = v(vcm)
let vcm_ratio = v(vcm) / supply_v
let power_mw = -i(vsupply) * supply_v * 1e3
let filter_ohm = 1 / abs(i(vfilter))
let icp_r_v = abs(i(vm_icp)) * filter_ohm
let icp_r_ratio = icp_r_v / supply_v
echo "vcm_v = $&vcm_v"
let vcm_low_v = v(vcm_low)
let vcm_high_v = v(vcm_high)
echo "vcm_low_v = $&vcm_low_v"
echo "vcm_high_v = $&vcm_high_v"
echo "vcm_ratio = $&vcm_ratio"
echo "power_mw = $&power_mw"
let filter_kohm = filter_ohm / 1e3
echo "filter_kohm = $&filter_kohm"
echo "icp_r_v = $&icp_r_v"
echo "icp_r_ratio = $&icp_r_ratio"

* source resistance of vcm
set vcm_before = "$&vcm_v"
alter ivcm_test dc = 1e-6
op
let vcm_rout_kohm = (v(vcm) - $vcm_before) * 1e3
echo "vcm_rout_kohm = $&vcm_rout_kohm"
alter ivcm_test dc = 0

* compliance over 0.4 to 1.2 V
dc voutput 0.4 1.2 0.02
foreach name $outputs
  let current = abs(i(vc_$name))
  let span_pct = (vecmax(current) - vecmin(current)) / mean(current) * 100
  echo "{$name}_span_pct = $&span_pct"
end

* leakage with enable low
alter venable dc = 0
op
let off_max = 0
foreach name $outputs
  let off_now = abs(i(vm_$name))
  if off_now > off_max
    let off_max = off_now
  end
end
let off_na = off_max * 1e9
echo "off_max_na = $&off_na"
alter venable dc = $supply

* temperature sweep at the corner's process and supply
foreach temperature -40 27 125
  if $temperature < 0
    set tag = m40
  else
    set tag = $temperature
  end
  option temp = $temperature
  op
  foreach name $outputs
    let current_ua = i(vm_$name) * 1e6
    echo "{$name}_ua_$tag = $&current_ua"
  end
  let icp_r_v = abs(i(vm_icp)) / abs(i(vfilter))
  let icp_r_ratio = icp_r_v / v(vdd)
  echo "icp_r_v_$tag = $&icp_r_v"
  echo "icp_r_ratio_$tag = $&icp_r_ratio"
  let igm_now = i(vm_igm_band)
  set igm_$tag = "$&igm_now"
  alter venable dc = 0
  op
  let off_max = 0
  foreach name $outputs
    let off_now = abs(i(vm_$name))
    if off_now > off_max
      let off_max = off_now
    end
  end
  let off_na = off_max * 1e9
  echo "off_max_na_$tag = $&off_na"
  alter venable dc = $supply
end

* constant-gm slope from -40 to 125 C
let igm_tc_ppm = ($igm_125 - $igm_m40) / ($igm_27 * 165) * 1e6
echo "igm_tc_ppm_per_k = $&igm_tc_ppm"
.endc
.end
