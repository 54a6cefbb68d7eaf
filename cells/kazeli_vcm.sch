v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kazeli_vcm: VCM = VDDA/2 for switch plates, CMFB and the pin.
Two equal res_high_po_0p35 strips (about 50 kohm each) between switches: the ratio, not the
sheet resistance, sets VCM, so it tracks VDDA at every corner. About 18 uA at tt (budget 20 uA).
Power-down (BIAS_EN low): both switches open and VCM is pulled to VSS, so nothing floats.
Decoupling 3.2 pF against a 25 kohm source: tau about 80 ns, within 1% about 370 ns after BIAS_EN.
The differential charge of the switched capacitors on VCM cancels between the P and N halves;
the decoupling takes what is left.} -200 -420 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -220 0 0 {name=p1 lab=BIAS_EN}
C {devices/iopin.sym} -200 -200 0 0 {name=p2 lab=VCM}
C {devices/iopin.sym} -200 -180 0 0 {name=p3 lab=VDDA}
C {devices/iopin.sym} -200 -160 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p5 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=p6 lab=BIAS_EN}
C {devices/lab_pin.sym} 20 30 0 0 {name=p7 lab=enb}
C {devices/lab_pin.sym} 20 0 0 0 {name=p8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=p9 lab=enb}
C {devices/lab_pin.sym} -20 100 0 0 {name=p10 lab=BIAS_EN}
C {devices/lab_pin.sym} 20 130 0 0 {name=p11 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=p12 lab=VSS}
T {inverter BIAS_EN -> enb: minimum, static in operation} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=MPT L=0.15 W=12 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=p13 lab=VDDA}
C {devices/lab_pin.sym} 380 0 0 0 {name=p14 lab=enb}
C {devices/lab_pin.sym} 420 30 0 0 {name=p15 lab=ra}
C {devices/lab_pin.sym} 420 0 0 0 {name=p16 lab=VDDA}
T {top switch hvt 12/0.15: about 300 ohm, like the bottom one, so VCM moves by under 1 mV; hvt because a standard pfet of L 0.15 leaks about 0.4 uA here in power-down at ff_hot} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 200 0 0 {name=RT L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=p17 lab=ra}
C {devices/lab_pin.sym} 400 230 0 0 {name=p18 lab=VCM}
C {devices/lab_pin.sym} 380 200 0 0 {name=p19 lab=VSS}
T {upper strip 0.35 x 44 um: about 50 kohm} 440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 400 0 0 {name=RB L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 370 0 0 {name=p20 lab=VCM}
C {devices/lab_pin.sym} 400 430 0 0 {name=p21 lab=rb}
C {devices/lab_pin.sym} 380 400 0 0 {name=p22 lab=VSS}
T {lower strip, equal to the upper one: the divider ratio is 1/2} 440 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNB L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=p23 lab=rb}
C {devices/lab_pin.sym} 380 600 0 0 {name=p24 lab=BIAS_EN}
C {devices/lab_pin.sym} 420 630 0 0 {name=p25 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 0 {name=p26 lab=VSS}
T {bottom switch 2/0.15: about 250 ohm} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNPD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=p27 lab=VCM}
C {devices/lab_pin.sym} 780 600 0 0 {name=p28 lab=enb}
C {devices/lab_pin.sym} 820 630 0 0 {name=p29 lab=VSS}
C {devices/lab_pin.sym} 820 600 0 0 {name=p30 lab=VSS}
T {power-down pull-down: holds VCM at VSS, minimum (it only discharges the decoupling)} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CD1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 0 {name=p31 lab=VCM}
C {devices/lab_pin.sym} 800 230 0 0 {name=p32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=CD2 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=p33 lab=VCM}
C {devices/lab_pin.sym} 1000 230 0 0 {name=p34 lab=VSS}
T {decoupling: two MIM 28 x 28 um (1.6 pF each), top plate on VCM, bottom plate on VSS} 840 120 0 0 0.2 0.2 {}
