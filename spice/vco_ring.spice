* Four-stage ring
.subckt vco_ring vpd p0 p1 p2 p3 p4 p5 p6 p7 vddr vss

* Stage k drives p(k) and p(k+4) from p(k+3) and p(k+7), with feedforward from p(k+2) and p(k+6)
xstage0 p3 p7 p2 p6 p0 p4 vpd vddr vss vco_stage
xstage1 p4 p0 p3 p7 p1 p5 vpd vddr vss vco_stage
xstage2 p5 p1 p4 p0 p2 p6 vpd vddr vss vco_stage
xstage3 p6 p2 p5 p1 p3 p7 vpd vddr vss vco_stage

* Ring wiring, about 40 um a node
cw_p0 p0 vss 4f
cw_p1 p1 vss 4f
cw_p2 p2 vss 4f
cw_p3 p3 vss 4f
cw_p4 p4 vss 4f
cw_p5 p5 vss 4f
cw_p6 p6 vss 4f
cw_p7 p7 vss 4f
cw_vpd vpd vss 10f
.ends
