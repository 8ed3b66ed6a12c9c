v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {oscillator tune} -160 -260 0 0 0.4 0.4 {}
T {vpd falls as the sum of the three sink currents rises, so the ring speeds up} -160 -220 0 0 0.2 0.2 {}
T {a rise of vddr lowers the vf current and raises the vd current, so the ring slows} -160 -200 0 0 0.2 0.2 {}
T {the V-to-I sinks (vctrl - ref_level)/RV, from near zero at the bottom of the window} -160 -180 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=vd}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=vf}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=tail_gate}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=vpd}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=vddr}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MM W=16 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vddr}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vpd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vpd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vddr}
T {master, matches one starving device} 40 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=MF W=10.0 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=vpd}
C {devices/lab_pin.sym} 280 30 0 0 {name=l6 lab=pair_f}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 lab=vf}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {LVT and wide, so the sources sit near 0.28 V at 0.9 V input} 300 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MD W=10.0 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=pair_mirror}
C {devices/lab_pin.sym} 540 30 0 0 {name=l10 lab=pair_d}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 lab=vd}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {vd side returns through the PMOS mirror} 560 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=MTF W=32 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=pair_f}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15 lab=tail_gate}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {20 uA each, split so the sources keep headroom, LVT and long for flicker, matching the bank's constant-gm diode} 820 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MTD W=32 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=pair_d}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 lab=tail_gate}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {matches MTF} 1080 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPD W=2.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l22 lab=pair_mirror}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l23 lab=pair_mirror}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {sources the vd current into vpd, so the pair adds no current at balance} 1340 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MPS W=2.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 270 0 0 {name=l26 lab=vpd}
C {devices/lab_pin.sym} -20 240 0 0 {name=l27 lab=pair_mirror}
C {devices/lab_pin.sym} 20 240 0 0 {name=l28 lab=vdd}
T {one to one with MPD} 40 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 240 0 0 {name=MBN W=2 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 0 {name=l29 lab=ref_pbias}
C {devices/lab_pin.sym} 280 270 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 240 240 0 0 {name=l31 lab=tail_gate}
C {devices/lab_pin.sym} 280 240 0 0 {name=l32 lab=vss}
T {1.25 uA, an eighth of the bank's constant-gm diode, sets every bias of the V-to-I} 300 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 240 0 0 {name=MBP W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 540 270 0 0 {name=l34 lab=ref_pbias}
C {devices/lab_pin.sym} 500 240 0 0 {name=l35 lab=ref_pbias}
C {devices/lab_pin.sym} 540 240 0 0 {name=l36 lab=vdd}
T {PMOS diode for the three sources below, long for output resistance} 560 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 240 0 0 {name=MRP W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 210 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 800 270 0 0 {name=l38 lab=ref_diode}
C {devices/lab_pin.sym} 760 240 0 0 {name=l39 lab=ref_pbias}
C {devices/lab_pin.sym} 800 240 0 0 {name=l40 lab=vdd}
T {1.25 uA into the LVT diode} 820 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 240 0 0 {name=MRD W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 210 0 0 {name=l41 lab=ref_diode}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l43 lab=ref_diode}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l44 lab=vss}
T {LVT diode, one Vgs above the native follower's, sets the knee near 0.48 V} 1080 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1300 240 0 0 {name=MRF W=4 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 210 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l46 lab=ref_level}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l47 lab=ref_diode}
C {devices/lab_pin.sym} 1320 240 0 0 {name=l48 lab=vss}
T {native follower, LVT less native Vt is 0.45 to 0.53 V over every corner} 1340 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=MRS W=2 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l49 lab=ref_level}
C {devices/lab_pin.sym} 20 510 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} -20 480 0 0 {name=l51 lab=tail_gate}
C {devices/lab_pin.sym} 20 480 0 0 {name=l52 lab=vss}
T {follower's 1.25 uA} 40 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 480 0 0 {name=MRC W=10 L=10 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 280 510 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 240 480 0 0 {name=l55 lab=ref_filtered}
C {devices/lab_pin.sym} 280 480 0 0 {name=l56 lab=vss}
T {about 1.8 pF, with RR a corner near 300 kHz that keeps the reference chain's noise off the V-to-I} 300 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 520 480 0 0 {name=MR W=0.5 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 0 {name=l57 lab=vtoi_gate}
C {devices/lab_pin.sym} 540 510 0 0 {name=l58 lab=vtoi_return}
C {devices/lab_pin.sym} 500 480 0 0 {name=l59 lab=ref_filtered}
C {devices/lab_pin.sym} 540 480 0 0 {name=l60 lab=vss}
T {native, matches MV at the same current, so vtoi_return sits one Vgs below the knee} 560 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 480 0 0 {name=MRB W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 800 510 0 0 {name=l62 lab=vtoi_gate}
C {devices/lab_pin.sym} 760 480 0 0 {name=l63 lab=ref_pbias}
C {devices/lab_pin.sym} 800 480 0 0 {name=l64 lab=vdd}
T {1.25 uA, the only current left at the output below the knee} 820 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=MRM W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l65 lab=vtoi_return}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l67 lab=vtoi_gate}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l68 lab=vss}
T {sinks RV's current at vtoi_return, held there by MR's loop} 1080 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 480 0 0 {name=MO W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l69 lab=vpd}
C {devices/lab_pin.sym} 1320 510 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l71 lab=vtoi_gate}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l72 lab=vss}
T {output, one to one with MRM, small so that the loop stays fast} 1340 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 720 0 0 {name=MV W=0.5 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l73 lab=vtoi_sense}
C {devices/lab_pin.sym} 20 750 0 0 {name=l74 lab=vtoi_source}
C {devices/lab_pin.sym} -20 720 0 0 {name=l75 lab=vctrl}
C {devices/lab_pin.sym} 20 720 0 0 {name=l76 lab=vss}
T {native input, conducts from 0.5 V at ss and -40 C, narrow so vtoi_source stays low at the top} 40 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 720 0 0 {name=MVB W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 690 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 280 750 0 0 {name=l78 lab=vtoi_sense}
C {devices/lab_pin.sym} 240 720 0 0 {name=l79 lab=ref_pbias}
C {devices/lab_pin.sym} 280 720 0 0 {name=l80 lab=vdd}
T {2.5 uA, holds MV at a fixed Vgs} 300 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 720 0 0 {name=MVF W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 690 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 540 750 0 0 {name=l82 lab=vtoi_source}
C {devices/lab_pin.sym} 500 720 0 0 {name=l83 lab=vtoi_sense}
C {devices/lab_pin.sym} 540 720 0 0 {name=l84 lab=vdd}
T {feeds RV, LVT for headroom at the top of the window at ss and -40 C, no wider since it leaks when fast and hot} 560 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 720 0 0 {name=MVS W=8 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 690 0 0 {name=l85 lab=vtoi_source}
C {devices/lab_pin.sym} 800 750 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 760 720 0 0 {name=l87 lab=tail_gate}
C {devices/lab_pin.sym} 800 720 0 0 {name=l88 lab=vss}
T {5 uA standing load, keeps MVF conducting and its loop fast down to the knee} 820 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 960 0 0 {name=RV L=19 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 930 0 0 {name=l89 lab=vtoi_source}
C {devices/lab_pin.sym} 0 990 0 0 {name=l90 lab=vtoi_return}
C {devices/lab_pin.sym} -20 960 0 0 {name=l91 lab=vss}
T {about 28 kohm, sets the V-to-I at about 30 uA/V} 40 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 960 0 0 {name=RP L=13.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 930 0 0 {name=l92 lab=pair_d}
C {devices/lab_pin.sym} 260 990 0 0 {name=l93 lab=pair_f}
C {devices/lab_pin.sym} 240 960 0 0 {name=l94 lab=vss}
T {about 96 kohm, sets the compensation gain for a trim near 1.75 at tt} 300 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 960 0 0 {name=RR L=40 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 930 0 0 {name=l95 lab=ref_level}
C {devices/lab_pin.sym} 520 990 0 0 {name=l96 lab=ref_filtered}
C {devices/lab_pin.sym} 500 960 0 0 {name=l97 lab=vss}
T {about 300 kohm, carries no DC current} 560 870 0 0 0.15 0.15 {}
