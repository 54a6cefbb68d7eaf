v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kazeli_ota: fully differential folded cascode, lvt NMOS input pair, two-stage common-mode feedback: a degenerated differential-difference pair (DDA) folded into a cascoded mirror, whose output CMC drives a share of the PMOS folding sources.} -600 -420 0 0 0.25 0.25 {}
T {V(VOUTP)-V(VOUTN) = +A (V(VINP)-V(VINN)). Power-down: VBN, VCN at VSS and VBP, VCP at VDDA turn every branch off; CMC then floats, but M8/M9 and the tail are off, so M6/M7 have no DC path.} -600 -380 0 0 0.25 0.25 {}
T {CMFB: each DDA pair (native nfet_05v0_nvt, split tails, poly resistor between the sources) compares one output with VCM and stays unsaturated to +/-0.45 V per side at every corner; the native device keeps the sense source above its sink with the gate at VCM-0.45 V (ss_cold: 0.36 V), which no lvt or standard NMOS does. The sense and reference drains fold into equal PMOS cascodes (CMS, CMR near the folding nodes) and a cascoded NMOS mirror turns their difference into CMC with high gain. The output common mode's offset under mismatch is the feeds' (M26, M27) and the mirror's current errors divided by the DDA's CM gain, plus the pairs' offset: hence a low degeneration, most of the feed in the tails and a long mirror (sigma about 9 mV, against 24 mV with 96 kohm, 6.7 uA tails and a 4/1 mirror). C1/C2 from each output to CMC are the DM compensation (CMC is quiet for DM) and the Miller capacitors of the CM loop: CM crossover 6 to 9 MHz (ota_pm).} -600 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.5 W=60 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VINP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {input pair, lvt: Vgs low enough for a tail node above 0.15 V at VCM = 0.81 V (ss_cold); near weak inversion for gm >= 1.05 mS at ss_hot} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=0.5 W=60 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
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
T {tail: 16 units of the bias NMOS (11.4 uA each, 183 uA); no cascode for lack of headroom} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.75 W=108 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VDDA}
T {fixed folding source, 6 PMOS units (69 uA) of 18/0.75 in two fingers: twice the width of a unit at the same current, so Vdsat is about 0.15 V at ss_hot and the source keeps its output resistance with the output 0.46 V below VDDA; with the CMFB share M6 (91 uA) 160 uA a side, within 23 uA of the whole tail, so a slewing side's folding node falls less far and recovers sooner (with 10 uA units: P2 residual at 45 ns 0.15% against 0.23% at 130 uA, settle_p2 at tt)} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.75 W=108 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {fixed folding source, matched to M4} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M6 L=0.75 W=144 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 20 290 0 0 {name=l23 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 20 260 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {CMFB share of the folding current (91 uA), gate at CMC: 16 fingers of 9 um at the density of M4; its gm (second stage of the CM loop) puts the CM loop's second pole near 20 MHz on 4 pF} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=M7 L=0.75 W=144 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 380 260 0 0 {name=l26 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 420 290 0 0 {name=l27 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 420 260 0 0 {name=l28 sig_type=std_logic lab=VDDA}
T {CMFB share, matched to M6} 440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 260 0 0 {name=M8 L=0.5 W=144 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l29 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 780 260 0 0 {name=l30 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 820 290 0 0 {name=l31 sig_type=std_logic lab=VOUTP}
C {devices/lab_pin.sym} 820 260 0 0 {name=l32 sig_type=std_logic lab=VDDA}
T {PMOS cascode: standard pfet, five times the gm/gds of the lvt one; 24 fingers of 6 um for a Vdsat near 0.13 V at ss_hot (48 wide: gain at +/-0.35 V per side 47.8 dB there, the output knee); wider still adds its Cgs to the folding node, the reset-state pole} 840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=M9 L=0.5 W=144 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l33 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l34 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l35 sig_type=std_logic lab=VOUTN}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l36 sig_type=std_logic lab=VDDA}
T {PMOS cascode, matched to M8} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=M10 L=1 W=96 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l37 sig_type=std_logic lab=VOUTP}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l38 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l39 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 1620 260 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {NMOS cascode 96/1, about 0.76 uA/um: Vdsat near 0.11 V at ss_hot, so the output swings to 0.45 V with the sink at 0.26 V; L 1 because at L 0.5 its drain conductance rose well before Vdsat (gain at -0.35 V 1.5 dB lower at ss_hot)} 1640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M11 L=1 W=96 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l41 sig_type=std_logic lab=VOUTN}
C {devices/lab_pin.sym} -20 520 0 0 {name=l42 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 550 0 0 {name=l43 sig_type=std_logic lab=NN}
C {devices/lab_pin.sym} 20 520 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {NMOS cascode, matched to M10} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=M12 L=1 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 0 {name=l45 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 380 520 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 550 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 520 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {NMOS sink, 6 units of the bias NMOS (69 uA): with 91 uA of signal current it sinks up to 69 uA into a slewing output} 440 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=M13 L=1 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 490 0 0 {name=l49 sig_type=std_logic lab=NN}
C {devices/lab_pin.sym} 780 520 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 550 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 520 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {NMOS sink, matched to M12} 840 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1200 520 0 0 {name=M14 L=0.9 W=30 nf=3 mult=1 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l53 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l54 sig_type=std_logic lab=VSP}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l55 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {DDA sense of VOUTP: native 5 V NMOS, so the source stays above its sink down to a gate at 0.36 V (ss_cold, -0.45 V swing: 0.11 V across the upper tail unit); 30/0.9 in three fingers keeps it near weak inversion at 10 uA (1/gm about 5 kohm beside R1) and its offset near 1 mV} 1240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1600 520 0 0 {name=M15 L=0.9 W=30 nf=3 mult=1 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 490 0 0 {name=l57 sig_type=std_logic lab=CMR}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l58 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1620 550 0 0 {name=l59 sig_type=std_logic lab=RA}
C {devices/lab_pin.sym} 1620 520 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {DDA reference (VCM) of the VOUTP pair, matched to M14} 1640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 780 0 0 {name=M16 L=0.9 W=30 nf=3 mult=1 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l61 sig_type=std_logic lab=CMR}
C {devices/lab_pin.sym} -20 780 0 0 {name=l62 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 20 810 0 0 {name=l63 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 20 780 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {DDA reference (VCM) of the VOUTN pair} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 400 780 0 0 {name=M17 L=0.9 W=30 nf=3 mult=1 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 420 750 0 0 {name=l65 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 380 780 0 0 {name=l66 sig_type=std_logic lab=VSN}
C {devices/lab_pin.sym} 420 810 0 0 {name=l67 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 420 780 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {DDA sense of VOUTN, matched to M14} 440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 780 0 0 {name=R1 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 750 0 0 {name=l69 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 800 810 0 0 {name=l70 sig_type=std_logic lab=RA}
C {devices/lab_pin.sym} 780 780 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {degeneration of the VOUTP pair, res_high_po 0.35 x 45 (about 43 kohm at tt): CM gain of the DDA 4/(R + 2/gm), about 75 uS against 32 uS with 96 kohm, because the fixed feeds' current errors divided by it set the output common mode's offset (sigma 24 mV with 96 kohm, 10.9 mV now at ss_hot); with the 10 uA tails the CM loop gain at 1 MHz falls by at most 1.9 dB at +/-0.45 V per side. Shorter raises the CM crossover and costs CM margin (40 um: 2 deg at ff_hot for 0.8 mV of sigma)} 840 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 780 0 0 {name=R2 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 750 0 0 {name=l72 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1200 810 0 0 {name=l73 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {degeneration of the VOUTN pair, matched to R1} 1240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 780 0 0 {name=M18 L=1 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l75 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l76 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1620 810 0 0 {name=l77 sig_type=std_logic lab=SA1}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {split tail of SA: two 7/1 devices in series, 1.75 bias units (about 10 uA, of the 23 uA feed); the four tails are equal, and their mismatch reaches the output common mode through the feed's share, not 1:1} 1640 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M19 L=1 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l79 sig_type=std_logic lab=SA1}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l80 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {lower unit of the SA tail} 40 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1040 0 0 {name=M20 L=1 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1010 0 0 {name=l83 sig_type=std_logic lab=RA}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l84 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l85 sig_type=std_logic lab=RA1}
C {devices/lab_pin.sym} 420 1040 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {split tail of RA: two 7/1 devices in series, 1.75 bias units (about 10 uA, of the 23 uA feed); the four tails are equal, and their mismatch reaches the output common mode through the feed's share, not 1:1} 440 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1040 0 0 {name=M21 L=1 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1010 0 0 {name=l87 sig_type=std_logic lab=RA1}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l88 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {lower unit of the RA tail} 840 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=M22 L=1 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l91 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l92 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l93 sig_type=std_logic lab=SB1}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {split tail of SB: two 7/1 devices in series, 1.75 bias units (about 10 uA, of the 23 uA feed); the four tails are equal, and their mismatch reaches the output common mode through the feed's share, not 1:1} 1240 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1040 0 0 {name=M23 L=1 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1010 0 0 {name=l95 sig_type=std_logic lab=SB1}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l96 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1620 1070 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 1040 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {lower unit of the SB tail} 1640 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M24 L=1 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l99 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l100 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l101 sig_type=std_logic lab=RB1}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {split tail of RB: two 7/1 devices in series, 1.75 bias units (about 10 uA, of the 23 uA feed); the four tails are equal, and their mismatch reaches the output common mode through the feed's share, not 1:1} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=M25 L=1 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l103 sig_type=std_logic lab=RB1}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l104 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {lower unit of the RB tail} 440 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1300 0 0 {name=M26 L=0.75 W=36 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l107 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l108 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l109 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l110 sig_type=std_logic lab=VDDA}
T {feeds the sense drains: 2 PMOS units (23 uA, 4 fingers of 9 um) for 20 uA of the pairs and about 5 uA into the mirror; its current error over the DDA's CM gain is most of the output CM offset (sigma about 8 mV)} 840 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=M27 L=0.75 W=36 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l111 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l112 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l113 sig_type=std_logic lab=CMR}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l114 sig_type=std_logic lab=VDDA}
T {feeds the reference drains, matched to M26: CMS and CMR sit near the folding nodes, so the native drains have 0.5 V or more at every swing} 1240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1300 0 0 {name=M28 L=0.5 W=18 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 0 {name=l115 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l116 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1620 1330 0 0 {name=l117 sig_type=std_logic lab=CMD}
C {devices/lab_pin.sym} 1620 1300 0 0 {name=l118 sig_type=std_logic lab=VDDA}
T {PMOS cascode, three fingers of M8 (the mirror's 4 to 6 uA)} 1640 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=M29 L=0.5 W=18 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l119 sig_type=std_logic lab=CMR}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l120 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l121 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l122 sig_type=std_logic lab=VDDA}
T {PMOS cascode, matched to M28; its drain is the high-impedance CM control node CMC} 40 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1560 0 0 {name=M30 L=1 W=14 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l123 sig_type=std_logic lab=CMD}
C {devices/lab_pin.sym} 380 1560 0 0 {name=l124 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 420 1590 0 0 {name=l125 sig_type=std_logic lab=CMDS}
C {devices/lab_pin.sym} 420 1560 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {NMOS cascode of the mirror diode, 14/1 at M10's density; gate at VCN so that M32 and M33 see the Vds of the sinks M12/M13 (2/0.5 left them 0.08 V at ss_cold, and the output common mode 15 mV low)} 440 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1560 0 0 {name=M31 L=1 W=14 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l127 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 780 1560 0 0 {name=l128 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 820 1590 0 0 {name=l129 sig_type=std_logic lab=CMCS}
C {devices/lab_pin.sym} 820 1560 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {NMOS cascode of the mirror output, matched to M30: CMC swings down to about 0.3 V (ss_cold needs 0.39 V)} 840 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1560 0 0 {name=M32 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l131 sig_type=std_logic lab=CMDS}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l132 sig_type=std_logic lab=CMD}
C {devices/lab_pin.sym} 1220 1590 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1560 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {mirror diode (through M30), one bias unit carrying the feed less two tails (4 to 6 uA over the corners); 6/3 cut the output CM sigma to 9.3 mV against 10.9 mV but cost 4 deg of CM margin (49.8 deg at ff_hot, stability bench)} 1240 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1560 0 0 {name=M33 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l135 sig_type=std_logic lab=CMCS}
C {devices/lab_pin.sym} 1580 1560 0 0 {name=l136 sig_type=std_logic lab=CMD}
C {devices/lab_pin.sym} 1620 1590 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 1560 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {mirror output, matched to M32: CMC gets 4/(R1 + 2/gm) times the output CM error} 1640 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1820 0 0 {name=C1 W=18 L=18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l139 sig_type=std_logic lab=VOUTP}
C {devices/lab_pin.sym} 0 1850 0 0 {name=l140 sig_type=std_logic lab=CMC}
T {compensation, 0.65 pF from VOUTP to CMC: for DM a load to a quiet node (phase margin >= 60 deg as a follower on 0.5 pF, reset state, which the wider output stack's folding-node load cut to 58 deg at ff_hot with 0.4 pF), for CM the Miller capacitor of the CMFB (with C2: 1.3 pF)} 40 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1820 0 0 {name=C2 W=18 L=18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1790 0 0 {name=l141 sig_type=std_logic lab=VOUTN}
C {devices/lab_pin.sym} 400 1850 0 0 {name=l142 sig_type=std_logic lab=CMC}
T {compensation, matched to C1} 440 1860 0 0 0.2 0.2 {}
C {devices/ipin.sym} -500 -250 0 0 {name=p1 lab=VINP}
C {devices/ipin.sym} -500 -230 0 0 {name=p2 lab=VINN}
C {devices/opin.sym} -500 -210 0 0 {name=p3 lab=VOUTP}
C {devices/opin.sym} -500 -190 0 0 {name=p4 lab=VOUTN}
C {devices/ipin.sym} -500 -170 0 0 {name=p5 lab=VSP}
C {devices/ipin.sym} -500 -150 0 0 {name=p6 lab=VSN}
T {VSP, VSN: the CMFB's sense gates (DDA M14, M17), tied to VOUTP, VOUTN by the section that
uses the OTA. They are ports so that the stability bench can break the common-mode loop at a
gate, as it breaks the differential loop at the input gates.} -480 -140 0 0 0.15 0.15 {}
C {devices/ipin.sym} -500 -130 0 0 {name=p7 lab=VCM}
C {devices/ipin.sym} -500 -110 0 0 {name=p8 lab=VBN}
C {devices/ipin.sym} -500 -90 0 0 {name=p9 lab=VBP}
C {devices/ipin.sym} -500 -70 0 0 {name=p10 lab=VCN}
C {devices/ipin.sym} -500 -50 0 0 {name=p11 lab=VCP}
C {devices/iopin.sym} -500 -30 0 0 {name=p12 lab=VDDA}
C {devices/iopin.sym} -500 -10 0 0 {name=p13 lab=VSS}
