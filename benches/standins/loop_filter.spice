* Behavioural loop filter stand-in
* Ideal R, C1 and C2 of the nominal design; the hold gate is left out.
.subckt loop_filter hold vcm vctrl vdd vss
rzero vctrl zero 40k
cone zero vss 30p
ctwo vctrl vss 1.5p
.ends loop_filter
