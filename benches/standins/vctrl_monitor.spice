* Behavioural window monitor stand-in
.subckt vctrl_monitor ref vctrl vctrl_high vctrl_low vdd vss
rhigh vctrl_high vss 10k
rlow vctrl_low vss 10k
.ends vctrl_monitor
