v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense amplifier} -200 -400 0 0 0.4 0.4 {}
T {out = 0.52 vdd - A (inp - inm), A set by the tail current} -200 -360 0 0 0.2 0.2 {}
T {no DC flows in the load divider, so out holds its level on every code} -200 -340 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -260 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -220 0 0 {name=p2 lab=inm}
C {devices/ipin.sym} -400 -180 0 0 {name=p3 lab=iamp}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=trim3}
C {devices/ipin.sym} -400 -100 0 0 {name=p5 lab=trim2}
C {devices/ipin.sym} -400 -60 0 0 {name=p6 lab=trim1}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=trim0}
C {devices/opin.sym} 2600 20 0 0 {name=p8 lab=out}
C {devices/iopin.sym} 2600 60 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 2600 100 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.5 L=4 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
T {terminates iamp, 0.5 uA a unit} 40 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=iamp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iamp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 W=0.5 L=4 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
T {base leg, gain near 0.7 at code 0} 240 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=iamp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M3 W=0.5 L=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
T {8 units, about 0.15 of gain a code} 440 120 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 -200 0 0 {name=R1 L=1.3 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
T {with R2 sets the output at 0.52 vdd} 1840 -280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1800 -230 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1800 -170 0 0 {name=l58 lab=out}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 0 0 0 {name=R2 L=1.406 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
T {5 k in parallel with R1 for a gain of 3 at code 15} 1840 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l60 lab=out}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l62 lab=vss}
