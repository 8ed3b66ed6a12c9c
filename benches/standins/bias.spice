* Behavioural bias stand-in
.subckt bias enable vcm icp ivr_band igm_band isense iamp_d iamp_f vdd vss
rtop vdd vcm 50k
rbottom vcm vss 50k
icp vdd icp 10u
ivr vdd ivr_band 10u
igm vdd igm_band 10u
isense vdd isense 10u
iampd vdd iamp_d 10u
iampf vdd iamp_f 10u
.ends bias
