v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase buffer} -160 -220 0 0 0.4 0.4 {}
T {first stage is the ring's load, same on all nine copies and the dummies} -160 -180 0 0 0.2 0.2 {}
T {fanout of about 3 a stage into 100 fF, PMOS about three times the NMOS for even edges} -160 -160 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 900 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 900 -120 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 900 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {small input, about 3 fF on the ring node} 40 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l4 lab=n1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=n1}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 60 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 90 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M3 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {x3} 240 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M4 W=1.1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l11 lab=n1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l12 lab=n2}
C {devices/lab_pin.sym} 220 30 0 0 {name=l13 lab=n2}
C {devices/lab_pin.sym} 180 60 0 0 {name=l14 lab=n1}
C {devices/lab_pin.sym} 220 60 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 90 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=M5 W=9 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {x3} 440 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=M6 W=3.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l19 lab=n2}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l20 lab=n3}
C {devices/lab_pin.sym} 420 30 0 0 {name=l21 lab=n3}
C {devices/lab_pin.sym} 380 60 0 0 {name=l22 lab=n2}
C {devices/lab_pin.sym} 420 60 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 90 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=M7 W=28 L=0.15 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
T {x3, 10-90 % edges of about 65 ps into 100 fF at tt} 640 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=M8 W=9.5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l27 lab=n3}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l28 lab=out}
C {devices/lab_pin.sym} 620 30 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 580 60 0 0 {name=l30 lab=n3}
C {devices/lab_pin.sym} 620 60 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 90 0 0 {name=l32 lab=vss}
