* Behavioural sense amplifier stand-in
.subckt sense_amp inp inm iamp trim3 trim2 trim1 trim0 trim_range out vdd vss
ramp iamp vss 50k
rtop vdd out 100k
rbottom out vss 100k
.ends sense_amp
