v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop filter} -160 -260 0 0 0.4 0.4 {}
T {series R and C1 give the zero, C2 trims the pump ripple} -160 -220 0 0 0.2 0.2 {}
T {while hold is high the gates tie vctrl and the zero node to vcm, vcm_low or vcm_high} -160 -200 0 0 0.2 0.2 {}
T {hold_sel 00 or 11 selects vcm, 01 vcm_low, 10 vcm_high} -160 -180 0 0 0.2 0.2 {}
T {each gate turns on only after the other two are off, so two taps are never joined} -160 -160 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=hold}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=hold_sel1}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=hold_sel0}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vcm_low}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=vcm_high}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vctrl}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 0 0 0 {name=R1 L=12.7 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {40 kOhm, same poly as the pump's V/R resistor} 40 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=zero}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=31 MF=16 spiceprefix=X}
T {30 pF, 16 plates of 30 x 31 um} 300 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l4 lab=zero}
C {devices/lab_pin.sym} 260 30 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C2 model=cap_mim_m3_1 W=27 L=27.5 MF=1 spiceprefix=X}
T {1.5 pF ripple pole} 560 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l6 lab=vctrl}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {twice the other gates, both halves are weakest at mid-supply} 40 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l8 lab=vctrl}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 lab=middle_on}
C {devices/lab_pin.sym} 20 330 0 0 {name=l10 lab=vcm}
C {devices/lab_pin.sym} 20 300 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 300 0 0 {name=M2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice the n width} 300 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 270 0 0 {name=l12 lab=vcm}
C {devices/lab_pin.sym} 240 300 0 0 {name=l13 lab=middle_b}
C {devices/lab_pin.sym} 280 330 0 0 {name=l14 lab=vctrl}
C {devices/lab_pin.sym} 280 300 0 0 {name=l15 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {2 to 5 kOhm with its p side at the outer taps, small beside the taps' 30 kOhm} 560 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 270 0 0 {name=l16 lab=vctrl}
C {devices/lab_pin.sym} 500 300 0 0 {name=l17 lab=low_on}
C {devices/lab_pin.sym} 540 330 0 0 {name=l18 lab=vcm_low}
C {devices/lab_pin.sym} 540 300 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 300 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice the n width} 820 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 270 0 0 {name=l20 lab=vcm_low}
C {devices/lab_pin.sym} 760 300 0 0 {name=l21 lab=low_b}
C {devices/lab_pin.sym} 800 330 0 0 {name=l22 lab=vctrl}
C {devices/lab_pin.sym} 800 300 0 0 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matches M3} 40 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l24 lab=vctrl}
C {devices/lab_pin.sym} -20 600 0 0 {name=l25 lab=high_on}
C {devices/lab_pin.sym} 20 630 0 0 {name=l26 lab=vcm_high}
C {devices/lab_pin.sym} 20 600 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matches M4} 300 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 570 0 0 {name=l28 lab=vcm_high}
C {devices/lab_pin.sym} 240 600 0 0 {name=l29 lab=high_b}
C {devices/lab_pin.sym} 280 630 0 0 {name=l30 lab=vctrl}
C {devices/lab_pin.sym} 280 600 0 0 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {C1 is held directly, because through R alone it settles with a 1.2 us time constant} 560 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 570 0 0 {name=l32 lab=zero}
C {devices/lab_pin.sym} 500 600 0 0 {name=l33 lab=middle_on}
C {devices/lab_pin.sym} 540 630 0 0 {name=l34 lab=vcm}
C {devices/lab_pin.sym} 540 600 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=M8 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matches M2} 820 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 570 0 0 {name=l36 lab=vcm}
C {devices/lab_pin.sym} 760 600 0 0 {name=l37 lab=middle_b}
C {devices/lab_pin.sym} 800 630 0 0 {name=l38 lab=zero}
C {devices/lab_pin.sym} 800 600 0 0 {name=l39 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matches M3} 40 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l40 lab=zero}
C {devices/lab_pin.sym} -20 900 0 0 {name=l41 lab=low_on}
C {devices/lab_pin.sym} 20 930 0 0 {name=l42 lab=vcm_low}
C {devices/lab_pin.sym} 20 900 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 900 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matches M4} 300 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 870 0 0 {name=l44 lab=vcm_low}
C {devices/lab_pin.sym} 240 900 0 0 {name=l45 lab=low_b}
C {devices/lab_pin.sym} 280 930 0 0 {name=l46 lab=zero}
C {devices/lab_pin.sym} 280 900 0 0 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 900 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matches M3} 560 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 870 0 0 {name=l48 lab=zero}
C {devices/lab_pin.sym} 500 900 0 0 {name=l49 lab=high_on}
C {devices/lab_pin.sym} 540 930 0 0 {name=l50 lab=vcm_high}
C {devices/lab_pin.sym} 540 900 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 900 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matches M4} 820 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 870 0 0 {name=l52 lab=vcm_high}
C {devices/lab_pin.sym} 760 900 0 0 {name=l53 lab=high_b}
C {devices/lab_pin.sym} 800 930 0 0 {name=l54 lab=zero}
C {devices/lab_pin.sym} 800 900 0 0 {name=l55 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {select inverters, minimum size} 40 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l57 lab=hold_sel1}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l58 lab=sel1_b}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1170 0 0 {name=l60 lab=sel1_b}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l61 lab=hold_sel1}
C {devices/lab_pin.sym} 280 1230 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l65 lab=hold_sel0}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l66 lab=sel0_b}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l68 lab=sel0_b}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l69 lab=hold_sel0}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {tap picks from hold_sel} 40 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l73 lab=sel1_b}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l74 lab=pick_low_b}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l75 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 1500 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 240 1500 0 0 {name=l77 lab=hold_sel0}
C {devices/lab_pin.sym} 280 1530 0 0 {name=l78 lab=pick_low_b}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l79 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1500 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stack of two, twice the inverter's n width} 560 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l80 lab=pick_low_b}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l81 lab=sel1_b}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l82 lab=pick_low_b_stack1}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1500 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l84 lab=pick_low_b_stack1}
C {devices/lab_pin.sym} 760 1500 0 0 {name=l85 lab=hold_sel0}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 800 1500 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l89 lab=pick_low_b}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l90 lab=pick_low}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l91 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1800 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1770 0 0 {name=l92 lab=pick_low}
C {devices/lab_pin.sym} 240 1800 0 0 {name=l93 lab=pick_low_b}
C {devices/lab_pin.sym} 280 1830 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1800 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1770 0 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l97 lab=hold_sel1}
C {devices/lab_pin.sym} 540 1830 0 0 {name=l98 lab=pick_high_b}
C {devices/lab_pin.sym} 540 1800 0 0 {name=l99 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 1800 0 0 {name=M24 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 760 1800 0 0 {name=l101 lab=sel0_b}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l102 lab=pick_high_b}
C {devices/lab_pin.sym} 800 1800 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stack of two, twice the inverter's n width} 40 2040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l104 lab=pick_high_b}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l105 lab=hold_sel1}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l106 lab=pick_high_b_stack1}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 2100 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2070 0 0 {name=l108 lab=pick_high_b_stack1}
C {devices/lab_pin.sym} 240 2100 0 0 {name=l109 lab=sel0_b}
C {devices/lab_pin.sym} 280 2130 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 2100 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2070 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 500 2100 0 0 {name=l113 lab=pick_high_b}
C {devices/lab_pin.sym} 540 2130 0 0 {name=l114 lab=pick_high}
C {devices/lab_pin.sym} 540 2100 0 0 {name=l115 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 2100 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2070 0 0 {name=l116 lab=pick_high}
C {devices/lab_pin.sym} 760 2100 0 0 {name=l117 lab=pick_high_b}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 800 2100 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {vcm on 00 and 11} 40 2340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l120 lab=vdd}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l121 lab=pick_low_b}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l122 lab=pick_middle_b}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l123 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 2400 0 0 {name=M30 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2370 0 0 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 240 2400 0 0 {name=l125 lab=pick_high_b}
C {devices/lab_pin.sym} 280 2430 0 0 {name=l126 lab=pick_middle_b}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l127 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 2400 0 0 {name=M31 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stack of two, twice the inverter's n width} 560 2340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 2370 0 0 {name=l128 lab=pick_middle_b}
C {devices/lab_pin.sym} 500 2400 0 0 {name=l129 lab=pick_low_b}
C {devices/lab_pin.sym} 540 2430 0 0 {name=l130 lab=pick_middle_b_stack1}
C {devices/lab_pin.sym} 540 2400 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 2400 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l132 lab=pick_middle_b_stack1}
C {devices/lab_pin.sym} 760 2400 0 0 {name=l133 lab=pick_high_b}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 800 2400 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l136 lab=vdd}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l137 lab=pick_middle_b}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l138 lab=pick_middle}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l139 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 2700 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2670 0 0 {name=l140 lab=pick_middle}
C {devices/lab_pin.sym} 240 2700 0 0 {name=l141 lab=pick_middle_b}
C {devices/lab_pin.sym} 280 2730 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 280 2700 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 2700 0 0 {name=M35 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {vcm_low gate drive, waits until both other gates are off} 560 2640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 2670 0 0 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 500 2700 0 0 {name=l145 lab=hold}
C {devices/lab_pin.sym} 540 2730 0 0 {name=l146 lab=low_b}
C {devices/lab_pin.sym} 540 2700 0 0 {name=l147 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 2700 0 0 {name=M36 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2670 0 0 {name=l148 lab=vdd}
C {devices/lab_pin.sym} 760 2700 0 0 {name=l149 lab=pick_low}
C {devices/lab_pin.sym} 800 2730 0 0 {name=l150 lab=low_b}
C {devices/lab_pin.sym} 800 2700 0 0 {name=l151 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=M37 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l152 lab=vdd}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l153 lab=middle_off}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l154 lab=low_b}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l155 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 3000 0 0 {name=M38 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2970 0 0 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 240 3000 0 0 {name=l157 lab=high_off}
C {devices/lab_pin.sym} 280 3030 0 0 {name=l158 lab=low_b}
C {devices/lab_pin.sym} 280 3000 0 0 {name=l159 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 3000 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stack of four, twice the inverter's n width} 560 2940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 2970 0 0 {name=l160 lab=low_b}
C {devices/lab_pin.sym} 500 3000 0 0 {name=l161 lab=hold}
C {devices/lab_pin.sym} 540 3030 0 0 {name=l162 lab=low_b_stack1}
C {devices/lab_pin.sym} 540 3000 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 3000 0 0 {name=M40 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2970 0 0 {name=l164 lab=low_b_stack1}
C {devices/lab_pin.sym} 760 3000 0 0 {name=l165 lab=pick_low}
C {devices/lab_pin.sym} 800 3030 0 0 {name=l166 lab=low_b_stack2}
C {devices/lab_pin.sym} 800 3000 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3300 0 0 {name=M41 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l168 lab=low_b_stack2}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l169 lab=middle_off}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l170 lab=low_b_stack3}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 3300 0 0 {name=M42 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3270 0 0 {name=l172 lab=low_b_stack3}
C {devices/lab_pin.sym} 240 3300 0 0 {name=l173 lab=high_off}
C {devices/lab_pin.sym} 280 3330 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 280 3300 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 3300 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 3270 0 0 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 500 3300 0 0 {name=l177 lab=low_b}
C {devices/lab_pin.sym} 540 3330 0 0 {name=l178 lab=low_on}
C {devices/lab_pin.sym} 540 3300 0 0 {name=l179 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 3300 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 3270 0 0 {name=l180 lab=low_on}
C {devices/lab_pin.sym} 760 3300 0 0 {name=l181 lab=low_b}
C {devices/lab_pin.sym} 800 3330 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 800 3300 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=M45 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 0 {name=l184 lab=vdd}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l185 lab=low_on}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l186 lab=low_off}
C {devices/lab_pin.sym} 20 3600 0 0 {name=l187 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 3600 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3570 0 0 {name=l188 lab=low_off}
C {devices/lab_pin.sym} 240 3600 0 0 {name=l189 lab=low_on}
C {devices/lab_pin.sym} 280 3630 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 280 3600 0 0 {name=l191 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 3600 0 0 {name=M47 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {vcm_high gate drive} 560 3540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 3570 0 0 {name=l192 lab=vdd}
C {devices/lab_pin.sym} 500 3600 0 0 {name=l193 lab=hold}
C {devices/lab_pin.sym} 540 3630 0 0 {name=l194 lab=high_b}
C {devices/lab_pin.sym} 540 3600 0 0 {name=l195 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 3600 0 0 {name=M48 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 3570 0 0 {name=l196 lab=vdd}
C {devices/lab_pin.sym} 760 3600 0 0 {name=l197 lab=pick_high}
C {devices/lab_pin.sym} 800 3630 0 0 {name=l198 lab=high_b}
C {devices/lab_pin.sym} 800 3600 0 0 {name=l199 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 3900 0 0 {name=M49 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3870 0 0 {name=l200 lab=vdd}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l201 lab=middle_off}
C {devices/lab_pin.sym} 20 3930 0 0 {name=l202 lab=high_b}
C {devices/lab_pin.sym} 20 3900 0 0 {name=l203 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 3900 0 0 {name=M50 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3870 0 0 {name=l204 lab=vdd}
C {devices/lab_pin.sym} 240 3900 0 0 {name=l205 lab=low_off}
C {devices/lab_pin.sym} 280 3930 0 0 {name=l206 lab=high_b}
C {devices/lab_pin.sym} 280 3900 0 0 {name=l207 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 3900 0 0 {name=M51 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stack of four, twice the inverter's n width} 560 3840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 3870 0 0 {name=l208 lab=high_b}
C {devices/lab_pin.sym} 500 3900 0 0 {name=l209 lab=hold}
C {devices/lab_pin.sym} 540 3930 0 0 {name=l210 lab=high_b_stack1}
C {devices/lab_pin.sym} 540 3900 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 3900 0 0 {name=M52 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 3870 0 0 {name=l212 lab=high_b_stack1}
C {devices/lab_pin.sym} 760 3900 0 0 {name=l213 lab=pick_high}
C {devices/lab_pin.sym} 800 3930 0 0 {name=l214 lab=high_b_stack2}
C {devices/lab_pin.sym} 800 3900 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 4200 0 0 {name=M53 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4170 0 0 {name=l216 lab=high_b_stack2}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l217 lab=middle_off}
C {devices/lab_pin.sym} 20 4230 0 0 {name=l218 lab=high_b_stack3}
C {devices/lab_pin.sym} 20 4200 0 0 {name=l219 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 4200 0 0 {name=M54 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 4170 0 0 {name=l220 lab=high_b_stack3}
C {devices/lab_pin.sym} 240 4200 0 0 {name=l221 lab=low_off}
C {devices/lab_pin.sym} 280 4230 0 0 {name=l222 lab=vss}
C {devices/lab_pin.sym} 280 4200 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 4200 0 0 {name=M55 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 4170 0 0 {name=l224 lab=vdd}
C {devices/lab_pin.sym} 500 4200 0 0 {name=l225 lab=high_b}
C {devices/lab_pin.sym} 540 4230 0 0 {name=l226 lab=high_on}
C {devices/lab_pin.sym} 540 4200 0 0 {name=l227 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 4200 0 0 {name=M56 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 4170 0 0 {name=l228 lab=high_on}
C {devices/lab_pin.sym} 760 4200 0 0 {name=l229 lab=high_b}
C {devices/lab_pin.sym} 800 4230 0 0 {name=l230 lab=vss}
C {devices/lab_pin.sym} 800 4200 0 0 {name=l231 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 4500 0 0 {name=M57 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4470 0 0 {name=l232 lab=vdd}
C {devices/lab_pin.sym} -20 4500 0 0 {name=l233 lab=high_on}
C {devices/lab_pin.sym} 20 4530 0 0 {name=l234 lab=high_off}
C {devices/lab_pin.sym} 20 4500 0 0 {name=l235 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 4500 0 0 {name=M58 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 4470 0 0 {name=l236 lab=high_off}
C {devices/lab_pin.sym} 240 4500 0 0 {name=l237 lab=high_on}
C {devices/lab_pin.sym} 280 4530 0 0 {name=l238 lab=vss}
C {devices/lab_pin.sym} 280 4500 0 0 {name=l239 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 4500 0 0 {name=M59 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {vcm gate drive} 560 4440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 4470 0 0 {name=l240 lab=vdd}
C {devices/lab_pin.sym} 500 4500 0 0 {name=l241 lab=hold}
C {devices/lab_pin.sym} 540 4530 0 0 {name=l242 lab=middle_b}
C {devices/lab_pin.sym} 540 4500 0 0 {name=l243 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 4500 0 0 {name=M60 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 4470 0 0 {name=l244 lab=vdd}
C {devices/lab_pin.sym} 760 4500 0 0 {name=l245 lab=pick_middle}
C {devices/lab_pin.sym} 800 4530 0 0 {name=l246 lab=middle_b}
C {devices/lab_pin.sym} 800 4500 0 0 {name=l247 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 4800 0 0 {name=M61 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4770 0 0 {name=l248 lab=vdd}
C {devices/lab_pin.sym} -20 4800 0 0 {name=l249 lab=low_off}
C {devices/lab_pin.sym} 20 4830 0 0 {name=l250 lab=middle_b}
C {devices/lab_pin.sym} 20 4800 0 0 {name=l251 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 4800 0 0 {name=M62 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 4770 0 0 {name=l252 lab=vdd}
C {devices/lab_pin.sym} 240 4800 0 0 {name=l253 lab=high_off}
C {devices/lab_pin.sym} 280 4830 0 0 {name=l254 lab=middle_b}
C {devices/lab_pin.sym} 280 4800 0 0 {name=l255 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 4800 0 0 {name=M63 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stack of four, twice the inverter's n width} 560 4740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 4770 0 0 {name=l256 lab=middle_b}
C {devices/lab_pin.sym} 500 4800 0 0 {name=l257 lab=hold}
C {devices/lab_pin.sym} 540 4830 0 0 {name=l258 lab=middle_b_stack1}
C {devices/lab_pin.sym} 540 4800 0 0 {name=l259 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 4800 0 0 {name=M64 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 4770 0 0 {name=l260 lab=middle_b_stack1}
C {devices/lab_pin.sym} 760 4800 0 0 {name=l261 lab=pick_middle}
C {devices/lab_pin.sym} 800 4830 0 0 {name=l262 lab=middle_b_stack2}
C {devices/lab_pin.sym} 800 4800 0 0 {name=l263 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 5100 0 0 {name=M65 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5070 0 0 {name=l264 lab=middle_b_stack2}
C {devices/lab_pin.sym} -20 5100 0 0 {name=l265 lab=low_off}
C {devices/lab_pin.sym} 20 5130 0 0 {name=l266 lab=middle_b_stack3}
C {devices/lab_pin.sym} 20 5100 0 0 {name=l267 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 5100 0 0 {name=M66 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 5070 0 0 {name=l268 lab=middle_b_stack3}
C {devices/lab_pin.sym} 240 5100 0 0 {name=l269 lab=high_off}
C {devices/lab_pin.sym} 280 5130 0 0 {name=l270 lab=vss}
C {devices/lab_pin.sym} 280 5100 0 0 {name=l271 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 5100 0 0 {name=M67 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 5070 0 0 {name=l272 lab=vdd}
C {devices/lab_pin.sym} 500 5100 0 0 {name=l273 lab=middle_b}
C {devices/lab_pin.sym} 540 5130 0 0 {name=l274 lab=middle_on}
C {devices/lab_pin.sym} 540 5100 0 0 {name=l275 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 5100 0 0 {name=M68 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 5070 0 0 {name=l276 lab=middle_on}
C {devices/lab_pin.sym} 760 5100 0 0 {name=l277 lab=middle_b}
C {devices/lab_pin.sym} 800 5130 0 0 {name=l278 lab=vss}
C {devices/lab_pin.sym} 800 5100 0 0 {name=l279 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 5400 0 0 {name=M69 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5370 0 0 {name=l280 lab=vdd}
C {devices/lab_pin.sym} -20 5400 0 0 {name=l281 lab=middle_on}
C {devices/lab_pin.sym} 20 5430 0 0 {name=l282 lab=middle_off}
C {devices/lab_pin.sym} 20 5400 0 0 {name=l283 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 5400 0 0 {name=M70 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 5370 0 0 {name=l284 lab=middle_off}
C {devices/lab_pin.sym} 240 5400 0 0 {name=l285 lab=middle_on}
C {devices/lab_pin.sym} 280 5430 0 0 {name=l286 lab=vss}
C {devices/lab_pin.sym} 280 5400 0 0 {name=l287 lab=vss}
