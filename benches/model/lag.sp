Kazeli model bench: first-order section lag at the biquad's sampling instant
* ==============================================================================================
* lag.sp                 first-order section lag, a block run for the model
* ==============================================================================================
* The mechanism of design review R12, sized without a whole-filter figure: kazeli_sec1 on the
* real clock generator, bias and VCM, its X loaded by the biquad's K1 and K3 branches (units
* and switches as the core has them) and by the drawn core's X wiring and bottom-plate
* capacitances, which the model bench reads from the extracted netlist (cxw, cbk1, cbk3).
* The rest of the core's switch gates are not on the phase lines here.
* T is taken from ten coherent samples of a 3 MHz tone, 0.5 ns before each P2E fall:
*   lag_ns = -Im(X/U - H1) / w,  H1 = 0.5 (1 + 1/z) / (2 - 1/z) at z = exp(j w / fs)
.include $ROOT/spice/kazeli_top.spice
.include $ROOT/spice/kazeli_caps.spice
.param fin=3e6
* cxw, cbk1 and cbk3 (per side) are set by the model bench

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

* the section, with kazeli_top's wire loads on the shared lines
XSEC1 INP INN XP XN VCM INT_RST P1 P1B P1E P1EB P2 P2B P2E P2EB VBN VBP VCN VCP VDDA 0 kazeli_sec1
* the biquad's branches that read X: K1 (6 units, cross-coupled) and K3 (1 unit) a side, with
* their switches; their virtual-ground side goes to VCM, which the core's OTA 1 and 2 hold
XK1A  K1AT K1AB kazeli_c6
XS1A1 K1AB XN   P2  P2B  VDDA 0 kazeli_tg
XS1A2 K1AB VCM  P1  P1B  VDDA 0 kazeli_tg
XS1A3 K1AT VCM  P2E P2EB VDDA 0 kazeli_tg
XS1A4 K1AT VCM  P1E P1EB VDDA 0 kazeli_tg
XK3A  K3AT K3AB kazeli_c1
XS3A1 K3AB XP   P2  P2B  VDDA 0 kazeli_tg
XS3A2 K3AB VCM  P1  P1B  VDDA 0 kazeli_tg
XS3A3 K3AT VCM  P2E P2EB VDDA 0 kazeli_tg
XS3A4 K3AT VCM  P1E P1EB VDDA 0 kazeli_tg
XK1B  K1BT K1BB kazeli_c6
XS1B1 K1BB XP   P2  P2B  VDDA 0 kazeli_tg
XS1B2 K1BB VCM  P1  P1B  VDDA 0 kazeli_tg
XS1B3 K1BT VCM  P2E P2EB VDDA 0 kazeli_tg
XS1B4 K1BT VCM  P1E P1EB VDDA 0 kazeli_tg
XK3B  K3BT K3BB kazeli_c1
XS3B1 K3BB XN   P2  P2B  VDDA 0 kazeli_tg
XS3B2 K3BB VCM  P1  P1B  VDDA 0 kazeli_tg
XS3B3 K3BT VCM  P2E P2EB VDDA 0 kazeli_tg
XS3B4 K3BT VCM  P1E P1EB VDDA 0 kazeli_tg

* drawn-core capacitances from the extraction: X wiring, bottom plates of K1 and K3
CXPW XP   0 {cxw}
CXNW XN   0 {cxw}
CK1A K1AB 0 {cbk1}
CK1B K1BB 0 {cbk1}
CK3A K3AB 0 {cbk3}
CK3B K3BB 0 {cbk3}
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

.control
set num_threads=1
option klu
save vdda inp inn xp xn p2 p2e
tran 0.2n 2.0u 0 0.2n
meas tran vsup find v(vdda) at=1n
let vh = vsup/2
let vud = v(inp) - v(inn)
let vxd = v(xp) - v(xn)
* ten samples from 0.9 us: three periods of 3 MHz at 10 MHz (keep fin in step with .param)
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
  meas tran tf when v(p2e)=vh fall=$&k td=0.9u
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
* P2 from its rise to P2E falling: the time each P2 loop has to settle
meas tran tp2r when v(p2)=vh rise=1 td=0.9u
meas tran tp2f when v(p2e)=vh fall=1 from=$&tp2r
let p2_ns = (tp2f - tp2r)*1e9
echo "p2_ns = $&p2_ns"
.endc
.end
