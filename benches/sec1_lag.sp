Kazeli first-order section: its sampled output against the input at the biquad's sampling instant
* ==============================================================================================
* sec1_lag.sp            first-order section output lag at the sampling instant
* ==============================================================================================
* The unswitched K1 of kazeli_sec1 makes X a continuous-time function of the input, which the
* section's OTA follows with its closed-loop bandwidth and its P2 settling. The biquad's K1 and
* K3 take X as P2E falls; if X lags the input there by T, they see X(n) - T du/dt, a term in
* quadrature with the input that grows with frequency and lifts the transition band (R12).
* T is taken from ten coherent samples of a 3 MHz tone, 0.5 ns before each P2E fall:
*   lag_ns = -Im(X/U - H1) / w,  H1 = 0.5 (1 + 1/z) / (2 - 1/z) at z = exp(j w / fs)
.include $ROOT/spice/kazeli_top.spice
.param fin=3e6

* supplies, reference current, enable
VDDA VDDA 0 {vdd}
VEN BIAS_EN 0 {vdd}
VIB NIB 0 {vdd}
IIB NIB IBIAS 10u
RIB NIB IBIAS 10Meg
XBIAS IBIAS BIAS_EN VBN VBP VCN VCP VDDA 0 kazeli_bias
XVCM BIAS_EN VCM VDDA 0 kazeli_vcm

* clock, CLK_EN and INT_RST as in settle_p2
VCK CKS 0 PULSE(0 {vdd} 10n 1n 1n 49n 100n)
RCK CKS CLK 50
VCKE CKES 0 PWL(0 0 210.8n 0 210.9n {vdd})
RCKE CKES CLK_EN 2k
VRST RSTS 0 PWL(0 {vdd} 510.8n {vdd} 510.9n 0)
RRST RSTS INT_RST 2k
XCLK CLK CLK_EN P1 P1B P1E P1EB P2 P2B P2E P2EB VDDA 0 kazeli_clkgen

* input: 1 Vppd through 1 kohm a side
VIP INPS 0 SIN({vdd/2} 0.25 {fin})
VIN INNS 0 SIN({vdd/2} -0.25 {fin})
RINP INPS INP 1k
RINN INNS INN 1k

* the two sections with kazeli_top's wire loads on the shared lines
XSEC1 INP INN XP XN VCM INT_RST P1 P1B P1E P1EB P2 P2B P2E P2EB VBN VBP VCN VCP VDDA 0 kazeli_sec1
* the core's split virtual grounds (G to I) and CMFB sense gates (S to the outputs) joined
XBQ XP XN YP YN V1P V1N G1A G1B G2A G2B G1A G1B G2A G2B V1P V1N YP YN VCM INT_RST
+ P1 P1B P1E P1EB P2 P2B P2E P2EB VBN VBP VCN VCP VDDA 0 kazeli_biquad
CWP1  P1  0 100f
CWP1B P1B 0 100f
CWP1E P1E 0 100f
CWP1EB P1EB 0 100f
CWP2  P2  0 100f
CWP2B P2B 0 100f
CWP2E P2E 0 100f
CWP2EB P2EB 0 100f
CWVBN VBN 0 50f
CWVBP VBP 0 50f
CWVCN VCN 0 50f
CWVCP VCP 0 50f
CWVCM VCM 0 150f
CWXP XP 0 30f
CWXN XN 0 30f
* the bench ADC's 1 pF a side on Y, untimed: Y only loads the biquad here
CYP YP 0 1p
CYN YN 0 1p

.control
option klu
save vdda inp inn xp xn p2e
tran 0.2n 2.75u 0 0.2n
meas tran vsup find v(vdda) at=1n
let vh = vsup/2
let vud = v(inp) - v(inn)
let vxd = v(xp) - v(xn)
* ten samples from 1.7 us: three periods of 3 MHz at 10 MHz (keep fin in step with .param)
let fin = 3e6
let fs = 1e7
let wn = 2*pi*fin/fs
let ur = 0
let ui = 0
let xr = 0
let xi = 0
let n = 0
while n < 10
  let k = n + 1
  let tf = 0
  meas tran tf when v(p2e)=vh fall=$&k td=1.7u
  let ts = tf - 0.5n
  meas tran us find vud at=$&ts
  meas tran xs find vxd at=$&ts
  let ur = ur + us*cos(wn*n)
  let ui = ui - us*sin(wn*n)
  let xr = xr + xs*cos(wn*n)
  let xi = xi - xs*sin(wn*n)
  let n = n + 1
end
* X/U
let den = ur*ur + ui*ui
let gr = (xr*ur + xi*ui)/den
let gi = (xi*ur - xr*ui)/den
* H1 = 0.5 (1 + cw - j sw) / (2 - cw + j sw), cw = cos wn, sw = sin wn
let cw = cos(wn)
let sw = sin(wn)
let nr = 0.5*(1 + cw)
let ni = -0.5*sw
let dr = 2 - cw
let di = sw
let hd = dr*dr + di*di
let hr = (nr*dr + ni*di)/hd
let hi = (ni*dr - nr*di)/hd
let lag_ns = -(gi - hi)/(2*pi*fin)*1e9
let re_ppm = (gr - hr)*1e6
let x_over_u_db = 10*log10(gr*gr + gi*gi)
let h1_db = 10*log10(hr*hr + hi*hi)
echo "lag_ns = $&lag_ns"
echo "re_ppm = $&re_ppm"
echo "x_over_u_db = $&x_over_u_db"
echo "h1_db = $&h1_db"
.endc
.end
