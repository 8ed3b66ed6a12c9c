v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC flop} -160 -260 0 0 0.4 0.4 {}
T {rising edge of clk captures a OR b into q and its complement into qb} -160 -220 0 0 0.2 0.2 {}
T {qb is the dynamic node of the last stage, so load it lightly} -160 -200 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=a}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=b}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=q}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {three in series, wide enough to charge x in half a 1.6 GHz cycle} 40 -70 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=upper1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=upper1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=upper2}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP3 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=upper2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=x}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {small, keeps the input load low} 640 -70 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=x}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=b}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP4 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {precharge of y} 1040 -70 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=y}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MN3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {fast discharge of y keeps the output dip small} 40 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 210 0 0 {name=l25 lab=y}
C {devices/lab_pin.sym} -20 240 0 0 {name=l26 lab=x}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 lab=lower2}
C {devices/lab_pin.sym} 20 240 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MN4 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matches MN3 in the stack} 240 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 210 0 0 {name=l29 lab=lower2}
C {devices/lab_pin.sym} 180 240 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 220 270 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 220 240 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=MP5 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives qb and the output inverter} 440 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 210 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 380 240 0 0 {name=l34 lab=y}
C {devices/lab_pin.sym} 420 270 0 0 {name=l35 lab=qb}
C {devices/lab_pin.sym} 420 240 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=MN5 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weaker than the y pull-down} 640 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 210 0 0 {name=l37 lab=qb}
C {devices/lab_pin.sym} 580 240 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 620 270 0 0 {name=l39 lab=lower3}
C {devices/lab_pin.sym} 620 240 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=MN6 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 210 0 0 {name=l41 lab=lower3}
C {devices/lab_pin.sym} 780 240 0 0 {name=l42 lab=y}
C {devices/lab_pin.sym} 820 270 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 240 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 240 0 0 {name=MP6 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {isolates the dynamic node} 1040 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 210 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 980 240 0 0 {name=l46 lab=qb}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l47 lab=q}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MN7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l49 lab=q}
C {devices/lab_pin.sym} -20 480 0 0 {name=l50 lab=qb}
C {devices/lab_pin.sym} 20 510 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 480 0 0 {name=l52 lab=vss}
