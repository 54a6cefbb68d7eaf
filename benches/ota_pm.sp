kazeli_ota loop stability in the three held states of its section
* ==============================================================================================
* ota_pm.sp              OTA phase margins in three load states
* ==============================================================================================
* Three OTAs on one kazeli_bias (as in the macro), each in one load state, each with its network
* of kit MIM capacitors. Differential loop: a probe in series with each output (OTA side oxp/oxn,
* network side oyp/oyn) breaks every loop that passes through the outputs; Middlebrook's double
* injection (a differential voltage run and a differential current run) gives the loop gain
* T = (Tv Ti - 1)/(Tv + Ti + 2) with no assumption on the impedances either side. The virtual
* grounds get their DC operating point from 1 GH inductors across the feedback capacitors (open
* above 1 kHz; the sweep starts at 10 kHz). Common-mode loop: the CMFB loop closes inside the OTA
* (the DDA senses the output pins), so it is read at its reference: with an AC source on the
* OTA's own VCM pin, the output common mode follows as H = T/(1+T), hence T = H/(1-H). This is
* exact where the DDA responds to the difference of its gate voltages (tail current source of
* high impedance) and is checked by the DC loop gain it gives (tcm0_*_db).
.param avp=0 aip=0 acm=0

Vdd vdda 0 {vdd}
Vsrc nsrc 0 {vdd}
Iib nsrc ibias 10u
Rib nsrc ibias 10Meg
Ven en0 0 {vdd}
Ren en0 en 50
Xb ibias en vbn vbp vcn vcp vdda 0 kazeli_bias
Vcm vcm 0 {vdd/2}
Vcmn vcmn 0 {vdd/2}

* --- state a: first-order section in P2: CI = 8 units, 7 units on the virtual ground (beta 0.53), 2.85 pF more on the output, 3.6 pF in all
Xa inpa inna oxpa oxna oxpa oxna vcma vbn vbp vcn vcp vdda 0 kazeli_ota
Vcma vcma vcm dc 0 ac {acm}
Vypa oypa oxpa dc 0 ac {0.5*avp}
Vyna oyna oxna dc 0 ac {-0.5*avp}
Ixpa 0 oxpa dc 0 ac {0.5*aip}
Ixna 0 oxna dc 0 ac {-0.5*aip}
XCFPa inna oypa sky130_fd_pr__cap_mim_m3_1 W=28.13 L=28.13 MF=1 m=1
XCFNa inpa oyna sky130_fd_pr__cap_mim_m3_1 W=28.13 L=28.13 MF=1 m=1
XCSPa inna vcmn sky130_fd_pr__cap_mim_m3_1 W=26.31 L=26.31 MF=1 m=1
XCSNa inpa vcmn sky130_fd_pr__cap_mim_m3_1 W=26.31 L=26.31 MF=1 m=1
LDPa oypa inna 1G
LDNa oyna inpa 1G
XCLPa oypa 0 sky130_fd_pr__cap_mim_m3_1 W=37.67 L=37.67 MF=1 m=1
XCLNa oyna 0 sky130_fd_pr__cap_mim_m3_1 W=37.67 L=37.67 MF=1 m=1

* --- state b: biquad integrator 2 in P2: CI = 8 units, 4 on the virtual ground (beta 0.67), 3.37 pF more, 3.9 pF in all
Xb inpb innb oxpb oxnb oxpb oxnb vcmb vbn vbp vcn vcp vdda 0 kazeli_ota
Vcmb vcmb vcm dc 0 ac {acm}
Vypb oypb oxpb dc 0 ac {0.5*avp}
Vynb oynb oxnb dc 0 ac {-0.5*avp}
Ixpb 0 oxpb dc 0 ac {0.5*aip}
Ixnb 0 oxnb dc 0 ac {-0.5*aip}
XCFPb innb oypb sky130_fd_pr__cap_mim_m3_1 W=28.13 L=28.13 MF=1 m=1
XCFNb inpb oynb sky130_fd_pr__cap_mim_m3_1 W=28.13 L=28.13 MF=1 m=1
XCSPb innb vcmn sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XCSNb inpb vcmn sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
LDPb oypb innb 1G
LDNb oynb inpb 1G
XCLPb oypb 0 sky130_fd_pr__cap_mim_m3_1 W=40.84 L=40.84 MF=1 m=1
XCLNb oynb 0 sky130_fd_pr__cap_mim_m3_1 W=40.84 L=40.84 MF=1 m=1

* --- state c: integrator reset with every phase switch open: follower, 0.5 pF on each output
Xc inpc innc oxpc oxnc oxpc oxnc vcmc vbn vbp vcn vcp vdda 0 kazeli_ota
Vcmc vcmc vcm dc 0 ac {acm}
Vypc oypc oxpc dc 0 ac {0.5*avp}
Vync oync oxnc dc 0 ac {-0.5*avp}
Ixpc 0 oxpc dc 0 ac {0.5*aip}
Ixnc 0 oxnc dc 0 ac {-0.5*aip}
RFPc oypc innc 1
RFNc oync inpc 1
XCLPc oypc 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCLNc oync 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1

