v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase frequency detector} -160 -260 0 0 0.4 0.4 {}
T {two set-on-edge flops, cleared together after a delay} -160 -220 0 0 0.2 0.2 {}
T {the overlap lets both pump legs reach full current, so there is no dead zone} -160 -200 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=fb}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=up}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=upb}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=dn}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=dnb}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=XU1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {clock inverter} 40 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=ref_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ref}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=XU1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=ref_b}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=XU2PA W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {master set while the clock is low} 560 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 540 30 0 0 {name=l10 lab=xu2_stack}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 lab=ref}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=XU2PB W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=xu2_stack}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=master_set_up}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15 lab=reset}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=XU2NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=master_set_up}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=ref}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=XU2NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=master_set_up}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=reset}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=XU3PA W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {master latch} 1600 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l26 lab=xu3_stack}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l27 lab=reset}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=XU3PB W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l29 lab=xu3_stack}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l30 lab=master_up}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l31 lab=master_b_up}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=XU3NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l33 lab=master_up}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l34 lab=reset}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 0 0 0 {name=XU3NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -30 0 0 {name=l37 lab=master_up}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l38 lab=master_b_up}
C {devices/lab_pin.sym} 2360 30 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=XU4PA W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 20 330 0 0 {name=l42 lab=xu4_stack}
C {devices/lab_pin.sym} -20 300 0 0 {name=l43 lab=master_set_up}
C {devices/lab_pin.sym} 20 300 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 300 0 0 {name=XU4PB W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 270 0 0 {name=l45 lab=xu4_stack}
C {devices/lab_pin.sym} 280 330 0 0 {name=l46 lab=master_b_up}
C {devices/lab_pin.sym} 240 300 0 0 {name=l47 lab=master_up}
C {devices/lab_pin.sym} 280 300 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=XU4NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 0 {name=l49 lab=master_b_up}
C {devices/lab_pin.sym} 500 300 0 0 {name=l50 lab=master_set_up}
C {devices/lab_pin.sym} 540 330 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 540 300 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 300 0 0 {name=XU4NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 0 {name=l53 lab=master_b_up}
C {devices/lab_pin.sym} 760 300 0 0 {name=l54 lab=master_up}
C {devices/lab_pin.sym} 800 330 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 800 300 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 300 0 0 {name=XU5PA W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {slave set on the rising edge} 1080 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l58 lab=xu5_stack}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l59 lab=ref_b}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=XU5PB W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l61 lab=xu5_stack}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l62 lab=slave_set_up}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l63 lab=master_b_up}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 300 0 0 {name=XU5NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l65 lab=slave_set_up}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l66 lab=ref_b}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 300 0 0 {name=XU5NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 270 0 0 {name=l69 lab=slave_set_up}
C {devices/lab_pin.sym} 1800 300 0 0 {name=l70 lab=master_b_up}
C {devices/lab_pin.sym} 1840 330 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 300 0 0 {name=XU6PA W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {slave latch} 2120 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l74 lab=xu6_stack}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l75 lab=reset}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2340 300 0 0 {name=XU6PB W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 270 0 0 {name=l77 lab=xu6_stack}
C {devices/lab_pin.sym} 2360 330 0 0 {name=l78 lab=state_up}
C {devices/lab_pin.sym} 2320 300 0 0 {name=l79 lab=state_b_up}
C {devices/lab_pin.sym} 2360 300 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=XU6NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l81 lab=state_up}
C {devices/lab_pin.sym} -20 600 0 0 {name=l82 lab=reset}
C {devices/lab_pin.sym} 20 630 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=XU6NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 570 0 0 {name=l85 lab=state_up}
C {devices/lab_pin.sym} 240 600 0 0 {name=l86 lab=state_b_up}
C {devices/lab_pin.sym} 280 630 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 280 600 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=XU7PA W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 540 630 0 0 {name=l90 lab=xu7_stack}
C {devices/lab_pin.sym} 500 600 0 0 {name=l91 lab=slave_set_up}
C {devices/lab_pin.sym} 540 600 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=XU7PB W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l93 lab=xu7_stack}
C {devices/lab_pin.sym} 800 630 0 0 {name=l94 lab=state_b_up}
C {devices/lab_pin.sym} 760 600 0 0 {name=l95 lab=state_up}
C {devices/lab_pin.sym} 800 600 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=XU7NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l97 lab=state_b_up}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l98 lab=slave_set_up}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=XU7NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l101 lab=state_b_up}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l102 lab=state_up}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=XU8P W=12.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the pump's gate switches and twelve leg gates on each of upb and dnb} 1600 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l106 lab=upb}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l107 lab=drive_up}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 600 0 0 {name=XU8N W=6.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 570 0 0 {name=l109 lab=upb}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l110 lab=drive_up}
C {devices/lab_pin.sym} 1840 630 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 600 0 0 {name=XU9P W=5.04 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l114 lab=up}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l115 lab=upb}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 600 0 0 {name=XU9N W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 570 0 0 {name=l117 lab=up}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l118 lab=upb}
C {devices/lab_pin.sym} 2360 630 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2360 600 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=XD1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 20 930 0 0 {name=l122 lab=fb_b}
C {devices/lab_pin.sym} -20 900 0 0 {name=l123 lab=fb}
C {devices/lab_pin.sym} 20 900 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 900 0 0 {name=XD1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 870 0 0 {name=l125 lab=fb_b}
C {devices/lab_pin.sym} 240 900 0 0 {name=l126 lab=fb}
C {devices/lab_pin.sym} 280 930 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 280 900 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 900 0 0 {name=XD2PA W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 870 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 540 930 0 0 {name=l130 lab=xd2_stack}
C {devices/lab_pin.sym} 500 900 0 0 {name=l131 lab=fb}
C {devices/lab_pin.sym} 540 900 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 900 0 0 {name=XD2PB W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 870 0 0 {name=l133 lab=xd2_stack}
C {devices/lab_pin.sym} 800 930 0 0 {name=l134 lab=master_set_dn}
C {devices/lab_pin.sym} 760 900 0 0 {name=l135 lab=reset}
C {devices/lab_pin.sym} 800 900 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 900 0 0 {name=XD2NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l137 lab=master_set_dn}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l138 lab=fb}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 900 0 0 {name=XD2NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 870 0 0 {name=l141 lab=master_set_dn}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l142 lab=reset}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1320 900 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 900 0 0 {name=XD3PA W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 870 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1580 930 0 0 {name=l146 lab=xd3_stack}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l147 lab=reset}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 900 0 0 {name=XD3PB W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 870 0 0 {name=l149 lab=xd3_stack}
C {devices/lab_pin.sym} 1840 930 0 0 {name=l150 lab=master_dn}
C {devices/lab_pin.sym} 1800 900 0 0 {name=l151 lab=master_b_dn}
C {devices/lab_pin.sym} 1840 900 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 900 0 0 {name=XD3NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l153 lab=master_dn}
C {devices/lab_pin.sym} 2060 900 0 0 {name=l154 lab=reset}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2100 900 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 900 0 0 {name=XD3NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 870 0 0 {name=l157 lab=master_dn}
C {devices/lab_pin.sym} 2320 900 0 0 {name=l158 lab=master_b_dn}
C {devices/lab_pin.sym} 2360 930 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2360 900 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=XD4PA W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l162 lab=xd4_stack}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l163 lab=master_set_dn}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 1200 0 0 {name=XD4PB W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1170 0 0 {name=l165 lab=xd4_stack}
C {devices/lab_pin.sym} 280 1230 0 0 {name=l166 lab=master_b_dn}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l167 lab=master_dn}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1200 0 0 {name=XD4NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l169 lab=master_b_dn}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l170 lab=master_set_dn}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=XD4NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l173 lab=master_b_dn}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l174 lab=master_dn}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=XD5PA W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l178 lab=xd5_stack}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l179 lab=fb_b}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=XD5PB W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l181 lab=xd5_stack}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l182 lab=slave_set_dn}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l183 lab=master_b_dn}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1200 0 0 {name=XD5NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1170 0 0 {name=l185 lab=slave_set_dn}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l186 lab=fb_b}
C {devices/lab_pin.sym} 1580 1230 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1200 0 0 {name=XD5NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1170 0 0 {name=l189 lab=slave_set_dn}
C {devices/lab_pin.sym} 1800 1200 0 0 {name=l190 lab=master_b_dn}
C {devices/lab_pin.sym} 1840 1230 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1840 1200 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1200 0 0 {name=XD6PA W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l194 lab=xd6_stack}
C {devices/lab_pin.sym} 2060 1200 0 0 {name=l195 lab=reset}
C {devices/lab_pin.sym} 2100 1200 0 0 {name=l196 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1200 0 0 {name=XD6PB W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1170 0 0 {name=l197 lab=xd6_stack}
C {devices/lab_pin.sym} 2360 1230 0 0 {name=l198 lab=state_dn}
C {devices/lab_pin.sym} 2320 1200 0 0 {name=l199 lab=state_b_dn}
C {devices/lab_pin.sym} 2360 1200 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=XD6NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l201 lab=state_dn}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l202 lab=reset}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 1500 0 0 {name=XD6NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l205 lab=state_dn}
C {devices/lab_pin.sym} 240 1500 0 0 {name=l206 lab=state_b_dn}
C {devices/lab_pin.sym} 280 1530 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1500 0 0 {name=XD7PA W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l210 lab=xd7_stack}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l211 lab=slave_set_dn}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l212 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 1500 0 0 {name=XD7PB W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l213 lab=xd7_stack}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l214 lab=state_b_dn}
C {devices/lab_pin.sym} 760 1500 0 0 {name=l215 lab=state_dn}
C {devices/lab_pin.sym} 800 1500 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1500 0 0 {name=XD7NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l217 lab=state_b_dn}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l218 lab=slave_set_dn}
C {devices/lab_pin.sym} 1060 1530 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1500 0 0 {name=XD7NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1470 0 0 {name=l221 lab=state_b_dn}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l222 lab=state_dn}
C {devices/lab_pin.sym} 1320 1530 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1320 1500 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1500 0 0 {name=XD8P W=12.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1470 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 1580 1530 0 0 {name=l226 lab=dnb}
C {devices/lab_pin.sym} 1540 1500 0 0 {name=l227 lab=drive_dn}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1500 0 0 {name=XD8N W=6.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1470 0 0 {name=l229 lab=dnb}
C {devices/lab_pin.sym} 1800 1500 0 0 {name=l230 lab=drive_dn}
C {devices/lab_pin.sym} 1840 1530 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1840 1500 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1500 0 0 {name=XD9P W=5.04 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1470 0 0 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 2100 1530 0 0 {name=l234 lab=dn}
C {devices/lab_pin.sym} 2060 1500 0 0 {name=l235 lab=dnb}
C {devices/lab_pin.sym} 2100 1500 0 0 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1500 0 0 {name=XD9N W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1470 0 0 {name=l237 lab=dn}
C {devices/lab_pin.sym} 2320 1500 0 0 {name=l238 lab=dnb}
C {devices/lab_pin.sym} 2360 1530 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 2360 1500 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=XR1PA W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {NOR of the inverted states: both high starts the reset, and the gate's step stays off the flops' outputs} 40 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l242 lab=xr1_stack}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l243 lab=reset_in_up}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l244 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 1800 0 0 {name=XR1PB W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1770 0 0 {name=l245 lab=xr1_stack}
C {devices/lab_pin.sym} 280 1830 0 0 {name=l246 lab=reset_b0}
C {devices/lab_pin.sym} 240 1800 0 0 {name=l247 lab=reset_in_dn}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1800 0 0 {name=XR1NA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1770 0 0 {name=l249 lab=reset_b0}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l250 lab=reset_in_up}
C {devices/lab_pin.sym} 540 1830 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 540 1800 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1800 0 0 {name=XR1NB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l253 lab=reset_b0}
C {devices/lab_pin.sym} 760 1800 0 0 {name=l254 lab=reset_in_dn}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 800 1800 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1800 0 0 {name=XR2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {five stages set the overlap, about 330 ps at ff and 590 ps at ss, so that both legs reach full current} 1080 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 1770 0 0 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 1060 1830 0 0 {name=l258 lab=reset_d1}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l259 lab=reset_b0}
C {devices/lab_pin.sym} 1060 1800 0 0 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1800 0 0 {name=XR2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1770 0 0 {name=l261 lab=reset_d1}
C {devices/lab_pin.sym} 1280 1800 0 0 {name=l262 lab=reset_b0}
C {devices/lab_pin.sym} 1320 1830 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1320 1800 0 0 {name=l264 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1800 0 0 {name=XR3P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1770 0 0 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 1580 1830 0 0 {name=l266 lab=reset_d2}
C {devices/lab_pin.sym} 1540 1800 0 0 {name=l267 lab=reset_d1}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l268 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1800 0 0 {name=XR3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1770 0 0 {name=l269 lab=reset_d2}
C {devices/lab_pin.sym} 1800 1800 0 0 {name=l270 lab=reset_d1}
C {devices/lab_pin.sym} 1840 1830 0 0 {name=l271 lab=vss}
C {devices/lab_pin.sym} 1840 1800 0 0 {name=l272 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1800 0 0 {name=XR4P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1770 0 0 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 2100 1830 0 0 {name=l274 lab=reset_d3}
C {devices/lab_pin.sym} 2060 1800 0 0 {name=l275 lab=reset_d2}
C {devices/lab_pin.sym} 2100 1800 0 0 {name=l276 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1800 0 0 {name=XR4N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1770 0 0 {name=l277 lab=reset_d3}
C {devices/lab_pin.sym} 2320 1800 0 0 {name=l278 lab=reset_d2}
C {devices/lab_pin.sym} 2360 1830 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 2360 1800 0 0 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=XR5P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l282 lab=reset_d4}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l283 lab=reset_d3}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 2100 0 0 {name=XR5N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2070 0 0 {name=l285 lab=reset_d4}
C {devices/lab_pin.sym} 240 2100 0 0 {name=l286 lab=reset_d3}
C {devices/lab_pin.sym} 280 2130 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 2100 0 0 {name=XR6P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2070 0 0 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 540 2130 0 0 {name=l290 lab=reset_d5}
C {devices/lab_pin.sym} 500 2100 0 0 {name=l291 lab=reset_d4}
C {devices/lab_pin.sym} 540 2100 0 0 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 2100 0 0 {name=XR6N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2070 0 0 {name=l293 lab=reset_d5}
C {devices/lab_pin.sym} 760 2100 0 0 {name=l294 lab=reset_d4}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 800 2100 0 0 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2100 0 0 {name=XR8P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives both flops} 1600 2040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1580 2070 0 0 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 1580 2130 0 0 {name=l306 lab=reset}
C {devices/lab_pin.sym} 1540 2100 0 0 {name=l307 lab=reset_d5}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l308 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2100 0 0 {name=XR8N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 2070 0 0 {name=l309 lab=reset}
C {devices/lab_pin.sym} 1800 2100 0 0 {name=l310 lab=reset_d5}
C {devices/lab_pin.sym} 1840 2130 0 0 {name=l311 lab=vss}
C {devices/lab_pin.sym} 1840 2100 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=XU10P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {buffers state_up from the heavy upb line, so the flop's edge does not follow the other flop's} 40 2340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l314 lab=state_up_b}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l315 lab=state_up}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l316 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 2400 0 0 {name=XU10N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2370 0 0 {name=l317 lab=state_up_b}
C {devices/lab_pin.sym} 240 2400 0 0 {name=l318 lab=state_up}
C {devices/lab_pin.sym} 280 2430 0 0 {name=l319 lab=vss}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l320 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 2400 0 0 {name=XU11P W=5.04 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2370 0 0 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 540 2430 0 0 {name=l322 lab=drive_up}
C {devices/lab_pin.sym} 500 2400 0 0 {name=l323 lab=state_up_b}
C {devices/lab_pin.sym} 540 2400 0 0 {name=l324 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 2400 0 0 {name=XU11N W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l325 lab=drive_up}
C {devices/lab_pin.sym} 760 2400 0 0 {name=l326 lab=state_up_b}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l327 lab=vss}
C {devices/lab_pin.sym} 800 2400 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2400 0 0 {name=XD10P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {the same for dn} 1080 2340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 2370 0 0 {name=l329 lab=vdd}
C {devices/lab_pin.sym} 1060 2430 0 0 {name=l330 lab=state_dn_b}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l331 lab=state_dn}
C {devices/lab_pin.sym} 1060 2400 0 0 {name=l332 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2400 0 0 {name=XD10N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2370 0 0 {name=l333 lab=state_dn_b}
C {devices/lab_pin.sym} 1280 2400 0 0 {name=l334 lab=state_dn}
C {devices/lab_pin.sym} 1320 2430 0 0 {name=l335 lab=vss}
C {devices/lab_pin.sym} 1320 2400 0 0 {name=l336 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2400 0 0 {name=XD11P W=5.04 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2370 0 0 {name=l337 lab=vdd}
C {devices/lab_pin.sym} 1580 2430 0 0 {name=l338 lab=drive_dn}
C {devices/lab_pin.sym} 1540 2400 0 0 {name=l339 lab=state_dn_b}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l340 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2400 0 0 {name=XD11N W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 2370 0 0 {name=l341 lab=drive_dn}
C {devices/lab_pin.sym} 1800 2400 0 0 {name=l342 lab=state_dn_b}
C {devices/lab_pin.sym} 1840 2430 0 0 {name=l343 lab=vss}
C {devices/lab_pin.sym} 1840 2400 0 0 {name=l344 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 2400 0 0 {name=XU12P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {inverts each state for the reset gate} 2120 2340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2100 2370 0 0 {name=l401 lab=vdd}
C {devices/lab_pin.sym} 2100 2430 0 0 {name=l402 lab=reset_in_up}
C {devices/lab_pin.sym} 2060 2400 0 0 {name=l403 lab=state_up}
C {devices/lab_pin.sym} 2100 2400 0 0 {name=l404 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 2400 0 0 {name=XU12N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 2370 0 0 {name=l405 lab=reset_in_up}
C {devices/lab_pin.sym} 2320 2400 0 0 {name=l406 lab=state_up}
C {devices/lab_pin.sym} 2360 2430 0 0 {name=l407 lab=vss}
C {devices/lab_pin.sym} 2360 2400 0 0 {name=l408 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=XD12P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l409 lab=vdd}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l410 lab=reset_in_dn}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l411 lab=state_dn}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l412 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 2700 0 0 {name=XD12N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2670 0 0 {name=l413 lab=reset_in_dn}
C {devices/lab_pin.sym} 240 2700 0 0 {name=l414 lab=state_dn}
C {devices/lab_pin.sym} 280 2730 0 0 {name=l415 lab=vss}
C {devices/lab_pin.sym} 280 2700 0 0 {name=l416 lab=vss}
