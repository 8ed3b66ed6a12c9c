* TSPC programmable divider

.subckt divider clk_in n4 n3 n2 n1 n0 div_clk vdd vss
* Only n4, n1 and n0 are decoded, because n3 and n2 follow from them over N = 12 to 16.

* Prescaler by 2 or 3 on the input clock
xprescale_first clk_in q1 q2 q1b q1 vdd vss tspc_flop
xprescale_second clk_in q1b swallowb q2b q2 vdd vss tspc_flop
cw_clk_in clk_in vss 3f
cw_q1 q1 vss 0.5f

* Counter clock on the falling edge of q1
xcount_buffer q1b q1d vdd vss divider_inverter
xcount_driver q1d count_clk vdd vss divider_driver
cw_count_clk count_clk vss 3f

* Programmable Johnson counter, 6 to 8 states
* The c1-and-c3 term into the third stage clears the unused Johnson states, so the
* divider needs no reset and counts right within two output periods of power-up.
xcount1 count_clk feed3 feed4 c1b c1 vdd vss tspc_flop
xcount2 count_clk c1b vss c2b c2raw vdd vss tspc_flop
xcount3 count_clk c2 correct c3 c3raw vdd vss tspc_flop
xcount4 count_clk c3b vss c4b c4raw vdd vss tspc_flop
xinvert2 c2b c2 vdd vss divider_inverter
xinvert3 c3 c3b vdd vss divider_inverter
xcorrect c1b c3b correct vdd vss divider_nor2

* Length select, 6 (n4 low, n1 low), 7 (n1 high) or 8 (n4 high)
xfeed3 c3b n4 feed3 vdd vss divider_nor2
xlong n1 n4 longb vdd vss divider_nor2
xfeed4 c4b longb feed4 vdd vss divider_nor2

* One prescaler cycle by 3 per output period when n0 is high
xswallow n0 c1b c2 swallowb vdd vss divider_nand3

* Retime on the input clock
* Two drivers in parallel keep the rising edge under 100 ps at ss (98 ps with one).
xretime clk_in c4b vss retimed retimedb vdd vss tspc_flop
xoutput retimed div_clk vdd vss divider_driver
xoutput_second retimed div_clk vdd vss divider_driver

.ends divider