.control
save all
* run 1: differential voltage injection
alterparam avp=1
alterparam aip=0
alterparam acm=0
reset
ac dec 20 10k 3G
set pv = $curplot
* run 2: differential current injection
alterparam avp=0
alterparam aip=1
reset
ac dec 20 10k 3G
set pi = $curplot
* run 3: common-mode reference injection at the OTA VCM pin
alterparam aip=0
alterparam acm=1
reset
ac dec 20 10k 3G
* state a
let tv = -({$pv}.v(oxpa)-{$pv}.v(oxna))/({$pv}.v(oypa)-{$pv}.v(oyna))
let idf = {$pi}.i(vypa)-{$pi}.i(vyna)
let ti = (1+idf)/(-idf)
let ta = (tv*ti-1)/(tv+ti+2)
let mta = mag(ta)
let pta = cph(ta)*180/pi
meas ac fc_a when mta=1 fall=1
meas ac ph_a find pta when mta=1 fall=1
let pm_a_deg = 180 + ph_a
let hc = (v(oxpa)+v(oxna))/2
let tca = hc/(1-hc)
let mca = mag(tca)
let pca = cph(tca)*180/pi
meas ac fcm_a when mca=1 fall=1
meas ac phc_a find pca when mca=1 fall=1
let cmpm_a_deg = 180 + phc_a
let fc_a_mhz = fc_a/1e6
let fcm_a_mhz = fcm_a/1e6
let dc_a_db = db(mta[0])
let dcc_a_db = db(mca[0])
* state b
let tv = -({$pv}.v(oxpb)-{$pv}.v(oxnb))/({$pv}.v(oypb)-{$pv}.v(oynb))
let idf = {$pi}.i(vypb)-{$pi}.i(vynb)
let ti = (1+idf)/(-idf)
let tb = (tv*ti-1)/(tv+ti+2)
let mtb = mag(tb)
let ptb = cph(tb)*180/pi
meas ac fc_b when mtb=1 fall=1
meas ac ph_b find ptb when mtb=1 fall=1
let pm_b_deg = 180 + ph_b
let hc = (v(oxpb)+v(oxnb))/2
let tcb = hc/(1-hc)
let mcb = mag(tcb)
let pcb = cph(tcb)*180/pi
meas ac fcm_b when mcb=1 fall=1
meas ac phc_b find pcb when mcb=1 fall=1
let cmpm_b_deg = 180 + phc_b
let fc_b_mhz = fc_b/1e6
let fcm_b_mhz = fcm_b/1e6
let dc_b_db = db(mtb[0])
let dcc_b_db = db(mcb[0])
* state c
let tv = -({$pv}.v(oxpc)-{$pv}.v(oxnc))/({$pv}.v(oypc)-{$pv}.v(oync))
let idf = {$pi}.i(vypc)-{$pi}.i(vync)
let ti = (1+idf)/(-idf)
let tc = (tv*ti-1)/(tv+ti+2)
let mtc = mag(tc)
let ptc = cph(tc)*180/pi
meas ac fc_c when mtc=1 fall=1
meas ac ph_c find ptc when mtc=1 fall=1
let pm_c_deg = 180 + ph_c
let hc = (v(oxpc)+v(oxnc))/2
let tcc = hc/(1-hc)
let mcc = mag(tcc)
let pcc = cph(tcc)*180/pi
meas ac fcm_c when mcc=1 fall=1
meas ac phc_c find pcc when mcc=1 fall=1
let cmpm_c_deg = 180 + phc_c
let fc_c_mhz = fc_c/1e6
let fcm_c_mhz = fcm_c/1e6
let dc_c_db = db(mtc[0])
let dcc_c_db = db(mcc[0])
echo "pm_a_deg = $&pm_a_deg"
echo "pm_b_deg = $&pm_b_deg"
echo "pm_c_deg = $&pm_c_deg"
echo "cmpm_a_deg = $&cmpm_a_deg"
echo "cmpm_b_deg = $&cmpm_b_deg"
echo "cmpm_c_deg = $&cmpm_c_deg"
echo "fc_a_mhz = $&fc_a_mhz"
echo "fcm_a_mhz = $&fcm_a_mhz"
echo "t0_a_db = $&dc_a_db"
echo "tcm0_a_db = $&dcc_a_db"
echo "fc_b_mhz = $&fc_b_mhz"
echo "fcm_b_mhz = $&fcm_b_mhz"
echo "t0_b_db = $&dc_b_db"
echo "tcm0_b_db = $&dcc_b_db"
echo "fc_c_mhz = $&fc_c_mhz"
echo "fcm_c_mhz = $&fcm_c_mhz"
echo "t0_c_db = $&dc_c_db"
echo "tcm0_c_db = $&dcc_c_db"
.endc
.end
