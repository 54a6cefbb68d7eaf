v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 lab=P}
C {devices/lab_pin.sym} 20 30 0 0 {name=p3 lab=B}
C {devices/lab_pin.sym} 20 0 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2 L=0.35 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=p5 lab=A}
C {devices/lab_pin.sym} 180 0 0 0 {name=p6 lab=PB}
C {devices/lab_pin.sym} 220 30 0 0 {name=p7 lab=B}
C {devices/lab_pin.sym} 220 0 0 0 {name=p8 lab=VDDA}
C {devices/iopin.sym} -200 -100 0 0 {name=p9 lab=A}
C {devices/iopin.sym} -200 -80 0 0 {name=p10 lab=B}
C {devices/ipin.sym} -200 -60 0 0 {name=p11 lab=P}
C {devices/ipin.sym} -200 -40 0 0 {name=p12 lab=PB}
C {devices/iopin.sym} -200 -20 0 0 {name=p13 lab=VDDA}
C {devices/iopin.sym} -200 0 0 0 {name=p14 lab=VSS}
