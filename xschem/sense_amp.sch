v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense amplifier} -200 -400 0 0 0.4 0.4 {}
T {out = 0.52 vdd - A (inp - inm), A set by the tail current and the load range} -200 -360 0 0 0.2 0.2 {}
T {no DC flows from the pair into the load divider, so out holds its level on every code and range}
T {trim_range high opens both load shorts and doubles the load, for about twice the gain on every code} -200 -320 0 0 0.2 0.2 {} -200 -340 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -260 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -220 0 0 {name=p2 lab=inm}
C {devices/ipin.sym} -400 -180 0 0 {name=p3 lab=iamp}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=trim3}
C {devices/ipin.sym} -400 -100 0 0 {name=p5 lab=trim2}
C {devices/ipin.sym} -400 -60 0 0 {name=p6 lab=trim1}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=trim0}
C {devices/ipin.sym} -400 20 0 0 {name=p11 lab=trim_range}
C {devices/opin.sym} 2600 20 0 0 {name=p8 lab=out}
C {devices/iopin.sym} 2600 60 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 2600 100 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.5 L=4 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
T {terminates iamp, 0.42 uA a unit} 40 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=iamp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iamp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 W=0.5 L=4 nf=1 mult=48 model=nfet_01v8 spiceprefix=X}
T {base leg, 48 units so that code 15 gives 3.5 times the code 0 current} 240 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=iamp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M3 W=0.5 L=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
T {8 units, about 0.13 of gain a code in the low range} 440 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 170 0 0 {name=l9 lab=leg0}
C {devices/lab_pin.sym} 380 200 0 0 {name=l10 lab=iamp}
C {devices/lab_pin.sym} 420 230 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {switch, small to keep the tail node light} 440 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=trim0}
C {devices/lab_pin.sym} 420 30 0 0 {name=l15 lab=leg0}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M5 W=0.5 L=4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
T {16 units} 640 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 170 0 0 {name=l17 lab=leg1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l18 lab=iamp}
C {devices/lab_pin.sym} 620 230 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {switch, small to keep the tail node light} 640 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 lab=trim1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l23 lab=leg1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M7 W=0.5 L=4 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
T {32 units} 840 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 170 0 0 {name=l25 lab=leg2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 lab=iamp}
C {devices/lab_pin.sym} 820 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {switch, small to keep the tail node light} 840 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 780 0 0 0 {name=l30 lab=trim2}
C {devices/lab_pin.sym} 820 30 0 0 {name=l31 lab=leg2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M9 W=0.5 L=4 nf=1 mult=64 model=nfet_01v8 spiceprefix=X}
T {64 units} 1040 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l33 lab=leg3}
C {devices/lab_pin.sym} 980 200 0 0 {name=l34 lab=iamp}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {switch, small to keep the tail node light} 1040 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l37 lab=tail}
C {devices/lab_pin.sym} 980 0 0 0 {name=l38 lab=trim3}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l39 lab=leg3}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M11 W=30 L=0.25 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {near weak inversion, so gm follows the tail current} 1440 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l41 lab=out}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l42 lab=inp}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l43 lab=tail}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M12 W=30 L=0.25 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {matches M11} 1640 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l45 lab=mirror}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l46 lab=inm}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l47 lab=tail}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -200 0 0 {name=M13 W=4 L=0.7 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {L 0.7 trades the mirror pole against flicker} 1440 -280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l50 lab=mirror}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l51 lab=out}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -200 0 0 {name=M14 W=4 L=0.7 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {mirror diode, matches M13} 1640 -280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l54 lab=mirror}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l55 lab=mirror}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1800 -200 0 0 {name=R1 L=6.18 mult=1 model=res_xhigh_po_1p41 spiceprefix=X}
T {R1 and R3 against R2 and R4 set the output at 0.52 vdd} 1840 -280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1800 -230 0 0 {name=l57 lab=load_top}
C {devices/lab_pin.sym} 1800 -170 0 0 {name=l58 lab=out}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1800 0 0 0 {name=R2 L=6.70 mult=1 model=res_xhigh_po_1p41 spiceprefix=X}
T {3.8 k load with R1 in the low range, gain 3 at code 15} 1840 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l60 lab=out}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l61 lab=load_bottom}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2000 -200 0 0 {name=R3 L=6.18 mult=1 model=res_xhigh_po_1p41 spiceprefix=X}
T {matches R1, in the load only in the high range} 2040 -280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 -230 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2000 -170 0 0 {name=l64 lab=load_top}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2000 0 0 0 {name=R4 L=6.70 mult=1 model=res_xhigh_po_1p41 spiceprefix=X}
T {matches R2} 2040 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l66 lab=load_bottom}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=M15 W=20 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {shorts R3 in the low range, about 1 % of R1} 2240 -280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2220 -230 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l70 lab=trim_range}
C {devices/lab_pin.sym} 2220 -170 0 0 {name=l71 lab=load_top}
C {devices/lab_pin.sym} 2220 -200 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M16 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {shorts R4 in the low range, about 1 % of R2} 2240 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l73 lab=load_bottom}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l74 lab=range_b}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {range inverter} 2440 -280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l78 lab=trim_range}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l79 lab=range_b}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 2440 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l81 lab=range_b}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l82 lab=trim_range}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l84 lab=vss}
