v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -200 -320 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=enable}
C {devices/opin.sym} -200 -160 0 0 {name=p2 lab=vcm}
C {devices/opin.sym} -200 -120 0 0 {name=p11 lab=vcm_low}
C {devices/opin.sym} -200 -80 0 0 {name=p12 lab=vcm_high}
C {devices/opin.sym} -200 -40 0 0 {name=p3 lab=icp}
C {devices/opin.sym} -200 0 0 0 {name=p4 lab=ivr_band}
C {devices/opin.sym} -200 40 0 0 {name=p5 lab=igm_band}
C {devices/opin.sym} -200 80 0 0 {name=p6 lab=isense}
C {devices/opin.sym} -200 120 0 0 {name=p7 lab=iamp_d}
C {devices/opin.sym} -200 160 0 0 {name=p8 lab=iamp_f}
C {devices/iopin.sym} -200 200 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -200 240 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {enable inverter} 40 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=enable}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=disable}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum size} 520 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l5 lab=disable}
C {devices/lab_pin.sym} 460 0 0 0 {name=l6 lab=enable}
C {devices/lab_pin.sym} 500 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 0 0 0 {name=R1 L=1.75 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {vcm divider, 3 + 3 units of 5.6k, so that a hold step charging C1 from a tap settles within 4 us and moves vcm under 0.1 mV} 1000 -60 0 0 0.15 0.15 {}
T {no decoupling on vcm_high and vcm_low, it only adds charge that the taps must move in a hold step} 1000 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 960 30 0 0 {name=l10 lab=divider_top1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1440 0 0 0 {name=R2 L=1.75 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {unit} 1480 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l12 lab=divider_top1}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l13 lab=vcm_high}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1920 0 0 0 {name=R3 L=1.75 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {unit} 1960 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l15 lab=vcm_high}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l16 lab=vcm}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2400 0 0 0 {name=R4 L=1.75 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {unit} 2440 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l18 lab=vcm}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l19 lab=vcm_low}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 280 0 0 {name=R5 L=1.75 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {unit} 40 220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 250 0 0 {name=l21 lab=vcm_low}
C {devices/lab_pin.sym} 0 310 0 0 {name=l22 lab=divider_bottom2}
C {devices/lab_pin.sym} -20 280 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 480 280 0 0 {name=R6 L=1.75 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {unit} 520 220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 250 0 0 {name=l24 lab=divider_bottom2}
C {devices/lab_pin.sym} 480 310 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 460 280 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 280 0 0 {name=C1 W=40 L=40 MF=2 model=cap_mim_m3_1 spiceprefix=X}
T {about 6.4 pF of MIM to vss} 1000 220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 960 250 0 0 {name=l27 lab=vcm}
C {devices/lab_pin.sym} 960 310 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 280 0 0 {name=M3 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt pair leaves 0.2 V or more on the tail} 1480 220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1460 250 0 0 {name=l29 lab=amp_mirror}
C {devices/lab_pin.sym} 1420 280 0 0 {name=l30 lab=vcm}
C {devices/lab_pin.sym} 1460 310 0 0 {name=l31 lab=amp_tail}
C {devices/lab_pin.sym} 1460 280 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 280 0 0 {name=M4 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {matches M3} 1960 220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 250 0 0 {name=l33 lab=amp_out}
C {devices/lab_pin.sym} 1900 280 0 0 {name=l34 lab=vr_sense}
C {devices/lab_pin.sym} 1940 310 0 0 {name=l35 lab=amp_tail}
C {devices/lab_pin.sym} 1940 280 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 280 0 0 {name=M5 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {lvt load, amp_out must reach 1.6 V} 2440 220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 250 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 2380 280 0 0 {name=l38 lab=amp_mirror}
C {devices/lab_pin.sym} 2420 310 0 0 {name=l39 lab=amp_mirror}
C {devices/lab_pin.sym} 2420 280 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 560 0 0 {name=M6 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {matches M5} 40 500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 530 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -20 560 0 0 {name=l42 lab=amp_mirror}
C {devices/lab_pin.sym} 20 590 0 0 {name=l43 lab=amp_out}
C {devices/lab_pin.sym} 20 560 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 560 0 0 {name=M7 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail, 10 uA copy of the constant-gm diode} 520 500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 500 530 0 0 {name=l45 lab=amp_tail}
C {devices/lab_pin.sym} 460 560 0 0 {name=l46 lab=gm_nbias}
C {devices/lab_pin.sym} 500 590 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 500 560 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 560 0 0 {name=M8 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {compensation, about 0.9 pF} 1000 500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 530 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 940 560 0 0 {name=l50 lab=amp_out}
C {devices/lab_pin.sym} 980 590 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 980 560 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 560 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds the follower off} 1480 500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1460 530 0 0 {name=l53 lab=amp_out}
C {devices/lab_pin.sym} 1420 560 0 0 {name=l54 lab=disable}
C {devices/lab_pin.sym} 1460 590 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1460 560 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 560 0 0 {name=M10 W=20 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {follower, lvt and wide, 0.19 V of drain headroom at ss} 1960 500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 530 0 0 {name=l57 lab=vr_pbias}
C {devices/lab_pin.sym} 1900 560 0 0 {name=l58 lab=amp_out}
C {devices/lab_pin.sym} 1940 590 0 0 {name=l59 lab=vr_sense}
C {devices/lab_pin.sym} 1940 560 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2400 560 0 0 {name=R7 L=7.025 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {4 units, 90k, same type as the filter resistor} 2440 500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2400 530 0 0 {name=l61 lab=vr_sense}
C {devices/lab_pin.sym} 2400 590 0 0 {name=l62 lab=vr_resistor1}
C {devices/lab_pin.sym} 2380 560 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 840 0 0 {name=R8 L=7.025 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {unit} 40 780 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 810 0 0 {name=l64 lab=vr_resistor1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l65 lab=vr_resistor2}
C {devices/lab_pin.sym} -20 840 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 480 840 0 0 {name=R9 L=7.025 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {unit} 520 780 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 810 0 0 {name=l67 lab=vr_resistor2}
C {devices/lab_pin.sym} 480 870 0 0 {name=l68 lab=vr_resistor3}
C {devices/lab_pin.sym} 460 840 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 840 0 0 {name=R10 L=7.025 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {unit} 1000 780 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 960 810 0 0 {name=l70 lab=vr_resistor3}
C {devices/lab_pin.sym} 960 870 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 940 840 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 840 0 0 {name=M11 W=40 L=8 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {unit mirror device, lvt needs L = 8 for 1 % over 0.4 to 1.2 V} 1480 780 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1460 810 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1420 840 0 0 {name=l74 lab=vr_pbias}
C {devices/lab_pin.sym} 1460 870 0 0 {name=l75 lab=vr_pbias}
C {devices/lab_pin.sym} 1460 840 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 840 0 0 {name=M12 W=40 L=8 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {icp} 1960 780 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 810 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1900 840 0 0 {name=l78 lab=vr_pbias}
C {devices/lab_pin.sym} 1940 870 0 0 {name=l79 lab=icp_drain}
C {devices/lab_pin.sym} 1940 840 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 840 0 0 {name=M13 W=40 L=8 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {ivr_band, on the bandgap gate line so that it does not follow vdd, half a branch} 2440 780 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 810 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2380 840 0 0 {name=l82 lab=bg_gate}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l83 lab=ivr_band_drain}
C {devices/lab_pin.sym} 2420 840 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=M32 W=8 L=0.35 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {series switches, the lvt mirror alone leaks 13 nA when fast and hot} 40 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l85 lab=icp_drain}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l86 lab=disable}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l87 lab=icp}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 1120 0 0 {name=M33 W=8 L=0.35 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {matches M32} 520 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 500 1090 0 0 {name=l89 lab=ivr_band_drain}
C {devices/lab_pin.sym} 460 1120 0 0 {name=l90 lab=disable}
C {devices/lab_pin.sym} 500 1150 0 0 {name=l91 lab=ivr_band}
C {devices/lab_pin.sym} 500 1120 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 1120 0 0 {name=M14 W=10 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {gate decoupling to vdd} 1000 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 1090 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 940 1120 0 0 {name=l94 lab=vr_pbias}
C {devices/lab_pin.sym} 980 1150 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 980 1120 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1120 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {off switch} 1480 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1460 1090 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1420 1120 0 0 {name=l98 lab=enable}
C {devices/lab_pin.sym} 1460 1150 0 0 {name=l99 lab=vr_pbias}
C {devices/lab_pin.sym} 1460 1120 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1120 0 0 {name=M16 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {constant-gm diode} 1960 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 1090 0 0 {name=l101 lab=gm_nbias}
C {devices/lab_pin.sym} 1900 1120 0 0 {name=l102 lab=gm_nbias}
C {devices/lab_pin.sym} 1940 1150 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1940 1120 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1120 0 0 {name=M17 W=4 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {K = 4} 2440 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 1090 0 0 {name=l105 lab=gm_pbias}
C {devices/lab_pin.sym} 2380 1120 0 0 {name=l106 lab=gm_nbias}
C {devices/lab_pin.sym} 2420 1150 0 0 {name=l107 lab=gm_source}
C {devices/lab_pin.sym} 2420 1120 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 1400 0 0 {name=R11 L=11.99 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
T {sets 10 uA at tt, long and wide because a short xhigh_po gives the operating point a false solution} 40 1340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l109 lab=gm_source}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 1400 0 0 {name=M18 W=40 L=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {standard Vt, half the lvt gate area, for fast start-up} 520 1340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 500 1370 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 460 1400 0 0 {name=l113 lab=gm_pbias}
C {devices/lab_pin.sym} 500 1430 0 0 {name=l114 lab=gm_pbias}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l115 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 1400 0 0 {name=M19 W=40 L=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {feeds the diode M16} 1000 1340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 1370 0 0 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l117 lab=gm_pbias}
C {devices/lab_pin.sym} 980 1430 0 0 {name=l118 lab=gm_nbias}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l119 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1400 0 0 {name=M20 W=40 L=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {igm_band} 1480 1340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1460 1370 0 0 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l121 lab=gm_pbias}
C {devices/lab_pin.sym} 1460 1430 0 0 {name=l122 lab=igm_band}
C {devices/lab_pin.sym} 1460 1400 0 0 {name=l123 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1400 0 0 {name=M21 W=40 L=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {isense} 1960 1340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 1370 0 0 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 1900 1400 0 0 {name=l125 lab=gm_pbias}
C {devices/lab_pin.sym} 1940 1430 0 0 {name=l126 lab=isense}
C {devices/lab_pin.sym} 1940 1400 0 0 {name=l127 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1400 0 0 {name=M22 W=40 L=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {iamp_d} 2440 1340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 1370 0 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l129 lab=gm_pbias}
C {devices/lab_pin.sym} 2420 1430 0 0 {name=l130 lab=iamp_d}
C {devices/lab_pin.sym} 2420 1400 0 0 {name=l131 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=M23 W=40 L=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {iamp_f} 40 1620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l132 lab=vdd}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l133 lab=gm_pbias}
C {devices/lab_pin.sym} 20 1710 0 0 {name=l134 lab=iamp_f}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l135 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 1680 0 0 {name=M24 W=10 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {gate decoupling to vdd} 520 1620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 500 1650 0 0 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 460 1680 0 0 {name=l137 lab=gm_pbias}
C {devices/lab_pin.sym} 500 1710 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 500 1680 0 0 {name=l139 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 1680 0 0 {name=M25 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {gate decoupling to vss} 1000 1620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 1650 0 0 {name=l140 lab=vss}
C {devices/lab_pin.sym} 940 1680 0 0 {name=l141 lab=gm_nbias}
C {devices/lab_pin.sym} 980 1710 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 980 1680 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1680 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {off switches} 1480 1620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1460 1650 0 0 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 1420 1680 0 0 {name=l145 lab=enable}
C {devices/lab_pin.sym} 1460 1710 0 0 {name=l146 lab=gm_pbias}
C {devices/lab_pin.sym} 1460 1680 0 0 {name=l147 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1680 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum size} 1960 1620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 1650 0 0 {name=l148 lab=gm_nbias}
C {devices/lab_pin.sym} 1900 1680 0 0 {name=l149 lab=disable}
C {devices/lab_pin.sym} 1940 1710 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 1940 1680 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1680 0 0 {name=M28 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, 20 um long} 2440 1620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 1650 0 0 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 2380 1680 0 0 {name=l153 lab=disable}
C {devices/lab_pin.sym} 2420 1710 0 0 {name=l154 lab=startup}
C {devices/lab_pin.sym} 2420 1680 0 0 {name=l155 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1960 0 0 {name=M29 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {releases the kick once the core conducts, strong enough at -40 C} 40 1900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l156 lab=startup}
C {devices/lab_pin.sym} -20 1960 0 0 {name=l157 lab=gm_nbias}
C {devices/lab_pin.sym} 20 1990 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 20 1960 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 1960 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {no start-up while disabled} 520 1900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 500 1930 0 0 {name=l160 lab=startup}
C {devices/lab_pin.sym} 460 1960 0 0 {name=l161 lab=disable}
C {devices/lab_pin.sym} 500 1990 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 500 1960 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1960 0 0 {name=M31 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {kick pulls gm_pbias to vss, a kick into gm_nbias is throttled by M29 and takes 3 us} 1000 1900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 1930 0 0 {name=l164 lab=gm_pbias}
C {devices/lab_pin.sym} 940 1960 0 0 {name=l165 lab=startup}
C {devices/lab_pin.sym} 980 1990 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 980 1960 0 0 {name=l167 lab=vss}
T {falling current for ivr_band, mostly VBE/R with a small ln(24) VT/R share, so that the band bank's temperature slope needs no subtraction} 0 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 2240 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {unit emitter} 40 2180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2210 0 0 {name=l168 lab=bg_emitter_a}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l169 lab=vss}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 480 2240 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=24 spiceprefix=X}
T {24 units for ln(24) VT, which with R12 sets the small rising share} 520 2180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 500 2210 0 0 {name=l171 lab=bg_emitter_b}
C {devices/lab_pin.sym} 460 2240 0 0 {name=l172 lab=vss}
C {devices/lab_pin.sym} 500 2270 0 0 {name=l173 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 2240 0 0 {name=R12 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
T {PTAT resistor, long so that the rising share is about 0.7 uA of 20 uA and the branch falls by about 28 % from 27 to 125 C; high_po because the voltage coefficient of xhigh_po gave this loop false operating points} 1000 2180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 960 2210 0 0 {name=l174 lab=bg_b_low}
C {devices/lab_pin.sym} 960 2270 0 0 {name=l175 lab=bg_emitter_b}
C {devices/lab_pin.sym} 940 2240 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 2240 0 0 {name=R13 L=35.5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {VBE resistor, sets about 20 uA a branch at tt and 27 C} 1480 2180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1440 2210 0 0 {name=l177 lab=bg_emitter_a}
C {devices/lab_pin.sym} 1440 2270 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 1420 2240 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 2240 0 0 {name=R14 L=35.5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {matches R13} 1960 2180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1920 2210 0 0 {name=l180 lab=bg_b_low}
C {devices/lab_pin.sym} 1920 2270 0 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 1900 2240 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 2520 0 0 {name=R15 L=14.2 model=res_high_po_0p35 spiceprefix=X mult=1}
T {level shift, lifts the amplifier inputs 0.3 V} 2440 2460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2400 2490 0 0 {name=l184 lab=bg_a}
C {devices/lab_pin.sym} 2400 2550 0 0 {name=l185 lab=bg_emitter_a}
C {devices/lab_pin.sym} 2380 2520 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2520 0 0 {name=R16 L=14.2 model=res_high_po_0p35 spiceprefix=X mult=1}
T {matches R15} 40 2460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 2490 0 0 {name=l187 lab=bg_b}
C {devices/lab_pin.sym} 0 2550 0 0 {name=l188 lab=bg_b_low}
C {devices/lab_pin.sym} -20 2520 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 2520 0 0 {name=M34 W=80 L=8 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {twice the ivr_band device M13, 20 uA a branch for lower shot and thermal noise} 520 2460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 500 2490 0 0 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 460 2520 0 0 {name=l191 lab=bg_gate}
C {devices/lab_pin.sym} 500 2550 0 0 {name=l192 lab=bg_a}
C {devices/lab_pin.sym} 500 2520 0 0 {name=l193 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 2520 0 0 {name=M35 W=80 L=8 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {matches M34} 1000 2460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 2490 0 0 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 940 2520 0 0 {name=l195 lab=bg_gate}
C {devices/lab_pin.sym} 980 2550 0 0 {name=l196 lab=bg_b}
C {devices/lab_pin.sym} 980 2520 0 0 {name=l197 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 2520 0 0 {name=M36 W=16 L=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt pair, inputs near 1 V, large for its offset and flicker} 1480 2460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1460 2490 0 0 {name=l198 lab=bg_gate}
C {devices/lab_pin.sym} 1420 2520 0 0 {name=l199 lab=bg_a}
C {devices/lab_pin.sym} 1460 2550 0 0 {name=l200 lab=bg_tail}
C {devices/lab_pin.sym} 1460 2520 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 2520 0 0 {name=M37 W=16 L=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {matches M36} 1960 2460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 2490 0 0 {name=l202 lab=bg_mirror}
C {devices/lab_pin.sym} 1900 2520 0 0 {name=l203 lab=bg_b}
C {devices/lab_pin.sym} 1940 2550 0 0 {name=l204 lab=bg_tail}
C {devices/lab_pin.sym} 1940 2520 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 2800 0 0 {name=M38 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {load} 2440 2740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 2770 0 0 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 2380 2800 0 0 {name=l207 lab=bg_mirror}
C {devices/lab_pin.sym} 2420 2830 0 0 {name=l208 lab=bg_gate}
C {devices/lab_pin.sym} 2420 2800 0 0 {name=l209 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2800 0 0 {name=M39 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {matches M38} 40 2740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l210 lab=vdd}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l211 lab=bg_mirror}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l212 lab=bg_mirror}
C {devices/lab_pin.sym} 20 2800 0 0 {name=l213 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 2800 0 0 {name=M40 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail, 10 uA copy of the constant-gm diode} 520 2740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 500 2770 0 0 {name=l214 lab=bg_tail}
C {devices/lab_pin.sym} 460 2800 0 0 {name=l215 lab=gm_nbias}
C {devices/lab_pin.sym} 500 2830 0 0 {name=l216 lab=vss}
C {devices/lab_pin.sym} 500 2800 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2800 0 0 {name=M42 W=10 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {gate decoupling to vdd} 1480 2740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1460 2770 0 0 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 1420 2800 0 0 {name=l223 lab=bg_gate}
C {devices/lab_pin.sym} 1460 2830 0 0 {name=l224 lab=vdd}
C {devices/lab_pin.sym} 1460 2800 0 0 {name=l225 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1920 2800 0 0 {name=M43 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {off switch, L = 1 because a minimum-length one leaks into the gate line at ff and 125 C} 1960 2740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 2770 0 0 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 1900 2800 0 0 {name=l227 lab=enable}
C {devices/lab_pin.sym} 1940 2830 0 0 {name=l228 lab=bg_gate}
C {devices/lab_pin.sym} 1940 2800 0 0 {name=l229 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 3080 0 0 {name=M41 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, 20 um long} 40 3020 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 3050 0 0 {name=l301 lab=vdd}
C {devices/lab_pin.sym} -20 3080 0 0 {name=l302 lab=disable}
C {devices/lab_pin.sym} 20 3110 0 0 {name=l303 lab=bg_start}
C {devices/lab_pin.sym} 20 3080 0 0 {name=l304 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 3080 0 0 {name=M44 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {releases the kick once bg_a is up, strong enough at 125 C} 520 3020 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 500 3050 0 0 {name=l305 lab=bg_start}
C {devices/lab_pin.sym} 460 3080 0 0 {name=l306 lab=bg_a}
C {devices/lab_pin.sym} 500 3110 0 0 {name=l307 lab=vss}
C {devices/lab_pin.sym} 500 3080 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 3080 0 0 {name=M45 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {no start-up while disabled} 1000 3020 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 3050 0 0 {name=l309 lab=bg_start}
C {devices/lab_pin.sym} 940 3080 0 0 {name=l310 lab=disable}
C {devices/lab_pin.sym} 980 3110 0 0 {name=l311 lab=vss}
C {devices/lab_pin.sym} 980 3080 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3080 0 0 {name=M46 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {kick pulls the gate line down from the zero-current state} 1480 3020 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1460 3050 0 0 {name=l313 lab=bg_gate}
C {devices/lab_pin.sym} 1420 3080 0 0 {name=l314 lab=bg_start}
C {devices/lab_pin.sym} 1460 3110 0 0 {name=l315 lab=vss}
C {devices/lab_pin.sym} 1460 3080 0 0 {name=l316 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 3080 0 0 {name=M47 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {0.25 uA into the unit emitter, so that the amplifier sees va above vb wherever both transistors are off} 1960 3020 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 3050 0 0 {name=l330 lab=vdd}
C {devices/lab_pin.sym} 1900 3080 0 0 {name=l331 lab=gm_pbias}
C {devices/lab_pin.sym} 1940 3110 0 0 {name=l332 lab=bg_emitter_a}
C {devices/lab_pin.sym} 1940 3080 0 0 {name=l333 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3080 0 0 {name=M61 W=20 L=20 nf=1 mult=30 model=pfet_01v8 spiceprefix=X}
T {about 100 pF from the gate line to vdd, puts the bandgap loop near 0.6 MHz so that its noise above the loop bandwidth stays off ivr_band} 2440 3020 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 3050 0 0 {name=l340 lab=vdd}
C {devices/lab_pin.sym} 2380 3080 0 0 {name=l341 lab=bg_gate}
C {devices/lab_pin.sym} 2420 3110 0 0 {name=l342 lab=vdd}
C {devices/lab_pin.sym} 2420 3080 0 0 {name=l343 lab=vdd}
