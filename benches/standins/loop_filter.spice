* Behavioural loop filter stand-in
* Ideal R, C1 and C2 of the nominal design, with switches for the hold gates.
.subckt loop_filter hold hold_sel1 hold_sel0 vcm vcm_low vcm_high vctrl vdd vss
rzero vctrl zero 40k
cone zero vss 30p
ctwo vctrl vss 1.5p

* decode hold and hold_sel as the cell does
bpick_low pick_low vss v = (v(hold,vss) > v(vdd,vss)/2 && v(hold_sel1,vss) < v(vdd,vss)/2 && v(hold_sel0,vss) > v(vdd,vss)/2) ? 1 : 0
bpick_high pick_high vss v = (v(hold,vss) > v(vdd,vss)/2 && v(hold_sel1,vss) > v(vdd,vss)/2 && v(hold_sel0,vss) < v(vdd,vss)/2) ? 1 : 0
bpick_middle pick_middle vss v = (v(hold,vss) > v(vdd,vss)/2 && (v(hold_sel1,vss) > v(vdd,vss)/2) == (v(hold_sel0,vss) > v(vdd,vss)/2)) ? 1 : 0

* hold both ends of R
smiddle vctrl vcm pick_middle vss hold_switch
slow vctrl vcm_low pick_low vss hold_switch
shigh vctrl vcm_high pick_high vss hold_switch
szero_middle zero vcm pick_middle vss hold_switch
szero_low zero vcm_low pick_low vss hold_switch
szero_high zero vcm_high pick_high vss hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=4k roff=1e12
.ends loop_filter
