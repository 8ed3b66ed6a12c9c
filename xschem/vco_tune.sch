v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {oscillator tune} -160 -260 0 0 0.4 0.4 {}
T {vpd falls as the sum of the three sink currents rises, so the ring speeds up} -160 -220 0 0 0.2 0.2 {}
T {a rise of vddr lowers the vf current and raises the vd current, so the ring slows} -160 -200 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=vd}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=vf}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=tail_gate}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=vpd}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=vddr}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MM W=16 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vddr}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vpd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vpd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vddr}
T {master, matches one starving device} 40 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=MV W=4.0 L=1.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=vpd}
C {devices/lab_pin.sym} 280 30 0 0 {name=l6 lab=vtoi_source}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 lab=vctrl}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {low threshold keeps it on at vctrl = 0.5 V} 300 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 520 0 0 0 {name=RV L=16.5 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=vtoi_source}
C {devices/lab_pin.sym} 520 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 lab=vss}
T {about 24 kohm, sets Kvco near 190 MHz/V at 800 MHz at tt, wide and long because a short xhigh_po body lets the operating point sit at tens of kV} 560 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=MF W=10.0 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l12 lab=vpd}
C {devices/lab_pin.sym} 800 30 0 0 {name=l13 lab=pair_f}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=vf}
C {devices/lab_pin.sym} 800 0 0 0 {name=l15 lab=vss}
T {LVT and wide, so the sources sit near 0.28 V at 0.9 V input} 820 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MD W=10.0 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l16 lab=pair_mirror}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l17 lab=pair_d}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=vd}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l19 lab=vss}
T {vd side returns through the PMOS mirror} 1080 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 0 0 0 {name=RP L=13.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l20 lab=pair_f}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l21 lab=pair_d}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=vss}
T {about 96 kohm, sets the compensation gain for a trim near 1.75 at tt} 1340 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=MTF W=32 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l23 lab=pair_f}
C {devices/lab_pin.sym} 20 270 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} -20 240 0 0 {name=l25 lab=tail_gate}
C {devices/lab_pin.sym} 20 240 0 0 {name=l26 lab=vss}
T {20 uA each, split so the sources keep headroom, LVT and long for flicker, matching the bank's constant-gm diode} 40 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 240 0 0 {name=MTD W=32 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 0 {name=l27 lab=pair_d}
C {devices/lab_pin.sym} 280 270 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 240 240 0 0 {name=l29 lab=tail_gate}
C {devices/lab_pin.sym} 280 240 0 0 {name=l30 lab=vss}
T {matches MTF} 300 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 240 0 0 {name=MPD W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 0 {name=l31 lab=vddr}
C {devices/lab_pin.sym} 540 270 0 0 {name=l32 lab=pair_mirror}
C {devices/lab_pin.sym} 500 240 0 0 {name=l33 lab=pair_mirror}
C {devices/lab_pin.sym} 540 240 0 0 {name=l34 lab=vddr}
T {sources the vd current into vpd, so the pair adds no current at balance; on vddr, so supply ripple reaches vpd only through the rail that the trim steps; LVT and wide, so MD keeps its drain well above saturation} 560 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 240 0 0 {name=MPS W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 210 0 0 {name=l35 lab=vddr}
C {devices/lab_pin.sym} 800 270 0 0 {name=l36 lab=vpd}
C {devices/lab_pin.sym} 760 240 0 0 {name=l37 lab=pair_mirror}
C {devices/lab_pin.sym} 800 240 0 0 {name=l38 lab=vddr}
T {one to one with MPD, long for low output conductance, saturated down to the master diode's drop} 820 150 0 0 0.15 0.15 {}
