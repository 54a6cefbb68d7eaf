v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kazeli_vcm: VCM = VDDA/2 for switch plates, CMFB and the pin.
Two equal res_high_po_0p69 strips (about 45 kohm each) between switches: the ratio, not the
sheet resistance, sets VCM, so it tracks VDDA at every corner. About 20 uA at tt (budget 20 uA).
Power-down (BIAS_EN low): both switches open and VCM is pulled to VSS. Only the idle kick
strips float, and they reach no gate.
Decoupling 3.2 pF against a 25 kohm source: tau about 80 ns.
Start-up: for about 140 ns after BIAS_EN rises, a copy of the divider at about eight times
the current drives VCM (tau about 12 ns), then MKM and the copy's switches open.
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
C {sky130_fd_pr/res_high_po_0p69.sym} 400 200 0 0 {name=RT L=94 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=p17 lab=ra}
C {devices/lab_pin.sym} 400 230 0 0 {name=p18 lab=VCM}
C {devices/lab_pin.sym} 380 200 0 0 {name=p19 lab=VSS}
T {upper strip 0.69 x 94 um: about 45 kohm, as 0.35 x 44; four times the area for a VCM sigma under 2 mV (3.4 mV with 0.35 x 44)} 440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 400 0 0 {name=RB L=94 model=res_high_po_0p69 spiceprefix=X mult=1}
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
C {sky130_fd_pr/res_high_po_0p35.sym} 0 800 0 0 {name=RD1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=p35 lab=enb}
C {devices/lab_pin.sym} 0 830 0 0 {name=p36 lab=delay_mid}
C {devices/lab_pin.sym} -20 800 0 0 {name=p37 lab=VSS}
T {kick one-shot, delay: two strips 0.35 x 100 (about 190 kohm) into CDL, about 150 ns; the kick lasts about 140 ns at tt} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 800 0 0 {name=RD2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 770 0 0 {name=p38 lab=delay_mid}
C {devices/lab_pin.sym} 400 830 0 0 {name=p39 lab=delay}
C {devices/lab_pin.sym} 380 800 0 0 {name=p40 lab=VSS}
T {second delay strip} 440 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=CDL model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 0 {name=p41 lab=delay}
C {devices/lab_pin.sym} 800 830 0 0 {name=p42 lab=VSS}
T {delay capacitor, MIM 20 x 20 (0.8 pF): linear, so the one-shot spreads only with R and C over the corners} 840 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1000 0 0 {name=MKA1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=p43 lab=VDDA}
C {devices/lab_pin.sym} -20 1000 0 0 {name=p44 lab=BIAS_EN}
C {devices/lab_pin.sym} 20 1030 0 0 {name=p45 lab=kick_n}
C {devices/lab_pin.sym} 20 1000 0 0 {name=p46 lab=VDDA}
T {one-shot NAND (BIAS_EN, delay): kick_n low while BIAS_EN is high and delay not yet fallen; hvt PMOS for power-down leakage} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1000 0 0 {name=MKA2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=p47 lab=VDDA}
C {devices/lab_pin.sym} 380 1000 0 0 {name=p48 lab=delay}
C {devices/lab_pin.sym} 420 1030 0 0 {name=p49 lab=kick_n}
C {devices/lab_pin.sym} 420 1000 0 0 {name=p50 lab=VDDA}
T {NAND pull-up, minimum} 440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MKA3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=p51 lab=kick_n}
C {devices/lab_pin.sym} 780 1000 0 0 {name=p52 lab=BIAS_EN}
C {devices/lab_pin.sym} 820 1030 0 0 {name=p53 lab=nand_s}
C {devices/lab_pin.sym} 820 1000 0 0 {name=p54 lab=VSS}
T {NAND pull-down, minimum} 840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MKA4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=p55 lab=nand_s}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=p56 lab=delay}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=p57 lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=p58 lab=VSS}
T {NAND pull-down, minimum} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1200 0 0 {name=MKI1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=p59 lab=VDDA}
C {devices/lab_pin.sym} -20 1200 0 0 {name=p60 lab=kick_n}
C {devices/lab_pin.sym} 20 1230 0 0 {name=p61 lab=kick}
C {devices/lab_pin.sym} 20 1200 0 0 {name=p62 lab=VDDA}
T {inverter to kick, which drives the output switch MKM} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MKI2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=p63 lab=kick}
C {devices/lab_pin.sym} 380 1200 0 0 {name=p64 lab=kick_n}
C {devices/lab_pin.sym} 420 1230 0 0 {name=p65 lab=VSS}
C {devices/lab_pin.sym} 420 1200 0 0 {name=p66 lab=VSS}
T {inverter} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 1200 0 0 {name=MKI3 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=p67 lab=VDDA}
C {devices/lab_pin.sym} 780 1200 0 0 {name=p68 lab=kick}
C {devices/lab_pin.sym} 820 1230 0 0 {name=p69 lab=kick_b}
C {devices/lab_pin.sym} 820 1200 0 0 {name=p70 lab=VDDA}
T {inverter to kick_b, drives the 96 um top switch} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MKI4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=p71 lab=kick_b}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=p72 lab=kick}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=p73 lab=VSS}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=p74 lab=VSS}
T {inverter} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1400 0 0 {name=MKI5 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=p75 lab=VDDA}
C {devices/lab_pin.sym} -20 1400 0 0 {name=p76 lab=kick_b}
C {devices/lab_pin.sym} 20 1430 0 0 {name=p77 lab=kick_late}
C {devices/lab_pin.sym} 20 1400 0 0 {name=p78 lab=VDDA}
T {inverter to kick_late, drives the bottom switch} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MKI6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=p79 lab=kick_late}
C {devices/lab_pin.sym} 380 1400 0 0 {name=p80 lab=kick_b}
C {devices/lab_pin.sym} 420 1430 0 0 {name=p81 lab=VSS}
C {devices/lab_pin.sym} 420 1400 0 0 {name=p82 lab=VSS}
T {inverter} 440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1600 0 0 {name=MKT L=0.15 W=96 nf=16 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=p83 lab=VDDA}
C {devices/lab_pin.sym} -20 1600 0 0 {name=p84 lab=kick_b}
C {devices/lab_pin.sym} 20 1630 0 0 {name=p85 lab=kick_top}
C {devices/lab_pin.sym} 20 1600 0 0 {name=p86 lab=VDDA}
T {kick divider top switch: eight times MPT, so that the copy keeps the main divider's ratio} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1600 0 0 {name=RKT W=5.52 L=94 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1570 0 0 {name=p87 lab=kick_top}
C {devices/lab_pin.sym} 400 1630 0 0 {name=p88 lab=kick_mid}
C {devices/lab_pin.sym} 380 1600 0 0 {name=p89 lab=VSS}
T {kick strip 5.52 x 94, eight RT strips wide: about 5.6 kohm against 44.8 kohm for RT} 440 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1600 0 0 {name=RKB W=5.52 L=94 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1570 0 0 {name=p90 lab=kick_mid}
C {devices/lab_pin.sym} 800 1630 0 0 {name=p91 lab=kick_bot}
C {devices/lab_pin.sym} 780 1600 0 0 {name=p92 lab=VSS}
T {kick strip, equal to RKT} 840 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MKB L=0.15 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=p93 lab=kick_bot}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=p94 lab=kick_late}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=p95 lab=VSS}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=p96 lab=VSS}
T {kick divider bottom switch: eight times MNB} 1240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1600 0 0 {name=MKM L=0.15 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=p97 lab=kick_mid}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=p98 lab=kick}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=p99 lab=VCM}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=p100 lab=VSS}
T {output switch: opens one inverter before the rail switches, so that their skew draws no charge from VCM (a direct connection stepped VCM by -5 mV); lvt for about 0.5 kohm at mid-rail; 8 um injects about 1 mV} 1640 1640 0 0 0.2 0.2 {}
