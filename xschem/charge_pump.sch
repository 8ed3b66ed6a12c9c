v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge pump} -160 -260 0 0 0.4 0.4 {}
T {up and dn switch the gate lines of the current sources} -160 -220 0 0 0.2 0.2 {}
T {the code selects legs through their cascode gates} -160 -200 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=cp4}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=cp3}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=cp2}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=cp1}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=cp0}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=enable}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=icp}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=out}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MI1 W=0.42 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
T {icp diode, 8 units carry 10 uA} 40 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=icp_mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=icp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MI2 W=0.84 L=0.3 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
T {cascode keeps the diode at the legs' Vds} 300 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=icp}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=vcasn}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=icp_mid}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MI3 W=0.42 L=0.5 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
T {x4 copy, so the switched lines see a stiff bias} 560 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=boost_mid}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=icp}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MI4 W=0.84 L=0.3 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=vcasn}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=boost_mid}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MP1 W=1 L=0.5 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
T {up bias diode, 40 uA} 1080 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l18 lab=vbp_mid}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 lab=vbp}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MP2 W=2 L=0.3 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vbp_mid}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l23 lab=vcasp}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MP3 W=1 L=0.5 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l26 lab=return_mid}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l27 lab=vbp}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=MP4 W=2 L=0.3 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l29 lab=return_mid}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l31 lab=vcasp}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MN1 W=0.42 L=0.5 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
T {down bias diode, 40 uA} 2120 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l33 lab=vbn_mid}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 0 0 0 {name=MN2 W=0.84 L=0.3 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -30 0 0 {name=l37 lab=vbn}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l38 lab=vcasn}
C {devices/lab_pin.sym} 2360 30 0 0 {name=l39 lab=vbn_mid}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 300 0 0 {name=R1 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {fed from the rail, so the bias loop has no zero-current state} 40 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 270 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 0 330 0 0 {name=l42 lab=vcasn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 300 0 0 {name=MN3 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {long diode sets vcasn one Vdsat above vbn} 300 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 270 0 0 {name=l44 lab=vcasn}
C {devices/lab_pin.sym} 240 300 0 0 {name=l45 lab=vcasn}
C {devices/lab_pin.sym} 280 330 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 280 300 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 300 0 0 {name=R2 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 270 0 0 {name=l48 lab=vcasp}
C {devices/lab_pin.sym} 520 330 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 500 300 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 300 0 0 {name=MP6 W=0.5 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {long diode sets vcasp} 820 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 270 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 800 330 0 0 {name=l52 lab=vcasp}
C {devices/lab_pin.sym} 760 300 0 0 {name=l53 lab=vcasp}
C {devices/lab_pin.sym} 800 300 0 0 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 300 0 0 {name=MN5 W=10 L=10 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
T {10 pF holds vbn while the line charges} 1080 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l56 lab=vbn}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=MP7 W=10 L=10 nf=1 mult=12 model=pfet_01v8 spiceprefix=X}
T {10 pF on vbp} 1340 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l61 lab=vbp}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 300 0 0 {name=MN6 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {down gate switch} 1600 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l63 lab=vbn}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l64 lab=dn}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l65 lab=gate_dn}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 300 0 0 {name=MP8 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 270 0 0 {name=l67 lab=vbn}
C {devices/lab_pin.sym} 1840 330 0 0 {name=l68 lab=gate_dn}
C {devices/lab_pin.sym} 1800 300 0 0 {name=l69 lab=dnb}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 300 0 0 {name=MN7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {parks the down line at vss} 2120 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l71 lab=gate_dn}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l72 lab=dnb}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 300 0 0 {name=MP9 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {up gate switch} 2380 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2360 270 0 0 {name=l75 lab=vbp}
C {devices/lab_pin.sym} 2360 330 0 0 {name=l76 lab=gate_up}
C {devices/lab_pin.sym} 2320 300 0 0 {name=l77 lab=upb}
C {devices/lab_pin.sym} 2360 300 0 0 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN8 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l79 lab=vbp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l80 lab=up}
C {devices/lab_pin.sym} 20 630 0 0 {name=l81 lab=gate_up}
C {devices/lab_pin.sym} 20 600 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MP10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {parks the up line at vdd} 300 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 570 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 280 630 0 0 {name=l84 lab=gate_up}
C {devices/lab_pin.sym} 240 600 0 0 {name=l85 lab=up}
C {devices/lab_pin.sym} 280 600 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MS0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {code and enable} 560 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 570 0 0 {name=l87 lab=select_b0}
C {devices/lab_pin.sym} 500 600 0 0 {name=l88 lab=cp0}
C {devices/lab_pin.sym} 540 630 0 0 {name=l89 lab=select_mid0}
C {devices/lab_pin.sym} 540 600 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=ME0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l91 lab=select_mid0}
C {devices/lab_pin.sym} 760 600 0 0 {name=l92 lab=enable}
C {devices/lab_pin.sym} 800 630 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 800 600 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=MT0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l96 lab=select_b0}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l97 lab=cp0}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MF0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l100 lab=select_b0}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l101 lab=enable}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l102 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=MV0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l104 lab=select0}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l105 lab=select_b0}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 600 0 0 {name=MW0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 570 0 0 {name=l107 lab=select0}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l108 lab=select_b0}
C {devices/lab_pin.sym} 1840 630 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 600 0 0 {name=MA0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {cascode gate to vcasn or vss} 2120 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l111 lab=vcasn}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l112 lab=casn0}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l113 lab=select_b0}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 600 0 0 {name=MB0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 570 0 0 {name=l115 lab=casn0}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l116 lab=select_b0}
C {devices/lab_pin.sym} 2360 630 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 2360 600 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MC0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {cascode gate to vcasp or vdd} 40 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l119 lab=casp0}
C {devices/lab_pin.sym} -20 900 0 0 {name=l120 lab=select0}
C {devices/lab_pin.sym} 20 930 0 0 {name=l121 lab=vcasp}
C {devices/lab_pin.sym} 20 900 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 900 0 0 {name=MD0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 870 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 280 930 0 0 {name=l124 lab=casp0}
C {devices/lab_pin.sym} 240 900 0 0 {name=l125 lab=select0}
C {devices/lab_pin.sym} 280 900 0 0 {name=l126 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 900 0 0 {name=MDOWN0 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1 x 1.25 uA} 560 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 870 0 0 {name=l127 lab=down_mid0}
C {devices/lab_pin.sym} 500 900 0 0 {name=l128 lab=gate_dn}
C {devices/lab_pin.sym} 540 930 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 540 900 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 900 0 0 {name=MDOWNC0 W=0.84 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 870 0 0 {name=l131 lab=out}
C {devices/lab_pin.sym} 760 900 0 0 {name=l132 lab=casn0}
C {devices/lab_pin.sym} 800 930 0 0 {name=l133 lab=down_mid0}
C {devices/lab_pin.sym} 800 900 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 900 0 0 {name=MUP0 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l136 lab=up_mid0}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l137 lab=gate_up}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l138 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 900 0 0 {name=MUPC0 W=2 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 870 0 0 {name=l139 lab=up_mid0}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l140 lab=out}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l141 lab=casp0}
C {devices/lab_pin.sym} 1320 900 0 0 {name=l142 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 900 0 0 {name=MS1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 870 0 0 {name=l143 lab=select_b1}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l144 lab=cp1}
C {devices/lab_pin.sym} 1580 930 0 0 {name=l145 lab=select_mid1}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 900 0 0 {name=ME1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 870 0 0 {name=l147 lab=select_mid1}
C {devices/lab_pin.sym} 1800 900 0 0 {name=l148 lab=enable}
C {devices/lab_pin.sym} 1840 930 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 1840 900 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 900 0 0 {name=MT1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l152 lab=select_b1}
C {devices/lab_pin.sym} 2060 900 0 0 {name=l153 lab=cp1}
C {devices/lab_pin.sym} 2100 900 0 0 {name=l154 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2340 900 0 0 {name=MF1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 870 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 2360 930 0 0 {name=l156 lab=select_b1}
C {devices/lab_pin.sym} 2320 900 0 0 {name=l157 lab=enable}
C {devices/lab_pin.sym} 2360 900 0 0 {name=l158 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MV1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l160 lab=select1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l161 lab=select_b1}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l162 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=MW1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1170 0 0 {name=l163 lab=select1}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l164 lab=select_b1}
C {devices/lab_pin.sym} 280 1230 0 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=MA1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l167 lab=vcasn}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l168 lab=casn1}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l169 lab=select_b1}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l170 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=MB1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l171 lab=casn1}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l172 lab=select_b1}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l173 lab=vss}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=MC1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l175 lab=casp1}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l176 lab=select1}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l177 lab=vcasp}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=MD1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l180 lab=casp1}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l181 lab=select1}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l182 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1200 0 0 {name=MDOWN1 W=0.42 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
T {2 x 1.25 uA} 1600 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1580 1170 0 0 {name=l183 lab=down_mid1}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l184 lab=gate_dn}
C {devices/lab_pin.sym} 1580 1230 0 0 {name=l185 lab=vss}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1200 0 0 {name=MDOWNC1 W=0.84 L=0.3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1170 0 0 {name=l187 lab=out}
C {devices/lab_pin.sym} 1800 1200 0 0 {name=l188 lab=casn1}
C {devices/lab_pin.sym} 1840 1230 0 0 {name=l189 lab=down_mid1}
C {devices/lab_pin.sym} 1840 1200 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1200 0 0 {name=MUP1 W=1 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l192 lab=up_mid1}
C {devices/lab_pin.sym} 2060 1200 0 0 {name=l193 lab=gate_up}
C {devices/lab_pin.sym} 2100 1200 0 0 {name=l194 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1200 0 0 {name=MUPC1 W=2 L=0.3 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1170 0 0 {name=l195 lab=up_mid1}
C {devices/lab_pin.sym} 2360 1230 0 0 {name=l196 lab=out}
C {devices/lab_pin.sym} 2320 1200 0 0 {name=l197 lab=casp1}
C {devices/lab_pin.sym} 2360 1200 0 0 {name=l198 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MS2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l199 lab=select_b2}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l200 lab=cp2}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l201 lab=select_mid2}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 1500 0 0 {name=ME2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l203 lab=select_mid2}
C {devices/lab_pin.sym} 240 1500 0 0 {name=l204 lab=enable}
C {devices/lab_pin.sym} 280 1530 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1500 0 0 {name=MT2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l208 lab=select_b2}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l209 lab=cp2}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l210 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 1500 0 0 {name=MF2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l212 lab=select_b2}
C {devices/lab_pin.sym} 760 1500 0 0 {name=l213 lab=enable}
C {devices/lab_pin.sym} 800 1500 0 0 {name=l214 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1500 0 0 {name=MV2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 1060 1530 0 0 {name=l216 lab=select2}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l217 lab=select_b2}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l218 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1500 0 0 {name=MW2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1470 0 0 {name=l219 lab=select2}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l220 lab=select_b2}
C {devices/lab_pin.sym} 1320 1530 0 0 {name=l221 lab=vss}
C {devices/lab_pin.sym} 1320 1500 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1500 0 0 {name=MA2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1470 0 0 {name=l223 lab=vcasn}
C {devices/lab_pin.sym} 1580 1530 0 0 {name=l224 lab=casn2}
C {devices/lab_pin.sym} 1540 1500 0 0 {name=l225 lab=select_b2}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l226 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1500 0 0 {name=MB2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1470 0 0 {name=l227 lab=casn2}
C {devices/lab_pin.sym} 1800 1500 0 0 {name=l228 lab=select_b2}
C {devices/lab_pin.sym} 1840 1530 0 0 {name=l229 lab=vss}
C {devices/lab_pin.sym} 1840 1500 0 0 {name=l230 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1500 0 0 {name=MC2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1470 0 0 {name=l231 lab=casp2}
C {devices/lab_pin.sym} 2060 1500 0 0 {name=l232 lab=select2}
C {devices/lab_pin.sym} 2100 1530 0 0 {name=l233 lab=vcasp}
C {devices/lab_pin.sym} 2100 1500 0 0 {name=l234 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1500 0 0 {name=MD2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1470 0 0 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 2360 1530 0 0 {name=l236 lab=casp2}
C {devices/lab_pin.sym} 2320 1500 0 0 {name=l237 lab=select2}
C {devices/lab_pin.sym} 2360 1500 0 0 {name=l238 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MDOWN2 W=0.42 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {4 x 1.25 uA} 40 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l239 lab=down_mid2}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l240 lab=gate_dn}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l241 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l242 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 1800 0 0 {name=MDOWNC2 W=0.84 L=0.3 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1770 0 0 {name=l243 lab=out}
C {devices/lab_pin.sym} 240 1800 0 0 {name=l244 lab=casn2}
C {devices/lab_pin.sym} 280 1830 0 0 {name=l245 lab=down_mid2}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l246 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1800 0 0 {name=MUP2 W=1 L=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1770 0 0 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 540 1830 0 0 {name=l248 lab=up_mid2}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l249 lab=gate_up}
C {devices/lab_pin.sym} 540 1800 0 0 {name=l250 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 1800 0 0 {name=MUPC2 W=2 L=0.3 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l251 lab=up_mid2}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l252 lab=out}
C {devices/lab_pin.sym} 760 1800 0 0 {name=l253 lab=casp2}
C {devices/lab_pin.sym} 800 1800 0 0 {name=l254 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1800 0 0 {name=MS3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1770 0 0 {name=l255 lab=select_b3}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l256 lab=cp3}
C {devices/lab_pin.sym} 1060 1830 0 0 {name=l257 lab=select_mid3}
C {devices/lab_pin.sym} 1060 1800 0 0 {name=l258 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1800 0 0 {name=ME3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1770 0 0 {name=l259 lab=select_mid3}
C {devices/lab_pin.sym} 1280 1800 0 0 {name=l260 lab=enable}
C {devices/lab_pin.sym} 1320 1830 0 0 {name=l261 lab=vss}
C {devices/lab_pin.sym} 1320 1800 0 0 {name=l262 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1800 0 0 {name=MT3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1770 0 0 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 1580 1830 0 0 {name=l264 lab=select_b3}
C {devices/lab_pin.sym} 1540 1800 0 0 {name=l265 lab=cp3}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l266 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1800 0 0 {name=MF3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1770 0 0 {name=l267 lab=vdd}
C {devices/lab_pin.sym} 1840 1830 0 0 {name=l268 lab=select_b3}
C {devices/lab_pin.sym} 1800 1800 0 0 {name=l269 lab=enable}
C {devices/lab_pin.sym} 1840 1800 0 0 {name=l270 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1800 0 0 {name=MV3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1770 0 0 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 2100 1830 0 0 {name=l272 lab=select3}
C {devices/lab_pin.sym} 2060 1800 0 0 {name=l273 lab=select_b3}
C {devices/lab_pin.sym} 2100 1800 0 0 {name=l274 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1800 0 0 {name=MW3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1770 0 0 {name=l275 lab=select3}
C {devices/lab_pin.sym} 2320 1800 0 0 {name=l276 lab=select_b3}
C {devices/lab_pin.sym} 2360 1830 0 0 {name=l277 lab=vss}
C {devices/lab_pin.sym} 2360 1800 0 0 {name=l278 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MA3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l279 lab=vcasn}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l280 lab=casn3}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l281 lab=select_b3}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l282 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 2100 0 0 {name=MB3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2070 0 0 {name=l283 lab=casn3}
C {devices/lab_pin.sym} 240 2100 0 0 {name=l284 lab=select_b3}
C {devices/lab_pin.sym} 280 2130 0 0 {name=l285 lab=vss}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l286 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 2100 0 0 {name=MC3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2070 0 0 {name=l287 lab=casp3}
C {devices/lab_pin.sym} 500 2100 0 0 {name=l288 lab=select3}
C {devices/lab_pin.sym} 540 2130 0 0 {name=l289 lab=vcasp}
C {devices/lab_pin.sym} 540 2100 0 0 {name=l290 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 2100 0 0 {name=MD3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2070 0 0 {name=l291 lab=vdd}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l292 lab=casp3}
C {devices/lab_pin.sym} 760 2100 0 0 {name=l293 lab=select3}
C {devices/lab_pin.sym} 800 2100 0 0 {name=l294 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2100 0 0 {name=MDOWN3 W=0.42 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
T {8 x 1.25 uA} 1080 2040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 2070 0 0 {name=l295 lab=down_mid3}
C {devices/lab_pin.sym} 1020 2100 0 0 {name=l296 lab=gate_dn}
C {devices/lab_pin.sym} 1060 2130 0 0 {name=l297 lab=vss}
C {devices/lab_pin.sym} 1060 2100 0 0 {name=l298 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2100 0 0 {name=MDOWNC3 W=0.84 L=0.3 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2070 0 0 {name=l299 lab=out}
C {devices/lab_pin.sym} 1280 2100 0 0 {name=l300 lab=casn3}
C {devices/lab_pin.sym} 1320 2130 0 0 {name=l301 lab=down_mid3}
C {devices/lab_pin.sym} 1320 2100 0 0 {name=l302 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2100 0 0 {name=MUP3 W=1 L=0.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2070 0 0 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 1580 2130 0 0 {name=l304 lab=up_mid3}
C {devices/lab_pin.sym} 1540 2100 0 0 {name=l305 lab=gate_up}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l306 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 2100 0 0 {name=MUPC3 W=2 L=0.3 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 2070 0 0 {name=l307 lab=up_mid3}
C {devices/lab_pin.sym} 1840 2130 0 0 {name=l308 lab=out}
C {devices/lab_pin.sym} 1800 2100 0 0 {name=l309 lab=casp3}
C {devices/lab_pin.sym} 1840 2100 0 0 {name=l310 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2100 0 0 {name=MS4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2070 0 0 {name=l311 lab=select_b4}
C {devices/lab_pin.sym} 2060 2100 0 0 {name=l312 lab=cp4}
C {devices/lab_pin.sym} 2100 2130 0 0 {name=l313 lab=select_mid4}
C {devices/lab_pin.sym} 2100 2100 0 0 {name=l314 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 2100 0 0 {name=ME4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 2070 0 0 {name=l315 lab=select_mid4}
C {devices/lab_pin.sym} 2320 2100 0 0 {name=l316 lab=enable}
C {devices/lab_pin.sym} 2360 2130 0 0 {name=l317 lab=vss}
C {devices/lab_pin.sym} 2360 2100 0 0 {name=l318 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MT4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l319 lab=vdd}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l320 lab=select_b4}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l321 lab=cp4}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l322 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 2400 0 0 {name=MF4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2370 0 0 {name=l323 lab=vdd}
C {devices/lab_pin.sym} 280 2430 0 0 {name=l324 lab=select_b4}
C {devices/lab_pin.sym} 240 2400 0 0 {name=l325 lab=enable}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l326 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 2400 0 0 {name=MV4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2370 0 0 {name=l327 lab=vdd}
C {devices/lab_pin.sym} 540 2430 0 0 {name=l328 lab=select4}
C {devices/lab_pin.sym} 500 2400 0 0 {name=l329 lab=select_b4}
C {devices/lab_pin.sym} 540 2400 0 0 {name=l330 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 2400 0 0 {name=MW4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l331 lab=select4}
C {devices/lab_pin.sym} 760 2400 0 0 {name=l332 lab=select_b4}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l333 lab=vss}
C {devices/lab_pin.sym} 800 2400 0 0 {name=l334 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2400 0 0 {name=MA4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2370 0 0 {name=l335 lab=vcasn}
C {devices/lab_pin.sym} 1060 2430 0 0 {name=l336 lab=casn4}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l337 lab=select_b4}
C {devices/lab_pin.sym} 1060 2400 0 0 {name=l338 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2400 0 0 {name=MB4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2370 0 0 {name=l339 lab=casn4}
C {devices/lab_pin.sym} 1280 2400 0 0 {name=l340 lab=select_b4}
C {devices/lab_pin.sym} 1320 2430 0 0 {name=l341 lab=vss}
C {devices/lab_pin.sym} 1320 2400 0 0 {name=l342 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2400 0 0 {name=MC4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2370 0 0 {name=l343 lab=casp4}
C {devices/lab_pin.sym} 1540 2400 0 0 {name=l344 lab=select4}
C {devices/lab_pin.sym} 1580 2430 0 0 {name=l345 lab=vcasp}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l346 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 2400 0 0 {name=MD4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 2370 0 0 {name=l347 lab=vdd}
C {devices/lab_pin.sym} 1840 2430 0 0 {name=l348 lab=casp4}
C {devices/lab_pin.sym} 1800 2400 0 0 {name=l349 lab=select4}
C {devices/lab_pin.sym} 1840 2400 0 0 {name=l350 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2400 0 0 {name=MDOWN4 W=0.42 L=0.5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
T {16 x 1.25 uA} 2120 2340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2100 2370 0 0 {name=l351 lab=down_mid4}
C {devices/lab_pin.sym} 2060 2400 0 0 {name=l352 lab=gate_dn}
C {devices/lab_pin.sym} 2100 2430 0 0 {name=l353 lab=vss}
C {devices/lab_pin.sym} 2100 2400 0 0 {name=l354 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 2400 0 0 {name=MDOWNC4 W=0.84 L=0.3 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 2370 0 0 {name=l355 lab=out}
C {devices/lab_pin.sym} 2320 2400 0 0 {name=l356 lab=casn4}
C {devices/lab_pin.sym} 2360 2430 0 0 {name=l357 lab=down_mid4}
C {devices/lab_pin.sym} 2360 2400 0 0 {name=l358 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=MUP4 W=1 L=0.5 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l359 lab=vdd}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l360 lab=up_mid4}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l361 lab=gate_up}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l362 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 2700 0 0 {name=MUPC4 W=2 L=0.3 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2670 0 0 {name=l363 lab=up_mid4}
C {devices/lab_pin.sym} 280 2730 0 0 {name=l364 lab=out}
C {devices/lab_pin.sym} 240 2700 0 0 {name=l365 lab=casp4}
C {devices/lab_pin.sym} 280 2700 0 0 {name=l366 lab=vdd}
