v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring stage} -160 -260 0 0 0.4 0.4 {}
T {two half-stages on the ring rail vddr, starved on their pull-up by vpd} -160 -220 0 0 0.2 0.2 {}
T {weak cross-coupled pair holds out_a and out_b in antiphase} -160 -200 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=direct_a}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=direct_b}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=forward_a}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=forward_b}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=out_a}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=out_b}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=vpd}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=vddr}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MSa W=16 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vddr}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=starve_a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vpd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vddr}
T {starving source, LVT so that vpd keeps the V-to-I in saturation at ss and -40 C, L = 0.5 um for flicker, mirrors the master} 40 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPa W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=starve_a}
C {devices/lab_pin.sym} 280 30 0 0 {name=l6 lab=out_a}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 lab=direct_a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vddr}
T {direct pull-up, short for speed} 300 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MNa W=1.2 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=out_a}
C {devices/lab_pin.sym} 540 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 lab=direct_a}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {direct pull-down, LVT for flicker, wide enough that the ring does not crowd at 800 MHz at ss, long enough for a floor under 600 MHz at ff} 560 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MFPa W=0.5 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=vddr}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=out_a}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15 lab=forward_a}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vddr}
T {feedforward, weak and long, sets the floor of the range} 820 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MFNa W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=out_a}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 lab=forward_a}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {feedforward pull-down, minimum width, LVT for flicker} 1080 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MXPa W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vddr}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l22 lab=out_b}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l23 lab=out_a}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vddr}
T {weak latch, minimum width at L = 0.3 um} 1340 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=MXNa W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l25 lab=out_b}
C {devices/lab_pin.sym} 20 270 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -20 240 0 0 {name=l27 lab=out_a}
C {devices/lab_pin.sym} 20 240 0 0 {name=l28 lab=vss}
T {weak latch pull-down, LVT for flicker} 40 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 240 0 0 {name=MSb W=16 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 0 {name=l29 lab=vddr}
C {devices/lab_pin.sym} 280 270 0 0 {name=l30 lab=starve_b}
C {devices/lab_pin.sym} 240 240 0 0 {name=l31 lab=vpd}
C {devices/lab_pin.sym} 280 240 0 0 {name=l32 lab=vddr}
T {as side a} 300 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 240 0 0 {name=MPb W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 0 {name=l33 lab=starve_b}
C {devices/lab_pin.sym} 540 270 0 0 {name=l34 lab=out_b}
C {devices/lab_pin.sym} 500 240 0 0 {name=l35 lab=direct_b}
C {devices/lab_pin.sym} 540 240 0 0 {name=l36 lab=vddr}
T {as side a} 560 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 240 0 0 {name=MNb W=1.2 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 210 0 0 {name=l37 lab=out_b}
C {devices/lab_pin.sym} 800 270 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 760 240 0 0 {name=l39 lab=direct_b}
C {devices/lab_pin.sym} 800 240 0 0 {name=l40 lab=vss}
T {as side a} 820 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 240 0 0 {name=MFPb W=0.5 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 210 0 0 {name=l41 lab=vddr}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l42 lab=out_b}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l43 lab=forward_b}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l44 lab=vddr}
T {as side a} 1080 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 240 0 0 {name=MFNb W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 210 0 0 {name=l45 lab=out_b}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l47 lab=forward_b}
C {devices/lab_pin.sym} 1320 240 0 0 {name=l48 lab=vss}
T {as side a} 1340 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MXPb W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l49 lab=vddr}
C {devices/lab_pin.sym} 20 510 0 0 {name=l50 lab=out_a}
C {devices/lab_pin.sym} -20 480 0 0 {name=l51 lab=out_b}
C {devices/lab_pin.sym} 20 480 0 0 {name=l52 lab=vddr}
T {as side a} 40 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 480 0 0 {name=MXNb W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 0 {name=l53 lab=out_a}
C {devices/lab_pin.sym} 280 510 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 240 480 0 0 {name=l55 lab=out_b}
C {devices/lab_pin.sym} 280 480 0 0 {name=l56 lab=vss}
T {as side a} 300 390 0 0 0.15 0.15 {}
