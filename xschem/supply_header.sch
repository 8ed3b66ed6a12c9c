v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring supply header} -160 -260 0 0 0.4 0.4 {}
T {main and middle legs on in normal operation, step_down opens the middle leg, step_up closes the up leg} -160 -220 0 0 0.2 0.2 {}
T {enable low opens both legs and the ring rail collapses} -160 -200 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=step_up}
C {devices/ipin.sym} -400 40 0 0 {name=p6 lab=step_down}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=enable}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=vddr}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=vss}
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
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MDP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 540 30 0 0 {name=l10 lab=down_b}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 lab=step_down}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {step_down inverter} 560 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MDN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=down_b}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15 lab=step_down}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {logic, minimum} 820 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MGA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l18 lab=middle_gate}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 lab=enable}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {middle gate, NAND of enable and down_b} 1080 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MGB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l22 lab=middle_gate}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l23 lab=down_b}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {logic, minimum} 1340 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MGC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l25 lab=middle_gate}
C {devices/lab_pin.sym} 20 270 0 0 {name=l26 lab=nand_mid}
C {devices/lab_pin.sym} -20 240 0 0 {name=l27 lab=enable}
C {devices/lab_pin.sym} 20 240 0 0 {name=l28 lab=vss}
T {logic, minimum} 40 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 240 0 0 {name=MGD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 0 {name=l29 lab=nand_mid}
C {devices/lab_pin.sym} 280 270 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 240 240 0 0 {name=l31 lab=down_b}
C {devices/lab_pin.sym} 280 240 0 0 {name=l32 lab=vss}
T {logic, minimum} 300 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 240 0 0 {name=MMAIN W=19.1 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 540 270 0 0 {name=l34 lab=vddr}
C {devices/lab_pin.sym} 500 240 0 0 {name=l35 lab=enable_b}
C {devices/lab_pin.sym} 540 240 0 0 {name=l36 lab=vdd}
T {main leg, alone it sets the down level, 2 % below the middle} 560 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 240 0 0 {name=MMID W=15.1 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 210 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 800 270 0 0 {name=l38 lab=vddr}
C {devices/lab_pin.sym} 760 240 0 0 {name=l39 lab=middle_gate}
C {devices/lab_pin.sym} 800 240 0 0 {name=l40 lab=vdd}
T {middle leg, with the main leg about 48 mV of drop at tt, the tune pair's mirror included in the load} 820 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 240 0 0 {name=MPULL W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 210 0 0 {name=l41 lab=vddr}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l43 lab=enable_b}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l44 lab=vss}
T {discharges vddr when disabled, so the ring stops within a few ns} 1080 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 240 0 0 {name=MDEC W=20 L=20 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 210 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l47 lab=vddr}
C {devices/lab_pin.sym} 1320 240 0 0 {name=l48 lab=vss}
T {decoupling, about 10 pF} 1340 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=MUP W=106.4 L=0.15 nf=14 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 540 510 0 0 {name=l50 lab=vddr}
C {devices/lab_pin.sym} 500 480 0 0 {name=l51 lab=up_gate}
C {devices/lab_pin.sym} 540 480 0 0 {name=l52 lab=vdd}
T {up leg, 1/W steps equal from down to middle to up} 560 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MUA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 20 510 0 0 {name=l54 lab=up_gate}
C {devices/lab_pin.sym} -20 480 0 0 {name=l55 lab=enable}
C {devices/lab_pin.sym} 20 480 0 0 {name=l56 lab=vdd}
T {up gate, NAND of enable and step_up} 40 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 480 0 0 {name=MUB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 280 510 0 0 {name=l58 lab=up_gate}
C {devices/lab_pin.sym} 240 480 0 0 {name=l59 lab=step_up}
C {devices/lab_pin.sym} 280 480 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 480 0 0 {name=MUC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 0 {name=l61 lab=up_gate}
C {devices/lab_pin.sym} 800 510 0 0 {name=l62 lab=up_mid}
C {devices/lab_pin.sym} 760 480 0 0 {name=l63 lab=enable}
C {devices/lab_pin.sym} 800 480 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=MUD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l65 lab=up_mid}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l67 lab=step_up}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l68 lab=vss}
