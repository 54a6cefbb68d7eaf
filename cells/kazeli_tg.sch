v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kazeli_tg: one transmission gate, used for every switch of the filter (first cut).
Low-threshold pair: standard-threshold gates are nearly off near VCM at ss_cold.
Target Ron x 1.82 pF (8 units, cap high) <= 1.5 ns over 0.3..1.5 V at ss_cold, i.e. Ron <= 824 ohm.
Gate charge per line at VCM, ss_cold: P 12.3 fF, PB 24.3 fF (tg_ron bench; up to 15.6 and 34 fF at ff_hot).} -200 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {NMOS 16/0.15, 2 fingers of 8 um: minimum L for
least gate charge; with the PMOS gives 770 ohm worst
at ss_cold (1.40 ns with 1.82 pF; 12/24 gave 1.87 ns)} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 lab=P}
C {devices/lab_pin.sym} 20 30 0 0 {name=p3 lab=B}
C {devices/lab_pin.sym} 20 0 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.35 W=32 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {PMOS 32/0.35, 2 fingers of 16 um: 0.35 is the
lvt PMOS minimum L; twice the NMOS width for its
lower mobility; the worst Ron sits near VCM where
both are weak, and shifting width to the NMOS is worse} 340 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p5 lab=A}
C {devices/lab_pin.sym} 280 0 0 0 {name=p6 lab=PB}
C {devices/lab_pin.sym} 320 30 0 0 {name=p7 lab=B}
C {devices/lab_pin.sym} 320 0 0 0 {name=p8 lab=VDDA}
C {devices/iopin.sym} -200 -160 0 0 {name=p9 lab=A}
C {devices/iopin.sym} -200 -140 0 0 {name=p10 lab=B}
C {devices/ipin.sym} -200 -120 0 0 {name=p11 lab=P}
C {devices/ipin.sym} -200 -100 0 0 {name=p12 lab=PB}
C {devices/iopin.sym} -200 -80 0 0 {name=p13 lab=VDDA}
C {devices/iopin.sym} -200 -60 0 0 {name=p14 lab=VSS}
