v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vctrl window monitor} -160 -260 0 0 0.4 0.4 {}
T {vctrl reaches only the gates of two followers, each compared on every ref edge against an equal follower of its threshold} -160 -220 0 0 0.2 0.2 {}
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
T {equal leg, vdd/3 across it} 300 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l4 lab=threshold_high}
C {devices/lab_pin.sym} 260 30 0 0 {name=l5 lab=threshold_low}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 520 0 0 0 {name=R3 L=64 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {equal leg, vdd/3 across it} 560 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l7 lab=threshold_low}
C {devices/lab_pin.sym} 520 30 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MC1 W=14 L=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.6 pF, near the 1.5 pF on vctrl, so the kick through each follower is alike on both sides} 820 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 760 0 0 0 {name=l11 lab=threshold_high}
C {devices/lab_pin.sym} 800 30 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MC2 W=14 L=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MC1} 1080 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l15 lab=threshold_low}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MI1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {small: drives only one tail and four discharge gates} 1340 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l19 lab=ref}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l20 lab=ref_b}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l21 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MI1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half of MI1P for equal edges} 1600 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l22 lab=ref_b}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l23 lab=ref}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1820 0 0 0 {name=RFL1 L=32 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {2.2 to 5 uA: enough gm that the follower lag leaves under 10 nS of negative conductance on vctrl at 2 MHz} 1860 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=follow_vctrl_low}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 0 0 0 {name=MFL1 W=1.5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {1.5 by 1 um: a few fF of gate, fair matching; lvt keeps the source 0.24 V below vdd at ss, -40 C} 2120 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l29 lab=follow_vctrl_low}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l30 lab=vctrl}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2340 0 0 0 {name=RFL2 L=32 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {as RFL1} 2380 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2340 -30 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 2340 30 0 0 {name=l34 lab=follow_threshold_low}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MFL2 W=1.5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {equal to MFL1 so the level shift cancels} 40 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l36 lab=follow_threshold_low}
C {devices/lab_pin.sym} -20 300 0 0 {name=l37 lab=threshold_low}
C {devices/lab_pin.sym} 20 330 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l39 lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 260 300 0 0 {name=RFH1 L=48 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {2.2 to 3.5 uA with 0.33 to 0.45 V on the source, near the gm of MFL1} 300 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 260 270 0 0 {name=l40 lab=follow_vctrl_high}
C {devices/lab_pin.sym} 260 330 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 240 300 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=MFH1 W=1.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.5 by 1 um: a few fF of gate, fair matching} 560 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 270 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 500 300 0 0 {name=l44 lab=vctrl}
C {devices/lab_pin.sym} 540 330 0 0 {name=l45 lab=follow_vctrl_high}
C {devices/lab_pin.sym} 540 300 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 780 300 0 0 {name=RFH2 L=48 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {as RFH1} 820 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 270 0 0 {name=l47 lab=follow_threshold_high}
C {devices/lab_pin.sym} 780 330 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 760 300 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 300 0 0 {name=MFH2 W=1.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {equal to MFH1 so the level shift cancels} 1080 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l51 lab=threshold_high}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l52 lab=follow_threshold_high}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=CFL1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {100 fF absorbs the latch kick, which without it swung this node by 280 mV and vctrl by 3 mV through Cgs} 1340 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l54 lab=follow_vctrl_low}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 300 0 0 {name=CFL2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {as CFL1, keeps both inputs alike} 1600 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1560 270 0 0 {name=l56 lab=follow_threshold_low}
C {devices/lab_pin.sym} 1560 330 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 300 0 0 {name=CFH1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {as CFL1} 1860 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l58 lab=follow_vctrl_high}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 300 0 0 {name=CFH2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {as CFL1} 2120 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2080 270 0 0 {name=l60 lab=follow_threshold_high}
C {devices/lab_pin.sym} 2080 330 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 300 0 0 {name=MH1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {evaluates while ref is high, sized as the NMOS tail} 2380 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2360 270 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 2320 300 0 0 {name=l63 lab=ref_b}
C {devices/lab_pin.sym} 2360 330 0 0 {name=l64 lab=tail_h}
C {devices/lab_pin.sym} 2360 300 0 0 {name=l65 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MH2 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PMOS pair takes the NMOS followers near 0.33 to 0.45 V; L = 0.5 um for matching} 40 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l66 lab=tail_h}
C {devices/lab_pin.sym} -20 600 0 0 {name=l67 lab=follow_threshold_high}
C {devices/lab_pin.sym} 20 630 0 0 {name=l68 lab=left_h}
C {devices/lab_pin.sym} 20 600 0 0 {name=l69 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MH3 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MH2} 300 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 570 0 0 {name=l70 lab=tail_h}
C {devices/lab_pin.sym} 240 600 0 0 {name=l71 lab=follow_vctrl_high}
C {devices/lab_pin.sym} 280 630 0 0 {name=l72 lab=right_h}
C {devices/lab_pin.sym} 280 600 0 0 {name=l73 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=MH4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {regenerative pair, minimum length for speed} 560 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 570 0 0 {name=l74 lab=left_h}
C {devices/lab_pin.sym} 500 600 0 0 {name=l75 lab=latch_reset_h}
C {devices/lab_pin.sym} 540 630 0 0 {name=l76 lab=latch_set_h}
C {devices/lab_pin.sym} 540 600 0 0 {name=l77 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=MH5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MH4} 820 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 570 0 0 {name=l78 lab=right_h}
C {devices/lab_pin.sym} 760 600 0 0 {name=l79 lab=latch_set_h}
C {devices/lab_pin.sym} 800 630 0 0 {name=l80 lab=latch_reset_h}
C {devices/lab_pin.sym} 800 600 0 0 {name=l81 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MH6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NMOS half of the latch, as MH4} 1080 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l82 lab=latch_set_h}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l83 lab=latch_reset_h}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MH7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MH6} 1340 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l86 lab=latch_reset_h}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l87 lab=latch_set_h}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=MH8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {discharge while ref is low, minimum size} 1600 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l90 lab=latch_set_h}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l91 lab=ref_b}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 600 0 0 {name=MH9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MH8} 1860 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1840 570 0 0 {name=l94 lab=latch_reset_h}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l95 lab=ref_b}
C {devices/lab_pin.sym} 1840 630 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 600 0 0 {name=MH10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {clears the pair drains, minimum size} 2120 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l98 lab=left_h}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l99 lab=ref_b}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 600 0 0 {name=MH11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MH10} 2380 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2360 570 0 0 {name=l102 lab=right_h}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l103 lab=ref_b}
C {devices/lab_pin.sym} 2360 630 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 2360 600 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=XH1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {equal buffers keep the latch load independent of the held state} 40 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l107 lab=latch_set_h}
C {devices/lab_pin.sym} 20 930 0 0 {name=l108 lab=set_b_h}
C {devices/lab_pin.sym} 20 900 0 0 {name=l109 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 900 0 0 {name=XH1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 300 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 870 0 0 {name=l110 lab=set_b_h}
C {devices/lab_pin.sym} 240 900 0 0 {name=l111 lab=latch_set_h}
C {devices/lab_pin.sym} 280 930 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 280 900 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 900 0 0 {name=XH2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as XH1P} 560 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 870 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 500 900 0 0 {name=l115 lab=latch_reset_h}
C {devices/lab_pin.sym} 540 930 0 0 {name=l116 lab=reset_b_h}
C {devices/lab_pin.sym} 540 900 0 0 {name=l117 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 900 0 0 {name=XH2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as XH1N} 820 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 870 0 0 {name=l118 lab=reset_b_h}
C {devices/lab_pin.sym} 760 900 0 0 {name=l119 lab=latch_reset_h}
C {devices/lab_pin.sym} 800 930 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 800 900 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 900 0 0 {name=XH3PA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {NAND set-reset latch keeps the decision through the discharge; stacked NMOS twice minimum} 1080 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l123 lab=set_b_h}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l124 lab=hold_h}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l125 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 900 0 0 {name=XH3PB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as XH3PA} 1340 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 870 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l127 lab=hold_b_h}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l128 lab=hold_h}
C {devices/lab_pin.sym} 1320 900 0 0 {name=l129 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 900 0 0 {name=XH3NA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stacked pair, twice minimum} 1600 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1580 870 0 0 {name=l130 lab=hold_h}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l131 lab=set_b_h}
C {devices/lab_pin.sym} 1580 930 0 0 {name=l132 lab=xh3_stack}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 900 0 0 {name=XH3NB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as XH3NA} 1860 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1840 870 0 0 {name=l134 lab=xh3_stack}
C {devices/lab_pin.sym} 1800 900 0 0 {name=l135 lab=hold_b_h}
C {devices/lab_pin.sym} 1840 930 0 0 {name=l136 lab=vss}
C {devices/lab_pin.sym} 1840 900 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 900 0 0 {name=XH4PA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as XH3PA} 2120 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 2060 900 0 0 {name=l139 lab=reset_b_h}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l140 lab=hold_b_h}
C {devices/lab_pin.sym} 2100 900 0 0 {name=l141 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2340 900 0 0 {name=XH4PB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as XH3PA} 2380 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2360 870 0 0 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 2320 900 0 0 {name=l143 lab=hold_h}
C {devices/lab_pin.sym} 2360 930 0 0 {name=l144 lab=hold_b_h}
C {devices/lab_pin.sym} 2360 900 0 0 {name=l145 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=XH4NA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as XH3NA} 40 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l146 lab=hold_b_h}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l147 lab=reset_b_h}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l148 lab=xh4_stack}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=XH4NB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as XH3NA} 300 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 1170 0 0 {name=l150 lab=xh4_stack}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l151 lab=hold_h}
C {devices/lab_pin.sym} 280 1230 0 0 {name=l152 lab=vss}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=XH5P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the logic's input and wiring, twice the latch devices} 560 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l155 lab=hold_b_h}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l156 lab=vctrl_high}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l157 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=XH5N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half of XH5P} 820 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l158 lab=vctrl_high}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l159 lab=hold_b_h}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l160 lab=vss}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=ML1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {evaluates while ref is high, 2 um for a sub-ns decision} 1080 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l162 lab=tail_l}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l163 lab=ref}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l164 lab=vss}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1200 0 0 {name=ML2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {inputs sit near 1.0 to 1.4 V; L = 0.5 um for matching} 1340 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l166 lab=left_l}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l167 lab=follow_threshold_low}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l168 lab=tail_l}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1200 0 0 {name=ML3 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {as ML2} 1600 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1580 1170 0 0 {name=l170 lab=right_l}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l171 lab=follow_vctrl_low}
C {devices/lab_pin.sym} 1580 1230 0 0 {name=l172 lab=tail_l}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l173 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1200 0 0 {name=ML4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {regenerative pair, minimum length for speed} 1860 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1840 1170 0 0 {name=l174 lab=latch_n_l}
C {devices/lab_pin.sym} 1800 1200 0 0 {name=l175 lab=latch_p_l}
C {devices/lab_pin.sym} 1840 1230 0 0 {name=l176 lab=left_l}
C {devices/lab_pin.sym} 1840 1200 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1200 0 0 {name=ML5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as ML4} 2120 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l178 lab=latch_p_l}
C {devices/lab_pin.sym} 2060 1200 0 0 {name=l179 lab=latch_n_l}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l180 lab=right_l}
C {devices/lab_pin.sym} 2100 1200 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1200 0 0 {name=ML6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PMOS half of the latch, as ML4} 2380 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2360 1170 0 0 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 2320 1200 0 0 {name=l183 lab=latch_p_l}
C {devices/lab_pin.sym} 2360 1230 0 0 {name=l184 lab=latch_n_l}
C {devices/lab_pin.sym} 2360 1200 0 0 {name=l185 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=ML7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as ML6} 40 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l186 lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l187 lab=latch_n_l}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l188 lab=latch_p_l}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l189 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 1500 0 0 {name=ML8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {precharge while ref is low, twice minimum width} 300 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 240 1500 0 0 {name=l191 lab=ref}
C {devices/lab_pin.sym} 280 1530 0 0 {name=l192 lab=latch_n_l}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l193 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1500 0 0 {name=ML9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as ML8} 560 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l195 lab=ref}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l196 lab=latch_p_l}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l197 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 1500 0 0 {name=ML10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {clears the pair drains, minimum size} 820 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 760 1500 0 0 {name=l199 lab=ref}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l200 lab=left_l}
C {devices/lab_pin.sym} 800 1500 0 0 {name=l201 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1500 0 0 {name=ML11 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as ML10} 1080 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l203 lab=ref}
C {devices/lab_pin.sym} 1060 1530 0 0 {name=l204 lab=right_l}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l205 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1500 0 0 {name=XL1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {equal buffers keep the latch load independent of the held state} 1340 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 1470 0 0 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l207 lab=latch_n_l}
C {devices/lab_pin.sym} 1320 1530 0 0 {name=l208 lab=set_l}
C {devices/lab_pin.sym} 1320 1500 0 0 {name=l209 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1500 0 0 {name=XL1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 1600 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1580 1470 0 0 {name=l210 lab=set_l}
C {devices/lab_pin.sym} 1540 1500 0 0 {name=l211 lab=latch_n_l}
C {devices/lab_pin.sym} 1580 1530 0 0 {name=l212 lab=vss}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l213 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1500 0 0 {name=XL2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as XL1P} 1860 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1840 1470 0 0 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 1800 1500 0 0 {name=l215 lab=latch_p_l}
C {devices/lab_pin.sym} 1840 1530 0 0 {name=l216 lab=reset_l}
C {devices/lab_pin.sym} 1840 1500 0 0 {name=l217 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1500 0 0 {name=XL2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as XL1N} 2120 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2100 1470 0 0 {name=l218 lab=reset_l}
C {devices/lab_pin.sym} 2060 1500 0 0 {name=l219 lab=latch_p_l}
C {devices/lab_pin.sym} 2100 1530 0 0 {name=l220 lab=vss}
C {devices/lab_pin.sym} 2100 1500 0 0 {name=l221 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1500 0 0 {name=XL3PA W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {NOR set-reset latch keeps the decision through precharge; stacked PMOS three times minimum} 2380 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2360 1470 0 0 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 2320 1500 0 0 {name=l223 lab=reset_l}
C {devices/lab_pin.sym} 2360 1530 0 0 {name=l224 lab=xl3_stack}
C {devices/lab_pin.sym} 2360 1500 0 0 {name=l225 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=XL3PB W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as XL3PA} 40 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l226 lab=xl3_stack}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l227 lab=hold_b_l}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l228 lab=hold_l}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l229 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1800 0 0 {name=XL3NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, in parallel} 300 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 1770 0 0 {name=l230 lab=hold_l}
C {devices/lab_pin.sym} 240 1800 0 0 {name=l231 lab=reset_l}
C {devices/lab_pin.sym} 280 1830 0 0 {name=l232 lab=vss}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l233 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1800 0 0 {name=XL3NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as XL3NA} 560 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 1770 0 0 {name=l234 lab=hold_l}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l235 lab=hold_b_l}
C {devices/lab_pin.sym} 540 1830 0 0 {name=l236 lab=vss}
C {devices/lab_pin.sym} 540 1800 0 0 {name=l237 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 1800 0 0 {name=XL4PA W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as XL3PA} 820 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l238 lab=vdd}
C {devices/lab_pin.sym} 760 1800 0 0 {name=l239 lab=set_l}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l240 lab=xl4_stack}
C {devices/lab_pin.sym} 800 1800 0 0 {name=l241 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1800 0 0 {name=XL4PB W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as XL3PA} 1080 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 1770 0 0 {name=l242 lab=xl4_stack}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l243 lab=hold_l}
C {devices/lab_pin.sym} 1060 1830 0 0 {name=l244 lab=hold_b_l}
C {devices/lab_pin.sym} 1060 1800 0 0 {name=l245 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1800 0 0 {name=XL4NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as XL3NA} 1340 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 1770 0 0 {name=l246 lab=hold_b_l}
C {devices/lab_pin.sym} 1280 1800 0 0 {name=l247 lab=set_l}
C {devices/lab_pin.sym} 1320 1830 0 0 {name=l248 lab=vss}
C {devices/lab_pin.sym} 1320 1800 0 0 {name=l249 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1800 0 0 {name=XL4NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as XL3NA} 1600 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1580 1770 0 0 {name=l250 lab=hold_b_l}
C {devices/lab_pin.sym} 1540 1800 0 0 {name=l251 lab=hold_l}
C {devices/lab_pin.sym} 1580 1830 0 0 {name=l252 lab=vss}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l253 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1800 0 0 {name=XL5P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the logic's input and wiring, twice the latch devices} 1860 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1840 1770 0 0 {name=l254 lab=vdd}
C {devices/lab_pin.sym} 1800 1800 0 0 {name=l255 lab=hold_b_l}
C {devices/lab_pin.sym} 1840 1830 0 0 {name=l256 lab=vctrl_low}
C {devices/lab_pin.sym} 1840 1800 0 0 {name=l257 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1800 0 0 {name=XL5N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half of XL5P} 2120 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2100 1770 0 0 {name=l258 lab=vctrl_low}
C {devices/lab_pin.sym} 2060 1800 0 0 {name=l259 lab=hold_b_l}
C {devices/lab_pin.sym} 2100 1830 0 0 {name=l260 lab=vss}
C {devices/lab_pin.sym} 2100 1800 0 0 {name=l261 lab=vss}
