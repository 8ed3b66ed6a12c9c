v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {band bank} -160 -260 0 0 0.4 0.4 {}
T {binary starving-current legs summed into a filtered NMOS mirror that sinks from vpd} -160 -220 0 0 0.2 0.2 {}
T {the gate filter keeps the bias noise and a binary carry off the ring, and hold shorts it while the logic holds vctrl} -160 -200 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=band6}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=band5}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=band4}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=band3}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=band2}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=band1}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=band0}
C {devices/ipin.sym} -400 320 0 0 {name=p8 lab=ivr_band}
C {devices/ipin.sym} -400 360 0 0 {name=p9 lab=igm_band}
C {devices/ipin.sym} -400 400 0 0 {name=p10 lab=enable}
C {devices/ipin.sym} -400 440 0 0 {name=p11 lab=hold}
C {devices/iopin.sym} -400 480 0 0 {name=p12 lab=vpd}
C {devices/iopin.sym} -400 520 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 560 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=enable_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=enable}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {enable inverter} 40 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MEN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=enable_b}
C {devices/lab_pin.sym} 280 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 lab=enable}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {logic, minimum} 300 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MHP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 540 30 0 0 {name=l10 lab=hold_b}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 lab=hold}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {hold inverter} 560 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MHN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=hold_b}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15 lab=hold}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {logic, minimum} 820 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MIP0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l18 lab=band0_b}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 lab=band0}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {as band6} 1080 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MIN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=band0_b}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l23 lab=band0}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {logic, minimum} 1340 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MIP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 270 0 0 {name=l26 lab=band1_b}
C {devices/lab_pin.sym} -20 240 0 0 {name=l27 lab=band1}
C {devices/lab_pin.sym} 20 240 0 0 {name=l28 lab=vdd}
T {as band6} 40 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 240 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 0 {name=l29 lab=band1_b}
C {devices/lab_pin.sym} 280 270 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 240 240 0 0 {name=l31 lab=band1}
C {devices/lab_pin.sym} 280 240 0 0 {name=l32 lab=vss}
T {logic, minimum} 300 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 240 0 0 {name=MIP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 540 270 0 0 {name=l34 lab=band2_b}
C {devices/lab_pin.sym} 500 240 0 0 {name=l35 lab=band2}
C {devices/lab_pin.sym} 540 240 0 0 {name=l36 lab=vdd}
T {as band6} 560 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 240 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 210 0 0 {name=l37 lab=band2_b}
C {devices/lab_pin.sym} 800 270 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 760 240 0 0 {name=l39 lab=band2}
C {devices/lab_pin.sym} 800 240 0 0 {name=l40 lab=vss}
T {logic, minimum} 820 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 240 0 0 {name=MIP3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 210 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l42 lab=band3_b}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l43 lab=band3}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l44 lab=vdd}
T {as band6} 1080 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 240 0 0 {name=MIN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 210 0 0 {name=l45 lab=band3_b}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l47 lab=band3}
C {devices/lab_pin.sym} 1320 240 0 0 {name=l48 lab=vss}
T {logic, minimum} 1340 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MIP4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 20 510 0 0 {name=l50 lab=band4_b}
C {devices/lab_pin.sym} -20 480 0 0 {name=l51 lab=band4}
C {devices/lab_pin.sym} 20 480 0 0 {name=l52 lab=vdd}
T {as band6} 40 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 480 0 0 {name=MIN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 0 {name=l53 lab=band4_b}
C {devices/lab_pin.sym} 280 510 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 240 480 0 0 {name=l55 lab=band4}
C {devices/lab_pin.sym} 280 480 0 0 {name=l56 lab=vss}
T {logic, minimum} 300 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=MIP5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 540 510 0 0 {name=l58 lab=band5_b}
C {devices/lab_pin.sym} 500 480 0 0 {name=l59 lab=band5}
C {devices/lab_pin.sym} 540 480 0 0 {name=l60 lab=vdd}
T {as band6} 560 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 480 0 0 {name=MIN5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 0 {name=l61 lab=band5_b}
C {devices/lab_pin.sym} 800 510 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 760 480 0 0 {name=l63 lab=band5}
C {devices/lab_pin.sym} 800 480 0 0 {name=l64 lab=vss}
T {logic, minimum} 820 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 480 0 0 {name=MIP6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l66 lab=band6_b}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l67 lab=band6}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l68 lab=vdd}
T {band6 inverter} 1080 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 480 0 0 {name=MIN6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l69 lab=band6_b}
C {devices/lab_pin.sym} 1320 510 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l71 lab=band6}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l72 lab=vss}
T {logic, minimum} 1340 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=MIV W=16 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l73 lab=ivr_band}
C {devices/lab_pin.sym} 20 750 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} -20 720 0 0 {name=l75 lab=ivr_band}
C {devices/lab_pin.sym} 20 720 0 0 {name=l76 lab=vss}
T {V/R input diode, 10 uA, LVT and long for flicker, since its noise is multiplied by the whole bank} 40 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 720 0 0 {name=MIG W=16 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 690 0 0 {name=l77 lab=igm_band}
C {devices/lab_pin.sym} 280 750 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 240 720 0 0 {name=l79 lab=igm_band}
C {devices/lab_pin.sym} 280 720 0 0 {name=l80 lab=vss}
T {constant-gm diode, sets only the gate of the tune pair's tails, wide so that they saturate at 0.2 V} 300 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 720 0 0 {name=MKV W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 690 0 0 {name=l81 lab=ivr_band}
C {devices/lab_pin.sym} 540 750 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 500 720 0 0 {name=l83 lab=enable_b}
C {devices/lab_pin.sym} 540 720 0 0 {name=l84 lab=vss}
T {clamps the bias off when disabled} 560 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 720 0 0 {name=MKG W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 690 0 0 {name=l85 lab=igm_band}
C {devices/lab_pin.sym} 800 750 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 760 720 0 0 {name=l87 lab=enable_b}
C {devices/lab_pin.sym} 800 720 0 0 {name=l88 lab=vss}
T {also turns the pair tails off} 820 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 720 0 0 {name=MKP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l89 lab=vpd}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l91 lab=enable_b}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l92 lab=vss}
T {pulls vpd low when disabled, so the master drains vddr and the pair cannot hold it up} 1080 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 720 0 0 {name=MWV W=36.64 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 690 0 0 {name=l93 lab=unit_gate}
C {devices/lab_pin.sym} 1320 750 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1280 720 0 0 {name=l95 lab=ivr_band}
C {devices/lab_pin.sym} 1320 720 0 0 {name=l96 lab=vss}
T {weight, 2.29 times the input, so that ivr_band's falling law alone sets the bank's temperature slope} 1340 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 960 0 0 {name=MUS W=1.0 L=0.15 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 930 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 800 990 0 0 {name=l110 lab=unit_source}
C {devices/lab_pin.sym} 760 960 0 0 {name=l111 lab=enable_b}
C {devices/lab_pin.sym} 800 960 0 0 {name=l112 lab=vdd}
T {matches the leg switches' drop, and opens the reference when disabled} 820 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 960 0 0 {name=MU W=4.0 L=1 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l113 lab=unit_source}
C {devices/lab_pin.sym} 1060 990 0 0 {name=l114 lab=unit_gate}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l115 lab=unit_gate}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l116 lab=vdd}
T {reference diode, a unit is a fifth of the sum, about 4.6 uA} 1080 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 960 0 0 {name=MSbase W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1320 990 0 0 {name=l118 lab=source_base}
C {devices/lab_pin.sym} 1280 960 0 0 {name=l119 lab=enable_b}
C {devices/lab_pin.sym} 1320 960 0 0 {name=l120 lab=vdd}
T {base leg switch, on while enabled, scaled with the leg} 1340 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MLbase W=2.0 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l121 lab=source_base}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l122 lab=bank_sum}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l123 lab=unit_gate}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l124 lab=vdd}
T {base leg, a quarter unit, keeps the bank conducting at code 0 while the lowest codes still reach under 600 MHz at ff, 1.89 V and 125 C} 40 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1200 0 0 {name=MS16 W=1.0 L=0.15 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1170 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 280 1230 0 0 {name=l126 lab=source_16}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l127 lab=band6_b}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l128 lab=vdd}
T {leg switch in the source, so that its drop is the same share of every leg and the legs keep their headroom at ss and -40 C} 300 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=ML16 W=4.0 L=1 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l129 lab=source_16}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l130 lab=bank_sum}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l131 lab=unit_gate}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l132 lab=vdd}
T {16 units} 560 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1200 0 0 {name=MS8 W=1.0 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l134 lab=source_8}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l135 lab=band5_b}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l136 lab=vdd}
T {scaled with the leg} 820 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=ML8 W=4.0 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l137 lab=source_8}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l138 lab=bank_sum}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l139 lab=unit_gate}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l140 lab=vdd}
T {8 units} 1080 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=MS4 W=1.0 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l142 lab=source_4}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l143 lab=band4_b}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l144 lab=vdd}
T {scaled with the leg} 1340 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=ML4 W=4.0 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l145 lab=source_4}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l146 lab=bank_sum}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l147 lab=unit_gate}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l148 lab=vdd}
T {4 units} 40 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1440 0 0 {name=MS2 W=1.0 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1410 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l150 lab=source_2}
C {devices/lab_pin.sym} 240 1440 0 0 {name=l151 lab=band3_b}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l152 lab=vdd}
T {scaled with the leg} 300 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1440 0 0 {name=ML2 W=4.0 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1410 0 0 {name=l153 lab=source_2}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l154 lab=bank_sum}
C {devices/lab_pin.sym} 500 1440 0 0 {name=l155 lab=unit_gate}
C {devices/lab_pin.sym} 540 1440 0 0 {name=l156 lab=vdd}
T {2 units} 560 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1440 0 0 {name=MS1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1410 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l158 lab=source_1}
C {devices/lab_pin.sym} 760 1440 0 0 {name=l159 lab=band2_b}
C {devices/lab_pin.sym} 800 1440 0 0 {name=l160 lab=vdd}
T {scaled with the leg} 820 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1440 0 0 {name=ML1 W=4.0 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1410 0 0 {name=l161 lab=source_1}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l162 lab=bank_sum}
C {devices/lab_pin.sym} 1020 1440 0 0 {name=l163 lab=unit_gate}
C {devices/lab_pin.sym} 1060 1440 0 0 {name=l164 lab=vdd}
T {1 units} 1080 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1440 0 0 {name=MShalf W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1410 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 1320 1470 0 0 {name=l166 lab=source_half}
C {devices/lab_pin.sym} 1280 1440 0 0 {name=l167 lab=band1_b}
C {devices/lab_pin.sym} 1320 1440 0 0 {name=l168 lab=vdd}
T {scaled with the leg} 1340 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=MLhalf W=2.0 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l169 lab=source_half}
C {devices/lab_pin.sym} 20 1710 0 0 {name=l170 lab=bank_sum}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l171 lab=unit_gate}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l172 lab=vdd}
T {half unit by width} 40 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1680 0 0 {name=MSquarter W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1650 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 280 1710 0 0 {name=l174 lab=source_quarter}
C {devices/lab_pin.sym} 240 1680 0 0 {name=l175 lab=band0_b}
C {devices/lab_pin.sym} 280 1680 0 0 {name=l176 lab=vdd}
T {scaled with the leg} 300 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1680 0 0 {name=MLquarter W=2.0 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1650 0 0 {name=l177 lab=source_quarter}
C {devices/lab_pin.sym} 540 1710 0 0 {name=l178 lab=bank_sum}
C {devices/lab_pin.sym} 500 1680 0 0 {name=l179 lab=unit_gate}
C {devices/lab_pin.sym} 540 1680 0 0 {name=l180 lab=vdd}
T {quarter unit by width and length} 560 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1680 0 0 {name=MB W=8.0 L=3 nf=1 mult=40 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 1650 0 0 {name=l181 lab=bank_sum}
C {devices/lab_pin.sym} 800 1710 0 0 {name=l182 lab=sum_source}
C {devices/lab_pin.sym} 760 1680 0 0 {name=l183 lab=bank_sum}
C {devices/lab_pin.sym} 800 1680 0 0 {name=l184 lab=vss}
T {summing diode, L = 3 for flicker, LVT and wide (Vdsat near 0.1 V at the top codes) so that the legs keep their headroom above its degeneration at ss and -40 C} 820 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 1680 0 0 {name=RF L=290 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1650 0 0 {name=l185 lab=bank_sum}
C {devices/lab_pin.sym} 1040 1710 0 0 {name=l186 lab=bank_filter}
C {devices/lab_pin.sym} 1020 1680 0 0 {name=l187 lab=vss}
T {about 2.1 Mohm, which with MC and the output gate puts the corner under 10 kHz at every corner and crossing, so that the loop suppresses the bias noise that it passes, and no lower, since band tracking waits five of its time constants between steps} 1080 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1680 0 0 {name=MC W=10 L=10 nf=1 mult=10 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 1650 0 0 {name=l188 lab=vss}
C {devices/lab_pin.sym} 1320 1710 0 0 {name=l189 lab=vss}
C {devices/lab_pin.sym} 1280 1680 0 0 {name=l190 lab=bank_filter}
C {devices/lab_pin.sym} 1320 1680 0 0 {name=l191 lab=vss}
T {filter capacitor, LVT so that it stays inverted at the lowest codes, small enough that a band step settles within the search's 0.5 us wait while hold shorts RF} 1340 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1920 0 0 {name=MO W=8.0 L=3 nf=1 mult=40 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l192 lab=vpd}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l193 lab=out_source}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l194 lab=bank_filter}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l195 lab=vss}
T {output, one to one with MB, saturated at the highest code in use at ss, 1.71 V and -40 C with vpd near 0.7 V} 40 1830 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 260 1920 0 0 {name=RSB L=27.75 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1890 0 0 {name=l196 lab=sum_source}
C {devices/lab_pin.sym} 260 1950 0 0 {name=l197 lab=vss}
C {devices/lab_pin.sym} 240 1920 0 0 {name=l198 lab=vss}
T {with RSB2 about 4.9 kohm, which sets the output's noise current (4kT/R and the output's flicker over R) and leaves the output 50 mV above saturation at the highest code in use at ss and -40 C, two long bodies in parallel because a single 9 um body let a transient operating point sit at tens of volts} 300 1830 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 520 1920 0 0 {name=RSO L=27.75 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1890 0 0 {name=l199 lab=out_source}
C {devices/lab_pin.sym} 520 1950 0 0 {name=l200 lab=vss}
C {devices/lab_pin.sym} 500 1920 0 0 {name=l201 lab=vss}
T {matches RSB, with RSO2} 560 1830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1920 0 0 {name=MBN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1890 0 0 {name=l202 lab=bank_filter}
C {devices/lab_pin.sym} 800 1950 0 0 {name=l203 lab=bank_sum}
C {devices/lab_pin.sym} 760 1920 0 0 {name=l204 lab=hold}
C {devices/lab_pin.sym} 800 1920 0 0 {name=l205 lab=vss}
T {shorts RF while the logic holds vctrl, so that a band step settles within the search's 0.5 us wait} 820 1830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1920 0 0 {name=MBP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1890 0 0 {name=l206 lab=bank_sum}
C {devices/lab_pin.sym} 1060 1950 0 0 {name=l207 lab=bank_filter}
C {devices/lab_pin.sym} 1020 1920 0 0 {name=l208 lab=hold_b}
C {devices/lab_pin.sym} 1060 1920 0 0 {name=l209 lab=vdd}
T {p half of the bypass} 1080 1830 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 260 2160 0 0 {name=RSB2 L=27.75 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 2130 0 0 {name=l210 lab=sum_source}
C {devices/lab_pin.sym} 260 2190 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 240 2160 0 0 {name=l212 lab=vss}
T {second half of RSB} 300 2070 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 520 2160 0 0 {name=RSO2 L=27.75 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 2130 0 0 {name=l213 lab=out_source}
C {devices/lab_pin.sym} 520 2190 0 0 {name=l214 lab=vss}
C {devices/lab_pin.sym} 500 2160 0 0 {name=l215 lab=vss}
T {second half of RSO} 560 2070 0 0 0.15 0.15 {}
