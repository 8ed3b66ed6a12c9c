v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {band bank} -160 -260 0 0 0.4 0.4 {}
T {binary starving-current legs summed into a filtered NMOS mirror that sinks from vpd} -160 -220 0 0 0.2 0.2 {}
T {the filter keeps a binary carry from kicking the live clock} -160 -200 0 0 0.2 0.2 {}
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
C {devices/ipin.sym} -400 420 0 0 {name=p14 lab=hold}
C {devices/iopin.sym} -400 440 0 0 {name=p11 lab=vpd}
C {devices/iopin.sym} -400 480 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 520 0 0 {name=p13 lab=vss}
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
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MIV W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=ivr_band}
C {devices/lab_pin.sym} 540 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 lab=ivr_band}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {V/R input diode, 10 uA} 560 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MIG W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=igm_band}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15 lab=igm_band}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {constant-gm input diode, wide so the pair tails saturate at 0.2 V} 820 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MKV W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=ivr_band}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 lab=enable_b}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {clamps the bias off when disabled} 1080 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MKG W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=igm_band}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l23 lab=enable_b}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {also turns the pair tails off} 1340 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MKP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l25 lab=vpd}
C {devices/lab_pin.sym} 20 270 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -20 240 0 0 {name=l27 lab=enable_b}
C {devices/lab_pin.sym} 20 240 0 0 {name=l28 lab=vss}
T {pulls vpd low when disabled, so the master drains vddr and the pair cannot hold it up} 40 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 240 0 0 {name=MWV W=22.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 0 {name=l29 lab=unit_gate}
C {devices/lab_pin.sym} 280 270 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 240 240 0 0 {name=l31 lab=ivr_band}
C {devices/lab_pin.sym} 280 240 0 0 {name=l32 lab=vss}
T {V/R weight, 2.8 times the input} 300 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 240 0 0 {name=MWG W=4.14 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 0 {name=l33 lab=subtract_gate}
C {devices/lab_pin.sym} 540 270 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 500 240 0 0 {name=l35 lab=igm_band}
C {devices/lab_pin.sym} 540 240 0 0 {name=l36 lab=vss}
T {constant-gm weight, 0.52 times the input} 560 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 240 0 0 {name=MGD W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 210 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 800 270 0 0 {name=l38 lab=subtract_gate}
C {devices/lab_pin.sym} 760 240 0 0 {name=l39 lab=subtract_gate}
C {devices/lab_pin.sym} 800 240 0 0 {name=l40 lab=vdd}
T {the constant-gm share is taken away from the sum because the ring runs faster when hot} 820 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 240 0 0 {name=MGO W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 210 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l42 lab=unit_gate}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l43 lab=subtract_gate}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l44 lab=vdd}
T {one to one with MGD} 1080 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 240 0 0 {name=MU W=2 L=1 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 210 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l46 lab=unit_gate}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l47 lab=unit_gate}
C {devices/lab_pin.sym} 1320 240 0 0 {name=l48 lab=vdd}
T {reference diode, a unit is a fifth of the sum, about 4.6 uA} 1340 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MLbase W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 20 510 0 0 {name=l50 lab=leg_base}
C {devices/lab_pin.sym} -20 480 0 0 {name=l51 lab=unit_gate}
C {devices/lab_pin.sym} 20 480 0 0 {name=l52 lab=vdd}
T {base leg, keeps the ring running at code 0} 40 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 480 0 0 {name=MSbase W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 0 {name=l53 lab=bank_sum}
C {devices/lab_pin.sym} 280 510 0 0 {name=l54 lab=leg_base}
C {devices/lab_pin.sym} 240 480 0 0 {name=l55 lab=enable}
C {devices/lab_pin.sym} 280 480 0 0 {name=l56 lab=vss}
T {leg switch, scaled with the leg for headroom at ss} 300 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=ML16 W=2 L=1 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 540 510 0 0 {name=l58 lab=leg_16}
C {devices/lab_pin.sym} 500 480 0 0 {name=l59 lab=unit_gate}
C {devices/lab_pin.sym} 540 480 0 0 {name=l60 lab=vdd}
T {16 units} 560 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 480 0 0 {name=MS16 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 0 {name=l61 lab=bank_sum}
C {devices/lab_pin.sym} 800 510 0 0 {name=l62 lab=leg_16}
C {devices/lab_pin.sym} 760 480 0 0 {name=l63 lab=band6}
C {devices/lab_pin.sym} 800 480 0 0 {name=l64 lab=vss}
T {scaled with the leg} 820 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 480 0 0 {name=ML8 W=2 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l66 lab=leg_8}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l67 lab=unit_gate}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l68 lab=vdd}
T {8 units} 1080 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 480 0 0 {name=MS8 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l69 lab=bank_sum}
C {devices/lab_pin.sym} 1320 510 0 0 {name=l70 lab=leg_8}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l71 lab=band5}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l72 lab=vss}
T {scaled with the leg} 1340 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=ML4 W=2 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 20 750 0 0 {name=l74 lab=leg_4}
C {devices/lab_pin.sym} -20 720 0 0 {name=l75 lab=unit_gate}
C {devices/lab_pin.sym} 20 720 0 0 {name=l76 lab=vdd}
T {4 units} 40 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 720 0 0 {name=MS4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 690 0 0 {name=l77 lab=bank_sum}
C {devices/lab_pin.sym} 280 750 0 0 {name=l78 lab=leg_4}
C {devices/lab_pin.sym} 240 720 0 0 {name=l79 lab=band4}
C {devices/lab_pin.sym} 280 720 0 0 {name=l80 lab=vss}
T {scaled with the leg} 300 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 720 0 0 {name=ML2 W=2 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 690 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 540 750 0 0 {name=l82 lab=leg_2}
C {devices/lab_pin.sym} 500 720 0 0 {name=l83 lab=unit_gate}
C {devices/lab_pin.sym} 540 720 0 0 {name=l84 lab=vdd}
T {2 units} 560 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 720 0 0 {name=MS2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 690 0 0 {name=l85 lab=bank_sum}
C {devices/lab_pin.sym} 800 750 0 0 {name=l86 lab=leg_2}
C {devices/lab_pin.sym} 760 720 0 0 {name=l87 lab=band3}
C {devices/lab_pin.sym} 800 720 0 0 {name=l88 lab=vss}
T {scaled with the leg} 820 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 720 0 0 {name=ML1 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l90 lab=leg_1}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l91 lab=unit_gate}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l92 lab=vdd}
T {1 units} 1080 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 720 0 0 {name=MS1 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 690 0 0 {name=l93 lab=bank_sum}
C {devices/lab_pin.sym} 1320 750 0 0 {name=l94 lab=leg_1}
C {devices/lab_pin.sym} 1280 720 0 0 {name=l95 lab=band2}
C {devices/lab_pin.sym} 1320 720 0 0 {name=l96 lab=vss}
T {scaled with the leg} 1340 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MLhalf W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 20 990 0 0 {name=l98 lab=leg_half}
C {devices/lab_pin.sym} -20 960 0 0 {name=l99 lab=unit_gate}
C {devices/lab_pin.sym} 20 960 0 0 {name=l100 lab=vdd}
T {half unit by width} 40 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 960 0 0 {name=MShalf W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 930 0 0 {name=l101 lab=bank_sum}
C {devices/lab_pin.sym} 280 990 0 0 {name=l102 lab=leg_half}
C {devices/lab_pin.sym} 240 960 0 0 {name=l103 lab=band1}
C {devices/lab_pin.sym} 280 960 0 0 {name=l104 lab=vss}
T {scaled with the leg} 300 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 960 0 0 {name=MLquarter W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 540 990 0 0 {name=l106 lab=leg_quarter}
C {devices/lab_pin.sym} 500 960 0 0 {name=l107 lab=unit_gate}
C {devices/lab_pin.sym} 540 960 0 0 {name=l108 lab=vdd}
T {quarter unit by width and length} 560 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 960 0 0 {name=MSquarter W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 930 0 0 {name=l109 lab=bank_sum}
C {devices/lab_pin.sym} 800 990 0 0 {name=l110 lab=leg_quarter}
C {devices/lab_pin.sym} 760 960 0 0 {name=l111 lab=band0}
C {devices/lab_pin.sym} 800 960 0 0 {name=l112 lab=vss}
T {scaled with the leg} 820 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 960 0 0 {name=MB W=4 L=3 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l113 lab=bank_sum}
C {devices/lab_pin.sym} 1060 990 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l115 lab=bank_sum}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l116 lab=vss}
T {summing diode, L = 3 so that the output's own noise current is a smaller share of its current} 1080 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 960 0 0 {name=RF L=18 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l117 lab=bank_sum}
C {devices/lab_pin.sym} 1300 990 0 0 {name=l118 lab=bank_filter}
C {devices/lab_pin.sym} 1280 960 0 0 {name=l119 lab=vss}
T {about 130 kohm, with the gate capacitance gives about 150 ns} 1340 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MC W=10 L=10 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l122 lab=bank_filter}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l123 lab=vss}
T {filter capacitor, about 5.4 pF, so that with RF the corner in lock is near 200 kHz, under the loop bandwidth} 40 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=MO W=4 L=3 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1170 0 0 {name=l124 lab=vpd}
C {devices/lab_pin.sym} 280 1230 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l126 lab=bank_filter}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l127 lab=vss}
T {output, one to one} 300 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MHP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l900 lab=vdd}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l901 lab=hold_b}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l902 lab=hold}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l903 lab=vdd}
T {hold inverter} 40 1410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1500 0 0 {name=MHN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l904 lab=hold_b}
C {devices/lab_pin.sym} 280 1530 0 0 {name=l905 lab=vss}
C {devices/lab_pin.sym} 240 1500 0 0 {name=l906 lab=hold}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l907 lab=vss}
T {logic, minimum} 300 1410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1500 0 0 {name=MBN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l908 lab=bank_filter}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l909 lab=bank_sum}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l910 lab=hold}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l911 lab=vss}
T {shorts RF while the logic holds vctrl, so that a band step settles within the search's 0.5 us wait} 560 1410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1500 0 0 {name=MBP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l912 lab=bank_sum}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l913 lab=bank_filter}
C {devices/lab_pin.sym} 760 1500 0 0 {name=l914 lab=hold_b}
C {devices/lab_pin.sym} 800 1500 0 0 {name=l915 lab=vdd}
T {p half of the bypass} 820 1410 0 0 0.15 0.15 {}
