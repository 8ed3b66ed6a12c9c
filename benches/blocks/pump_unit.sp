charge pump unit current from the bias cell

* supply and enable through a driver resistance
vsupply vdd 0 {vdd}
venable enable_drive 0 {vdd}
renable enable_drive enable 300

* bias cell as in the core, its other outputs into diodes
* The unit is a sixteenth of the bias cell's icp at the corner, since that V/R current follows the
* poly resistor's corner by design (about 0.82 of 0.625 uA at ss and 1.24 at ff).
xbias enable vcm vcm_low vcm_high icp_bias ivr_band igm_band isense iamp_d iamp_f vdd 0 bias
cw_icp icp_bias 0 20f
vicp icp_bias icp 0
xd_ivr_band ivr_band ivr_band 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_igm_band igm_band igm_band 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_isense isense isense 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_iamp_d iamp_d iamp_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_iamp_f iamp_f iamp_f 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

* switch levels and code bits, set per run
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vcp0 cp0 0 0
vcp1 cp1 0 0
vcp2 cp2 0 0
vcp3 cp3 0 0
vcp4 cp4 0 0
vcp5 cp5 0 0

xpump up upb dn dnb cp5 cp4 cp3 cp2 cp1 cp0 enable icp out vdd 0 charge_pump

* output held at vdd/2 through 1 kOhm, with an ammeter
vsense out held 0
rhold held level 1k
vlevel level 0 {vdd/2}

* Steer the V/R string off the overflow of its xhigh_po bodies
.nodeset v(vcm)={vdd/2} v(xbias.vr_sense)={vdd/2} v(xbias.vr_resistor1)={0.375*vdd}
.nodeset v(xbias.vr_resistor2)={0.25*vdd} v(xbias.vr_resistor3)={0.125*vdd}

.control
set codes = ( 16 19 32 58 63 )
set ratios = ( )

* logic high from the supply
op
let high = @vsupply[dc]
set high = "$&high"

foreach code $codes
  * set the code bits
  let rest = $code
  foreach bit 0 1 2 3 4 5
    let level = (rest - 2*floor(rest/2))*$high
    alter vcp$bit dc = $&level
    let rest = floor(rest/2)
  end

  * up leg alone
  alter vup dc = $high
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $high
  op
  let unit_ua = i(vicp)/16*1e6
  echo "unit_ua_up_$code = $&unit_ua"
  let up_ratio = i(vsense)/($code*i(vicp)/16)
  echo "up_ratio_$code = $&up_ratio"
  let shifted = 10 + up_ratio
  set ratios = ( $ratios $&shifted )

  * down leg alone
  alter vup dc = 0
  alter vupb dc = $high
  alter vdn dc = $high
  alter vdnb dc = 0
  op
  let down_ratio = -i(vsense)/($code*i(vicp)/16)
  echo "down_ratio_$code = $&down_ratio"
  let shifted = 10 + down_ratio
  set ratios = ( $ratios $&shifted )
end

* Each ratio is offset by 10 so that compose reads no minus sign as a subtraction.
compose every values $ratios
let unit_ratio_min = vecmin(every) - 10
let unit_ratio_max = vecmax(every) - 10

* A code whose op left no ratio leaves no figure.
let ratio_total = length(every)
if ratio_total eq 10
  print unit_ratio_min unit_ratio_max
else
  echo "error: $&ratio_total ratios for five codes and two legs"
end
.endc
.end
