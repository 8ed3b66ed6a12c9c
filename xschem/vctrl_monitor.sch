v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vctrl window monitor} -160 -260 0 0 0.4 0.4 {}
T {window comparators on the control voltage, sampled on every ref edge} -160 -220 0 0 0.2 0.2 {}
T {thresholds are vdd/3 and 2 vdd/3 of one poly divider} -160 -200 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=vctrl}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=vctrl_high}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=vctrl_low}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 0 0 0 {name=R1 L=64 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {three equal legs of about 200 kOhm, 3 uA} 40 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=threshold_high}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 260 0 0 0 {name=R2 L=64 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l4 lab=threshold_high}
C {devices/lab_pin.sym} 260 30 0 0 {name=l5 lab=threshold_low}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 520 0 0 0 {name=R3 L=64 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l7 lab=threshold_low}
C {devices/lab_pin.sym} 520 30 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MC1 W=14 L=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.5 pF, as on vctrl, so the kick is common to both inputs} 820 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 760 0 0 0 {name=l11 lab=threshold_high}
C {devices/lab_pin.sym} 800 30 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MC2 W=14 L=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l15 lab=threshold_low}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1300 0 0 0 {name=R4 L=32 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {100 kOhm isolates vctrl from the comparators' kick} 1340 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l18 lab=vctrl}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l19 lab=vctrl_sample}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MC3 W=14 L=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.5 pF, 150 ns, as slow as band tracking allows} 1600 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l22 lab=vctrl_sample}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MH1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {evaluates while ref is high} 1860 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l25 lab=tail_h}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l26 lab=ref}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 0 0 0 {name=MH2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {low-threshold pair works down to 0.6 V} 2120 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l29 lab=left_h}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l30 lab=vctrl_sample}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l31 lab=tail_h}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 0 0 0 {name=MH3 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2360 -30 0 0 {name=l33 lab=right_h}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l34 lab=threshold_high}
C {devices/lab_pin.sym} 2360 30 0 0 {name=l35 lab=tail_h}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MH4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {regenerative pair} 40 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l37 lab=latch_n_h}
C {devices/lab_pin.sym} -20 300 0 0 {name=l38 lab=latch_p_h}
C {devices/lab_pin.sym} 20 330 0 0 {name=l39 lab=left_h}
C {devices/lab_pin.sym} 20 300 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 300 0 0 {name=MH5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 270 0 0 {name=l41 lab=latch_p_h}
C {devices/lab_pin.sym} 240 300 0 0 {name=l42 lab=latch_n_h}
C {devices/lab_pin.sym} 280 330 0 0 {name=l43 lab=right_h}
C {devices/lab_pin.sym} 280 300 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=MH6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 540 330 0 0 {name=l46 lab=latch_n_h}
C {devices/lab_pin.sym} 500 300 0 0 {name=l47 lab=latch_p_h}
C {devices/lab_pin.sym} 540 300 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 300 0 0 {name=MH7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 800 330 0 0 {name=l50 lab=latch_p_h}
C {devices/lab_pin.sym} 760 300 0 0 {name=l51 lab=latch_n_h}
C {devices/lab_pin.sym} 800 300 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 300 0 0 {name=MH8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {precharge while ref is low} 1080 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l54 lab=latch_n_h}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l55 lab=ref}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=MH9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l58 lab=latch_p_h}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l59 lab=ref}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 300 0 0 {name=MH10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l62 lab=left_h}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l63 lab=ref}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 300 0 0 {name=MH11 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 270 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1840 330 0 0 {name=l66 lab=right_h}
C {devices/lab_pin.sym} 1800 300 0 0 {name=l67 lab=ref}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 300 0 0 {name=XH1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {equal buffers keep the latch load independent of the held state} 2120 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l70 lab=set_h}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l71 lab=latch_n_h}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 300 0 0 {name=XH1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 270 0 0 {name=l73 lab=set_h}
C {devices/lab_pin.sym} 2320 300 0 0 {name=l74 lab=latch_n_h}
C {devices/lab_pin.sym} 2360 330 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2360 300 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=XH2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 20 630 0 0 {name=l78 lab=reset_h}
C {devices/lab_pin.sym} -20 600 0 0 {name=l79 lab=latch_p_h}
C {devices/lab_pin.sym} 20 600 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=XH2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 570 0 0 {name=l81 lab=reset_h}
C {devices/lab_pin.sym} 240 600 0 0 {name=l82 lab=latch_p_h}
C {devices/lab_pin.sym} 280 630 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 280 600 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=XH3PA W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {set-reset latch keeps the decision through precharge} 560 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 570 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 540 630 0 0 {name=l86 lab=xh3_stack}
C {devices/lab_pin.sym} 500 600 0 0 {name=l87 lab=reset_h}
C {devices/lab_pin.sym} 540 600 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=XH3PB W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l89 lab=xh3_stack}
C {devices/lab_pin.sym} 800 630 0 0 {name=l90 lab=hold_h}
C {devices/lab_pin.sym} 760 600 0 0 {name=l91 lab=hold_b_h}
C {devices/lab_pin.sym} 800 600 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=XH3NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l93 lab=hold_h}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l94 lab=reset_h}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=XH3NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l97 lab=hold_h}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l98 lab=hold_b_h}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=XH4PA W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l102 lab=xh4_stack}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l103 lab=set_h}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 600 0 0 {name=XH4PB W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 570 0 0 {name=l105 lab=xh4_stack}
C {devices/lab_pin.sym} 1840 630 0 0 {name=l106 lab=hold_b_h}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l107 lab=hold_h}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 600 0 0 {name=XH4NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l109 lab=hold_b_h}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l110 lab=set_h}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 600 0 0 {name=XH4NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 570 0 0 {name=l113 lab=hold_b_h}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l114 lab=hold_h}
C {devices/lab_pin.sym} 2360 630 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2360 600 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=XH5P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 20 930 0 0 {name=l118 lab=vctrl_high}
C {devices/lab_pin.sym} -20 900 0 0 {name=l119 lab=hold_b_h}
C {devices/lab_pin.sym} 20 900 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 900 0 0 {name=XH5N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 870 0 0 {name=l121 lab=vctrl_high}
C {devices/lab_pin.sym} 240 900 0 0 {name=l122 lab=hold_b_h}
C {devices/lab_pin.sym} 280 930 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 280 900 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 900 0 0 {name=ML1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 870 0 0 {name=l125 lab=tail_l}
C {devices/lab_pin.sym} 500 900 0 0 {name=l126 lab=ref}
C {devices/lab_pin.sym} 540 930 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 540 900 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 900 0 0 {name=ML2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 870 0 0 {name=l129 lab=left_l}
C {devices/lab_pin.sym} 760 900 0 0 {name=l130 lab=threshold_low}
C {devices/lab_pin.sym} 800 930 0 0 {name=l131 lab=tail_l}
C {devices/lab_pin.sym} 800 900 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 900 0 0 {name=ML3 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l133 lab=right_l}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l134 lab=vctrl_sample}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l135 lab=tail_l}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 900 0 0 {name=ML4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 870 0 0 {name=l137 lab=latch_n_l}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l138 lab=latch_p_l}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l139 lab=left_l}
C {devices/lab_pin.sym} 1320 900 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 900 0 0 {name=ML5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 870 0 0 {name=l141 lab=latch_p_l}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l142 lab=latch_n_l}
C {devices/lab_pin.sym} 1580 930 0 0 {name=l143 lab=right_l}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 900 0 0 {name=ML6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 870 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1840 930 0 0 {name=l146 lab=latch_n_l}
C {devices/lab_pin.sym} 1800 900 0 0 {name=l147 lab=latch_p_l}
C {devices/lab_pin.sym} 1840 900 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 900 0 0 {name=ML7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l150 lab=latch_p_l}
C {devices/lab_pin.sym} 2060 900 0 0 {name=l151 lab=latch_n_l}
C {devices/lab_pin.sym} 2100 900 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2340 900 0 0 {name=ML8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 870 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 2360 930 0 0 {name=l154 lab=latch_n_l}
C {devices/lab_pin.sym} 2320 900 0 0 {name=l155 lab=ref}
C {devices/lab_pin.sym} 2360 900 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=ML9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l158 lab=latch_p_l}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l159 lab=ref}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 1200 0 0 {name=ML10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1170 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 280 1230 0 0 {name=l162 lab=left_l}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l163 lab=ref}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=ML11 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l166 lab=right_l}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l167 lab=ref}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 1200 0 0 {name=XL1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l170 lab=set_l}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l171 lab=latch_n_l}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=XL1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l173 lab=set_l}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l174 lab=latch_n_l}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=XL2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l178 lab=reset_l}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l179 lab=latch_p_l}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1200 0 0 {name=XL2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1170 0 0 {name=l181 lab=reset_l}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l182 lab=latch_p_l}
C {devices/lab_pin.sym} 1580 1230 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1200 0 0 {name=XL3PA W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1170 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1840 1230 0 0 {name=l186 lab=xl3_stack}
C {devices/lab_pin.sym} 1800 1200 0 0 {name=l187 lab=reset_l}
C {devices/lab_pin.sym} 1840 1200 0 0 {name=l188 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1200 0 0 {name=XL3PB W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l189 lab=xl3_stack}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l190 lab=hold_l}
C {devices/lab_pin.sym} 2060 1200 0 0 {name=l191 lab=hold_b_l}
C {devices/lab_pin.sym} 2100 1200 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1200 0 0 {name=XL3NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1170 0 0 {name=l193 lab=hold_l}
C {devices/lab_pin.sym} 2320 1200 0 0 {name=l194 lab=reset_l}
C {devices/lab_pin.sym} 2360 1230 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 2360 1200 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=XL3NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l197 lab=hold_l}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l198 lab=hold_b_l}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 1500 0 0 {name=XL4PA W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 280 1530 0 0 {name=l202 lab=xl4_stack}
C {devices/lab_pin.sym} 240 1500 0 0 {name=l203 lab=set_l}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1500 0 0 {name=XL4PB W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l205 lab=xl4_stack}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l206 lab=hold_b_l}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l207 lab=hold_l}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 1500 0 0 {name=XL4NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l209 lab=hold_b_l}
C {devices/lab_pin.sym} 760 1500 0 0 {name=l210 lab=set_l}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 800 1500 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1500 0 0 {name=XL4NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l213 lab=hold_b_l}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l214 lab=hold_l}
C {devices/lab_pin.sym} 1060 1530 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1500 0 0 {name=XL5P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1470 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 1320 1530 0 0 {name=l218 lab=vctrl_low}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l219 lab=hold_b_l}
C {devices/lab_pin.sym} 1320 1500 0 0 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1500 0 0 {name=XL5N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1470 0 0 {name=l221 lab=vctrl_low}
C {devices/lab_pin.sym} 1540 1500 0 0 {name=l222 lab=hold_b_l}
C {devices/lab_pin.sym} 1580 1530 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l224 lab=vss}
