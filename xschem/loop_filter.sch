v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop filter} -160 -260 0 0 0.4 0.4 {}
T {series R and C1 give the zero, C2 trims the pump ripple} -160 -220 0 0 0.2 0.2 {}
T {the hold gate ties vctrl to vcm while the loop is open} -160 -200 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=hold}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=vcm}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vctrl}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 0 0 0 {name=R1 L=12.7 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {40 kOhm, same poly as the pump's V/R resistor} 40 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=zero}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=31 MF=16 spiceprefix=X}
T {30 pF, 16 plates of 30 x 31 um} 300 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l4 lab=zero}
C {devices/lab_pin.sym} 260 30 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C2 model=cap_mim_m3_1 W=27 L=27.5 MF=1 spiceprefix=X}
T {1.5 pF ripple pole} 560 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l6 lab=vctrl}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {about 5 kOhm on, so vctrl follows vcm while C1 settles} 820 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l8 lab=vctrl}
C {devices/lab_pin.sym} 760 0 0 0 {name=l9 lab=hold}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 lab=vcm}
C {devices/lab_pin.sym} 800 0 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {hold gate, p side} 40 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l12 lab=vcm}
C {devices/lab_pin.sym} 20 330 0 0 {name=l13 lab=vctrl}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 lab=hold_b}
C {devices/lab_pin.sym} 20 300 0 0 {name=l15 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 300 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {hold inverter} 300 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 270 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 280 330 0 0 {name=l17 lab=hold_b}
C {devices/lab_pin.sym} 240 300 0 0 {name=l18 lab=hold}
C {devices/lab_pin.sym} 280 300 0 0 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 0 {name=l20 lab=hold_b}
C {devices/lab_pin.sym} 500 300 0 0 {name=l21 lab=hold}
C {devices/lab_pin.sym} 540 330 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 540 300 0 0 {name=l23 lab=vss}
