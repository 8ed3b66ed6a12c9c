v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -200 -320 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=enable}
C {devices/opin.sym} -200 -160 0 0 {name=p2 lab=vcm}
C {devices/opin.sym} -200 -120 0 0 {name=p3 lab=icp}
C {devices/opin.sym} -200 -80 0 0 {name=p4 lab=ivr_band}
C {devices/opin.sym} -200 -40 0 0 {name=p5 lab=igm_band}
C {devices/opin.sym} -200 0 0 0 {name=p6 lab=isense}
C {devices/opin.sym} -200 40 0 0 {name=p7 lab=iamp_d}
C {devices/opin.sym} -200 80 0 0 {name=p8 lab=iamp_f}
C {devices/iopin.sym} -200 120 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -200 160 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {enable inverter} 40 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=enable}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=disable}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=disable}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=enable}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 480 0 0 0 {name=R1 L=7.025 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {vcm divider, 3 + 3 units of 22.5k, 34k source resistance} 520 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 480 30 0 0 {name=l10 lab=divider_top1}
C {devices/lab_pin.sym} 460 0 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 720 0 0 0 {name=R2 L=7.025 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l12 lab=divider_top1}
C {devices/lab_pin.sym} 720 30 0 0 {name=l13 lab=divider_top2}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 0 0 0 {name=R3 L=7.025 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l15 lab=divider_top2}
C {devices/lab_pin.sym} 960 30 0 0 {name=l16 lab=vcm}
C {devices/lab_pin.sym} 940 0 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 0 0 0 {name=R4 L=7.025 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l18 lab=vcm}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l19 lab=divider_bottom1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1440 0 0 0 {name=R5 L=7.025 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l21 lab=divider_bottom1}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l22 lab=divider_bottom2}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1680 0 0 0 {name=R6 L=7.025 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l24 lab=divider_bottom2}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=C1 W=40 L=40 MF=2 model=cap_mim_m3_1 spiceprefix=X}
T {about 6.4 pF, holds vcm when the hold gate shares charge} 40 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 210 0 0 {name=l27 lab=vcm}
C {devices/lab_pin.sym} 0 270 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 240 0 0 {name=M3 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt pair keeps the tail in saturation at vcm = 0.86 V} 280 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 260 210 0 0 {name=l29 lab=amp_mirror}
C {devices/lab_pin.sym} 220 240 0 0 {name=l30 lab=vcm}
C {devices/lab_pin.sym} 260 270 0 0 {name=l31 lab=amp_tail}
C {devices/lab_pin.sym} 260 240 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 240 0 0 {name=M4 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 210 0 0 {name=l33 lab=amp_out}
C {devices/lab_pin.sym} 460 240 0 0 {name=l34 lab=vr_sense}
C {devices/lab_pin.sym} 500 270 0 0 {name=l35 lab=amp_tail}
C {devices/lab_pin.sym} 500 240 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 240 0 0 {name=M5 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {load lets amp_out reach vdd - 0.2 V} 760 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 740 210 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 700 240 0 0 {name=l38 lab=amp_mirror}
C {devices/lab_pin.sym} 740 270 0 0 {name=l39 lab=amp_mirror}
C {devices/lab_pin.sym} 740 240 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 240 0 0 {name=M6 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 210 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 940 240 0 0 {name=l42 lab=amp_mirror}
C {devices/lab_pin.sym} 980 270 0 0 {name=l43 lab=amp_out}
C {devices/lab_pin.sym} 980 240 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=M7 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail, 10 uA copy of the constant-gm diode} 1240 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l45 lab=amp_tail}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l46 lab=gm_nbias}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 240 0 0 {name=M8 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {compensation, about 0.9 pF sets the dominant pole} 1480 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1460 210 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l50 lab=amp_out}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1460 240 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 240 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds the follower off} 1720 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 210 0 0 {name=l53 lab=amp_out}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l54 lab=disable}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1700 240 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=M10 W=20 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {follower, lvt and wide for 0.25 V of drain headroom at ss} 40 420 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 450 0 0 {name=l57 lab=vr_pbias}
C {devices/lab_pin.sym} -20 480 0 0 {name=l58 lab=amp_out}
C {devices/lab_pin.sym} 20 510 0 0 {name=l59 lab=vr_sense}
C {devices/lab_pin.sym} 20 480 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 240 480 0 0 {name=R7 L=7.025 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {4 units, 90k, same type as the filter resistor} 280 420 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 240 450 0 0 {name=l61 lab=vr_sense}
C {devices/lab_pin.sym} 240 510 0 0 {name=l62 lab=vr_resistor1}
C {devices/lab_pin.sym} 220 480 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 480 480 0 0 {name=R8 L=7.025 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 450 0 0 {name=l64 lab=vr_resistor1}
C {devices/lab_pin.sym} 480 510 0 0 {name=l65 lab=vr_resistor2}
C {devices/lab_pin.sym} 460 480 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 720 480 0 0 {name=R9 L=7.025 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 450 0 0 {name=l67 lab=vr_resistor2}
C {devices/lab_pin.sym} 720 510 0 0 {name=l68 lab=vr_resistor3}
C {devices/lab_pin.sym} 700 480 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 480 0 0 {name=R10 L=7.025 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 450 0 0 {name=l70 lab=vr_resistor3}
C {devices/lab_pin.sym} 960 510 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 940 480 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 480 0 0 {name=M11 W=40 L=8 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {unit mirror device, lvt needs L = 8 for 1 % over 0.4 to 1.2 V} 1240 420 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l74 lab=vr_pbias}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l75 lab=vr_pbias}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 480 0 0 {name=M12 W=40 L=8 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {icp} 1480 420 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1460 450 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l78 lab=vr_pbias}
C {devices/lab_pin.sym} 1460 510 0 0 {name=l79 lab=icp_drain}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 480 0 0 {name=M13 W=40 L=8 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {ivr_band} 1720 420 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 450 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l82 lab=vr_pbias}
C {devices/lab_pin.sym} 1700 510 0 0 {name=l83 lab=ivr_band_drain}
C {devices/lab_pin.sym} 1700 480 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=M32 W=8 L=0.35 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {series switches, the lvt mirror alone leaks 13 nA when fast and hot} 40 660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 690 0 0 {name=l85 lab=icp_drain}
C {devices/lab_pin.sym} -20 720 0 0 {name=l86 lab=disable}
C {devices/lab_pin.sym} 20 750 0 0 {name=l87 lab=icp}
C {devices/lab_pin.sym} 20 720 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 720 0 0 {name=M33 W=8 L=0.35 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 690 0 0 {name=l89 lab=ivr_band_drain}
C {devices/lab_pin.sym} 220 720 0 0 {name=l90 lab=disable}
C {devices/lab_pin.sym} 260 750 0 0 {name=l91 lab=ivr_band}
C {devices/lab_pin.sym} 260 720 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 720 0 0 {name=M14 W=10 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {gate decoupling to vdd} 520 660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 500 690 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 460 720 0 0 {name=l94 lab=vr_pbias}
C {devices/lab_pin.sym} 500 750 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 500 720 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 720 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {off switch} 760 660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 740 690 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 700 720 0 0 {name=l98 lab=enable}
C {devices/lab_pin.sym} 740 750 0 0 {name=l99 lab=vr_pbias}
C {devices/lab_pin.sym} 740 720 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 720 0 0 {name=M16 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {constant-gm diode} 1000 660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 690 0 0 {name=l101 lab=gm_nbias}
C {devices/lab_pin.sym} 940 720 0 0 {name=l102 lab=gm_nbias}
C {devices/lab_pin.sym} 980 750 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 980 720 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=M17 W=4 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {K = 4} 1240 660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l105 lab=gm_pbias}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l106 lab=gm_nbias}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l107 lab=gm_source}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 720 0 0 {name=R11 L=11.99 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
T {sets 10 uA at tt, long and wide because a short xhigh_po gives the operating point a false solution} 1480 660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1440 690 0 0 {name=l109 lab=gm_source}
C {devices/lab_pin.sym} 1440 750 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 720 0 0 {name=M18 W=40 L=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {standard Vt, a quarter of the lvt gate area, for fast start-up} 1720 660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 690 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 1660 720 0 0 {name=l113 lab=gm_pbias}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l114 lab=gm_pbias}
C {devices/lab_pin.sym} 1700 720 0 0 {name=l115 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M19 W=40 L=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l116 lab=vdd}
C {devices/lab_pin.sym} -20 960 0 0 {name=l117 lab=gm_pbias}
C {devices/lab_pin.sym} 20 990 0 0 {name=l118 lab=gm_nbias}
C {devices/lab_pin.sym} 20 960 0 0 {name=l119 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 960 0 0 {name=M20 W=40 L=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {igm_band} 280 900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 260 930 0 0 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 220 960 0 0 {name=l121 lab=gm_pbias}
C {devices/lab_pin.sym} 260 990 0 0 {name=l122 lab=igm_band}
C {devices/lab_pin.sym} 260 960 0 0 {name=l123 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 960 0 0 {name=M21 W=40 L=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {isense} 520 900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 500 930 0 0 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 460 960 0 0 {name=l125 lab=gm_pbias}
C {devices/lab_pin.sym} 500 990 0 0 {name=l126 lab=isense}
C {devices/lab_pin.sym} 500 960 0 0 {name=l127 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 960 0 0 {name=M22 W=40 L=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {iamp_d} 760 900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 740 930 0 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 700 960 0 0 {name=l129 lab=gm_pbias}
C {devices/lab_pin.sym} 740 990 0 0 {name=l130 lab=iamp_d}
C {devices/lab_pin.sym} 740 960 0 0 {name=l131 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 960 0 0 {name=M23 W=40 L=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {iamp_f} 1000 900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 930 0 0 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 940 960 0 0 {name=l133 lab=gm_pbias}
C {devices/lab_pin.sym} 980 990 0 0 {name=l134 lab=iamp_f}
C {devices/lab_pin.sym} 980 960 0 0 {name=l135 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 960 0 0 {name=M24 W=10 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {gate decoupling to vdd} 1240 900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l137 lab=gm_pbias}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l139 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 960 0 0 {name=M25 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {gate decoupling to vss} 1480 900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1460 930 0 0 {name=l140 lab=vss}
C {devices/lab_pin.sym} 1420 960 0 0 {name=l141 lab=gm_nbias}
C {devices/lab_pin.sym} 1460 990 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1460 960 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 960 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {off switches} 1720 900 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l145 lab=enable}
C {devices/lab_pin.sym} 1700 990 0 0 {name=l146 lab=gm_pbias}
C {devices/lab_pin.sym} 1700 960 0 0 {name=l147 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l148 lab=gm_nbias}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l149 lab=disable}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 1200 0 0 {name=M28 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, about 0.3 uA} 280 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 260 1170 0 0 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l153 lab=disable}
C {devices/lab_pin.sym} 260 1230 0 0 {name=l154 lab=startup}
C {devices/lab_pin.sym} 260 1200 0 0 {name=l155 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 1200 0 0 {name=M29 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {must win over the pull-up at -40 C, or the kick stays on and holds the core at 1.6 uA} 520 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l156 lab=startup}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l157 lab=gm_nbias}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1200 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {no start-up while disabled} 760 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l160 lab=startup}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l161 lab=disable}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1200 0 0 {name=M31 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {kick pulls gm_pbias to vss, a kick into gm_nbias is throttled by M29 and takes 3 us} 1000 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 1170 0 0 {name=l164 lab=gm_pbias}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l165 lab=startup}
C {devices/lab_pin.sym} 980 1230 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l167 lab=vss}
