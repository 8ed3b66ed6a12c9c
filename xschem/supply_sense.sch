v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supply sense} -200 -400 0 0 0.4 0.4 {}
T {vn follows vddr, vn_avg holds its average on C_avg} -200 -360 0 0 0.2 0.2 {}
T {the copy branch is one hundredth of the main branch} -200 -340 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -260 0 0 {name=p1 lab=sense_short}
C {devices/ipin.sym} -400 -220 0 0 {name=p2 lab=sense_hold}
C {devices/ipin.sym} -400 -180 0 0 {name=p3 lab=isense}
C {devices/opin.sym} 2600 -140 0 0 {name=p4 lab=vn}
C {devices/opin.sym} 2600 -100 0 0 {name=p5 lab=vn_avg}
C {devices/iopin.sym} 2600 -60 0 0 {name=p6 lab=vddr}
C {devices/iopin.sym} 2600 -20 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 2600 20 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.5 L=8 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
T {terminates isense, 1 uA a unit} 40 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=isense}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=isense}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=reference_source}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 200 0 0 {name=R3 L=3.57 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
T {26 k, ten times R4} 40 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 170 0 0 {name=l5 lab=reference_source}
C {devices/lab_pin.sym} 0 230 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 0 0 0 {name=R1 L=588 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
T {4 M with M2 filters the reference noise above 4 kHz} 240 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l8 lab=isense}
C {devices/lab_pin.sym} 200 30 0 0 {name=l9 lab=gate}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 W=20 L=20 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
T {gate capacitor, about 10 pF} 440 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l12 lab=gate}
C {devices/lab_pin.sym} 420 30 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {bypass, the gate line settles in reset} 240 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 170 0 0 {name=l15 lab=isense}
C {devices/lab_pin.sym} 180 200 0 0 {name=l16 lab=sense_short}
C {devices/lab_pin.sym} 220 230 0 0 {name=l17 lab=gate}
C {devices/lab_pin.sym} 220 200 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {passes the 1.1 V line that M15 cannot} 240 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 370 0 0 {name=l19 lab=isense}
C {devices/lab_pin.sym} 180 400 0 0 {name=l20 lab=short_n}
C {devices/lab_pin.sym} 220 430 0 0 {name=l21 lab=gate}
C {devices/lab_pin.sym} 220 400 0 0 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M3 W=4 L=2 nf=1 mult=100 model=pfet_01v8_lvt spiceprefix=X}
T {diode, 100 uA, its gm sets the noise} 640 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l23 lab=vddr}
C {devices/lab_pin.sym} 580 0 0 0 {name=l24 lab=vn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l25 lab=vn}
C {devices/lab_pin.sym} 620 0 0 0 {name=l26 lab=vddr}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M4 W=0.5 L=8 nf=1 mult=100 model=nfet_01v8 spiceprefix=X}
T {long sink, low gds keeps vn at vddr 1:1} 640 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 170 0 0 {name=l27 lab=vn}
C {devices/lab_pin.sym} 580 200 0 0 {name=l28 lab=gate}
C {devices/lab_pin.sym} 620 230 0 0 {name=l29 lab=main_source}
C {devices/lab_pin.sym} 620 200 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 400 0 0 {name=R4 L=0.383 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
T {2.6 k degeneration cuts the sink noise} 640 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 370 0 0 {name=l31 lab=main_source}
C {devices/lab_pin.sym} 600 430 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 580 400 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M5 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {one unit of M3} 840 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l34 lab=vddr}
C {devices/lab_pin.sym} 780 0 0 0 {name=l35 lab=copy}
C {devices/lab_pin.sym} 820 30 0 0 {name=l36 lab=copy}
C {devices/lab_pin.sym} 820 0 0 0 {name=l37 lab=vddr}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M6 W=0.5 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {one unit of M4} 840 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 170 0 0 {name=l38 lab=copy}
C {devices/lab_pin.sym} 780 200 0 0 {name=l39 lab=gate}
C {devices/lab_pin.sym} 820 230 0 0 {name=l40 lab=copy_source}
C {devices/lab_pin.sym} 820 200 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 400 0 0 {name=R5 L=35.43 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
T {260 k, one hundred times R4} 840 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 370 0 0 {name=l42 lab=copy_source}
C {devices/lab_pin.sym} 800 430 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 780 400 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 0 0 0 {name=R2 L=175 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
T {1 M in series sets the corner under 8 kHz} 1040 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l45 lab=copy}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l46 lab=smooth}
C {devices/lab_pin.sym} 980 0 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C1 W=35 L=35 MF=10 model=cap_mim_m3_1 spiceprefix=X}
T {C_avg, 25 pF} 1440 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l48 lab=vn_avg}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum size keeps the held node leakage low} 1240 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l50 lab=smooth}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l51 lab=hold_n}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l52 lab=vn_avg}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum, pairs with M7} 1240 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l54 lab=smooth}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l55 lab=sense_hold}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l56 lab=vn_avg}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l57 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {closes through reset and band search} 1640 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l58 lab=vn}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l59 lab=sense_short}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l60 lab=vn_avg}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum, pairs with M9} 1640 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l62 lab=vn}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l63 lab=short_n}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l64 lab=vn_avg}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l65 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice M12 for a balanced edge} 1840 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l67 lab=sense_short}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l68 lab=short_n}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l69 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter, drives two gates} 1840 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l70 lab=short_n}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l71 lab=sense_short}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice M14 for a balanced edge} 2040 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l75 lab=sense_hold}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l76 lab=hold_n}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l77 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter, drives two gates} 2040 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l78 lab=hold_n}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l79 lab=sense_hold}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l81 lab=vss}
