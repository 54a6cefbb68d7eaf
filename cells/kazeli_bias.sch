v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kazeli_bias: IBIAS (10 uA) into a cascoded NMOS diode; PMOS and cascode gate voltages from copies of it.} -600 -380 0 0 0.25 0.25 {}
T {BIAS_EN low: VBN, VCN to VSS (IBIAS shunted), VBP, VCP to VDDA.} -600 -340 0 0 0.25 0.25 {}
T {Start-up: while VCP is still near VDDA, MB17 and MB18 kick VBN and VCN up; they are off once the bias runs.} -600 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 L=1 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=NB1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {reference: 10 uA into 3.5/1, so each 4/1 copy (the bias unit of every OTA source) carries about 11.4 uA; any wider and THD at ss_hot falls fast (settling on the drawn core's wiring: -66.2 dBc at 3.6, -64.6 at 3.75), any narrower costs idle current. The NMOS unit copies keep equal fingers; the PMOS unit is 18/0.75 in two fingers.} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MB2 L=1 W=12.83 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=NB1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {cascode of the reference, 12.83/1 at the density of the OTA NMOS cascodes (96/1 at 73 uA), so it scales with MB1: with VCN on both gates MB1 then sees the Vds of the OTA sinks} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MB3 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {sink of the VBP branch} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MB4 L=0.75 W=36 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=PB1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VDDA}
T {PMOS reference, two units of the OTA folding sources (18/0.75 each)} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MB5 L=0.5 W=36 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=PB1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {cascode: MB4 sees the Vds of the OTA folding sources} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MB6 L=0.75 W=18 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 290 0 0 {name=l23 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 260 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {feeds the VCN diode, one PMOS unit (18/0.75)} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MB7 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l25 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 380 260 0 0 {name=l26 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 420 290 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {VCN diode 2/2: VCN = Vgs(cascode) + about 0.25 V (sink Vds) at ss_hot, 0.19 V at ss_cold; fed by one unit, so it tracks the unit current; 1/2 held the sinks at 0.34 V and cut the output swing} 440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=MB8 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l29 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 780 260 0 0 {name=l30 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 290 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {sink of the VCP diode, one unit} 840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=MB9 L=2 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l33 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l34 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l35 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l36 sig_type=std_logic lab=VDDA}
T {VCP diode 10/2: VCP sits about 0.25 V below the cascode gate that would starve the folding sources; a PMOS like the cascode, so it tracks it over temperature} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 260 0 0 {name=RB1 W=1 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l37 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {the pin reaches the diode node VBN through about 1.2 kohm of poly (res_high_po 1 x 2.5): 12 mV at 10 uA; keeps the pad off the bias line} 1640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MB10 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l40 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 520 0 0 {name=l41 sig_type=std_logic lab=BIAS_EN}
C {devices/lab_pin.sym} 20 550 0 0 {name=l42 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 520 0 0 {name=l43 sig_type=std_logic lab=VDDA}
T {inverter: ENB high in power-down} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MB11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 0 {name=l44 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 380 520 0 0 {name=l45 sig_type=std_logic lab=BIAS_EN}
C {devices/lab_pin.sym} 420 550 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 520 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {inverter} 440 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=MB12 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 490 0 0 {name=l48 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 780 520 0 0 {name=l49 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 820 550 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 520 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {power-down: VBN to VSS, shunts IBIAS} 840 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MB13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l52 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l53 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {power-down: VCN to VSS} 1240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 520 0 0 {name=MB14 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 490 0 0 {name=l56 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l57 sig_type=std_logic lab=BIAS_EN}
C {devices/lab_pin.sym} 1620 550 0 0 {name=l58 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1620 520 0 0 {name=l59 sig_type=std_logic lab=VDDA}
T {power-down: VBP to VDDA} 1640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MB15 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l60 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 780 0 0 {name=l61 sig_type=std_logic lab=BIAS_EN}
C {devices/lab_pin.sym} 20 810 0 0 {name=l62 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 780 0 0 {name=l63 sig_type=std_logic lab=VDDA}
T {power-down: VCP to VDDA} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=MB16 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 750 0 0 {name=l72 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 380 780 0 0 {name=l73 sig_type=std_logic lab=BIAS_EN}
C {devices/lab_pin.sym} 420 810 0 0 {name=l74 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 420 780 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {start-up kick enable: in power-down VCP sits at VDDA and VBN at VSS, so the kick path must be cut there; L 0.5 keeps its leakage low} 440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 780 0 0 {name=MB17 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 750 0 0 {name=l76 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 780 780 0 0 {name=l77 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 820 810 0 0 {name=l78 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 780 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {VBN kick, lvt 4/0.5: a follower from VCP charges the OTAs' VBN gates (about 2.5 pF) in about 20 ns; it is off once the bias runs: VCP settles 0.54 V (ss_cold) below VBN to 0.07 V above it (ff_hot, 23 pA through the kick)} 840 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 780 0 0 {name=MB18 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l80 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l81 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l82 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {VCN kick, the same follower: VCN (about 0.45 pF) comes up with VBN, so the reference cascode MB2 conducts before VBN overshoots; off when settled (VCP 0.11 V or more below VCN)} 1240 820 0 0 0.2 0.2 {}
C {devices/iopin.sym} -500 -250 0 0 {name=p64 lab=IBIAS}
C {devices/ipin.sym} -500 -230 0 0 {name=p65 lab=BIAS_EN}
C {devices/opin.sym} -500 -210 0 0 {name=p66 lab=VBN}
C {devices/opin.sym} -500 -190 0 0 {name=p67 lab=VBP}
C {devices/opin.sym} -500 -170 0 0 {name=p68 lab=VCN}
C {devices/opin.sym} -500 -150 0 0 {name=p69 lab=VCP}
C {devices/iopin.sym} -500 -130 0 0 {name=p70 lab=VDDA}
C {devices/iopin.sym} -500 -110 0 0 {name=p71 lab=VSS}
