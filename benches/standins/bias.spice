* Behavioural bias stand-in
.subckt bias enable vcm vcm_low vcm_high icp ivr_band igm_band isense iamp_d iamp_f vdd vss
rtop vdd divider_top 5.6k
rhigh divider_top vcm_high 5.6k
rupper vcm_high vcm 5.6k
rlower vcm vcm_low 5.6k
rlow vcm_low divider_bottom 5.6k
rbottom divider_bottom vss 5.6k
icp vdd icp 10u
ivr vdd ivr_band 10u
igm vdd igm_band 10u
isense vdd isense 10u
iampd vdd iamp_d 10u
iampf vdd iamp_f 10u
.ends bias
