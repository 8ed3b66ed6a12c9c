pump current times filter resistance over temperature
.include header.spice
.include cells.spice

* pump at code 32 with up held on, output at mid window
vsupply vdd 0 {vdd}
iref vdd icp 10u
venable enable 0 {vdd}
vout out 0 0.9
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
vcp5 cp5 0 {vdd}
vcp4 cp4 0 0
vcp3 cp3 0 0
vcp2 cp2 0 0
vcp1 cp1 0 0
vcp0 cp0 0 0
xpump up upb dn dnb cp5 cp4 cp3 cp2 cp1 cp0 enable icp out vdd 0 charge_pump

* filter driven alone for its series resistance
vhold hold 0 0
vmid vcm 0 {vdd/2}
vtest vctrl 0 dc 0.9 ac 1
xfilter hold 0 0 vcm vcm vcm vctrl vdd 0 loop_filter

.control
foreach celsius -40 27 125
  option temp=$celsius
  op
  let icp_ua = i(vout)*1e6
  set icp = "$&icp_ua"
  ac lin 1 100meg 100meg
  let r_kohm = 1/real(-i(vtest))/1000
  let icp_r_v = $icp*r_kohm/1000
  echo "temp = $celsius"
  echo "icp_ua = $icp"
  print r_kohm icp_r_v
end
.endc
.end
