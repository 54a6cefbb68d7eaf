kazeli_bias start-up out of power-down, loaded by three kazeli_ota
* ==============================================================================================
* bias_start.sp          bias start-up out of power-down, three OTAs loading
* ==============================================================================================
* IBIAS is 10 uA from the bench's own node with 10 Mohm across it. BIAS_EN is a 0/VDDA pulse with
* 1 ns edges through 50 ohm: low (power-down) to 1 us, high from 1 us to 3 us. Three OTAs load the
* four bias lines, as in the macro, each OTA with 3.6 pF of MIM on each output and its inputs at
* VCM through 1 Mohm (the switch network's DC path is not there in power-down either).
* t_start_ns: from BIAS_EN crossing VDDA/2 to the last of VBN, VBP, VCN, VCP entering, for good,
* a band of 1% of its final value (final = value at 2.9 us). ibias_ua: VDDA current of the bias
* alone, enabled (mean over 2.5 to 2.9 us). ipd_ua: VDDA current of bias and three OTAs in
* power-down (mean over 0.6 to 0.95 us of the same transient).

Vddb vddb 0 {vdd}
Vdd vdda 0 {vdd}
Vsrc nsrc 0 {vdd}
Iib nsrc ibias 10u
Rib nsrc ibias 10Meg
Ven en0 0 pulse(0 {vdd} 1u 1n 1n 10u 20u)
Ren en0 en 50
Xb ibias en vbn vbp vcn vcp vddb 0 kazeli_bias
Vcm vcm 0 {vdd/2}
X1 i1p i1n o1p o1n o1p o1n vcm vbn vbp vcn vcp vdda 0 kazeli_ota
X2 i2p i2n o2p o2n o2p o2n vcm vbn vbp vcn vcp vdda 0 kazeli_ota
X3 i3p i3n o3p o3n o3p o3n vcm vbn vbp vcn vcp vdda 0 kazeli_ota
R1p i1p vcm 1Meg
R1n i1n vcm 1Meg
R2p i2p vcm 1Meg
R2n i2n vcm 1Meg
R3p i3p vcm 1Meg
R3n i3n vcm 1Meg
XC1p o1p 0 sky130_fd_pr__cap_mim_m3_1 W=42.3 L=42.3 MF=1 m=1
XC1n o1n 0 sky130_fd_pr__cap_mim_m3_1 W=42.3 L=42.3 MF=1 m=1
XC2p o2p 0 sky130_fd_pr__cap_mim_m3_1 W=42.3 L=42.3 MF=1 m=1
XC2n o2n 0 sky130_fd_pr__cap_mim_m3_1 W=42.3 L=42.3 MF=1 m=1
XC3p o3p 0 sky130_fd_pr__cap_mim_m3_1 W=42.3 L=42.3 MF=1 m=1
XC3n o3n 0 sky130_fd_pr__cap_mim_m3_1 W=42.3 L=42.3 MF=1 m=1

.control
save en vbn vbp vcn vcp vddb vddb#branch vdd#branch
tran 0.2n 3u 0 1n
meas tran ibias_a avg vddb#branch from=2.5u to=2.9u
meas tran ipd_a avg vddb#branch from=0.6u to=0.95u
meas tran ipd_b avg vdd#branch from=0.6u to=0.95u
let ibias_ua = -ibias_a*1e6
let ipd_ua = -(ipd_a+ipd_b)*1e6
let vhalf = v(vddb)[1]/2
meas tran t_en when v(en)=$&vhalf rise=1
set tlast = 0
foreach nd vbn vbp vcn vcp
  meas tran vfin find v($nd) at=2.9u
  let hi = vfin + 0.01*abs(vfin)
  let lo = vfin - 0.01*abs(vfin)
  * last time outside the band after EN rose
  let t_hi = 0
  let t_lo = 0
  meas tran t_hi when v($nd)=$&hi cross=last from=1u
  meas tran t_lo when v($nd)=$&lo cross=last from=1u
  let tl = 1u
  if t_hi > tl
    let tl = t_hi
  end
  if t_lo > tl
    let tl = t_lo
  end
  let ts = (tl - t_en)*1e9
  echo "settle_$nd = $&ts"
  if $&ts > $tlast
    set tlast = "$&ts"
  end
end
echo "t_start_ns = $tlast"
echo "ibias_ua = $&ibias_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
