* Behavioural sensing stand-in
.subckt supply_sense sense_short sense_hold isense vn vn_avg vddr vdd vss
rsense isense vss 50k
rtop vddr vn 100k
rbottom vn vss 100k
ravg vn vn_avg 1k
.ends supply_sense
