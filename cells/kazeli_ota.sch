v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kazeli_ota: fully differential folded cascode, lvt NMOS input pair, DDA common-mode feedback on a share of the PMOS folding sources.} -600 -380 0 0 0.25 0.25 {}
T {V(VOUTP)-V(VOUTN) = +A (V(VINP)-V(VINN)). Power-down: VBN, VCN at VSS and VBP, VCP at VDDA turn every branch off.} -600 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.5 W=60 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VINP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {input pair, lvt: Vgs low enough for a tail node above 0.15 V at VCM = 0.81 V (ss_cold); near weak inversion for gm >= 1.05 mS at ss_hot} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=0.5 W=60 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=VINN}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {input pair, matched to M1} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=1 W=64 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {tail: 16 units of the bias NMOS (10 uA each); no cascode for lack of headroom} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.75 W=81 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VDDA}
T {fixed folding source, 9 PMOS units} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.75 W=81 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {fixed folding source, matched to M4} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M6 L=0.75 W=36 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 20 290 0 0 {name=l23 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 20 260 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {CMFB share of the folding current (40 uA): 4 units, mirror of the DDA load M20} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=M7 L=0.75 W=36 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 380 260 0 0 {name=l26 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 420 290 0 0 {name=l27 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 420 260 0 0 {name=l28 sig_type=std_logic lab=VDDA}
T {CMFB share, matched to M6} 440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 260 0 0 {name=M8 L=0.5 W=48 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l29 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 780 260 0 0 {name=l30 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 820 290 0 0 {name=l31 sig_type=std_logic lab=VOUTP}
C {devices/lab_pin.sym} 820 260 0 0 {name=l32 sig_type=std_logic lab=VDDA}
T {PMOS cascode: standard pfet, five times the gm/gds of the lvt one; 8 fingers for Vdsat near 0.13 V (output swing to VDDA-0.45 V)} 840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=M9 L=0.5 W=48 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l33 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l34 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l35 sig_type=std_logic lab=VOUTN}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l36 sig_type=std_logic lab=VDDA}
T {PMOS cascode, matched to M8} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=M10 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l37 sig_type=std_logic lab=VOUTP}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l38 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l39 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 1620 260 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {NMOS cascode, L 0.5 for speed; the sink below is L 1 for output resistance} 1640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M11 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l41 sig_type=std_logic lab=VOUTN}
C {devices/lab_pin.sym} -20 520 0 0 {name=l42 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 550 0 0 {name=l43 sig_type=std_logic lab=NN}
C {devices/lab_pin.sym} 20 520 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {NMOS cascode, matched to M10} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=M12 L=1 W=20 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 0 {name=l45 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 380 520 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 550 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 520 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {NMOS sink, units of the bias NMOS} 440 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=M13 L=1 W=20 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 490 0 0 {name=l49 sig_type=std_logic lab=NN}
C {devices/lab_pin.sym} 780 520 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 550 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 520 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {NMOS sink, matched to M12} 840 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 520 0 0 {name=M14 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l53 sig_type=std_logic lab=CMX}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l54 sig_type=std_logic lab=VSP}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l55 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {DDA: senses VOUTP against VCM} 1240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 520 0 0 {name=M15 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 490 0 0 {name=l57 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l58 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1620 550 0 0 {name=l59 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 1620 520 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {DDA: VCM side, into the load M20} 1640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=M16 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l61 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} -20 780 0 0 {name=l62 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 20 810 0 0 {name=l63 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 20 780 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {DDA: VCM side, into the load M20} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 780 0 0 {name=M17 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 750 0 0 {name=l65 sig_type=std_logic lab=CMX}
C {devices/lab_pin.sym} 380 780 0 0 {name=l66 sig_type=std_logic lab=VSN}
C {devices/lab_pin.sym} 420 810 0 0 {name=l67 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 420 780 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {DDA: senses VOUTN against VCM} 440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 780 0 0 {name=M18 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 750 0 0 {name=l69 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 780 780 0 0 {name=l70 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 810 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 780 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {DDA tail, one bias unit (10 uA)} 840 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=M19 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l73 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l74 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {DDA tail, one bias unit (10 uA)} 1240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 780 0 0 {name=M20 L=0.75 W=9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l77 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l78 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1620 810 0 0 {name=l79 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l80 sig_type=std_logic lab=VDDA}
T {DDA load diode (10 uA), mirrored 1:4 into M6/M7} 1640 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=M21 L=0.75 W=9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l81 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l82 sig_type=std_logic lab=CMX}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l83 sig_type=std_logic lab=CMX}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l84 sig_type=std_logic lab=VDDA}
T {DDA dummy load: equal drain voltages on both sides of each pair} 40 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1040 0 0 {name=C1 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1010 0 0 {name=l85 sig_type=std_logic lab=VOUTP}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {compensation, 0.4 pF: phase margin >= 60 deg as a follower on 0.5 pF (reset state); costs 11% of tau in P2} 440 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1040 0 0 {name=C2 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1010 0 0 {name=l87 sig_type=std_logic lab=VOUTN}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {compensation, matched to C1} 840 1080 0 0 0.2 0.2 {}
C {devices/ipin.sym} -500 -250 0 0 {name=p89 lab=VINP}
C {devices/ipin.sym} -500 -230 0 0 {name=p90 lab=VINN}
C {devices/opin.sym} -500 -210 0 0 {name=p91 lab=VOUTP}
C {devices/opin.sym} -500 -190 0 0 {name=p92 lab=VOUTN}
C {devices/ipin.sym} -500 -180 0 0 {name=p100 lab=VSP}
C {devices/ipin.sym} -500 -175 0 0 {name=p101 lab=VSN}
T {VSP, VSN: the CMFB's sense gates (DDA M14, M17), tied to VOUTP, VOUTN by the section that
uses the OTA. They are ports so that the stability bench can break the common-mode loop at a
gate, as it breaks the differential loop at the input gates.} -480 -185 0 0 0.15 0.15 {}
C {devices/ipin.sym} -500 -170 0 0 {name=p93 lab=VCM}
C {devices/ipin.sym} -500 -150 0 0 {name=p94 lab=VBN}
C {devices/ipin.sym} -500 -130 0 0 {name=p95 lab=VBP}
C {devices/ipin.sym} -500 -110 0 0 {name=p96 lab=VCN}
C {devices/ipin.sym} -500 -90 0 0 {name=p97 lab=VCP}
C {devices/iopin.sym} -500 -70 0 0 {name=p98 lab=VDDA}
C {devices/iopin.sym} -500 -50 0 0 {name=p99 lab=VSS}
