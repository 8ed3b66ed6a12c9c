* Behavioural charge pump stand-in
* Current N x 0.625 uA from the code inputs, switched by up and dn.
.subckt charge_pump up upb dn dnb cp5 cp4 cp3 cp2 cp1 cp0 enable icp out vdd vss
bcode code vss v = (32*v(cp5, vss) + 16*v(cp4, vss) + 8*v(cp3, vss) + 4*v(cp2, vss) + 2*v(cp1, vss) + v(cp0, vss))/v(vdd, vss)
rcode code vss 1e9
bpump vss out i = 0.625e-6*v(code, vss)*v(enable, vss)/v(vdd, vss)*((1 + tanh(20*(v(up, vss) - 0.9)))/2 - (1 + tanh(20*(v(dn, vss) - 0.9)))/2)
ricp icp vss 50k
.ends charge_pump
