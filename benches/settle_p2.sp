Kazeli P2 settling: first-order section and biquad integrator 2, residual at 45 ns (review R5)
* ==============================================================================================
* settle_p2.sp           P2 settling of the first section and integrator 2
* ==============================================================================================
* The filter's analog chain as kazeli_top wires it (kazeli_sec1 and kazeli_biquad, each with its
* own OTAs), on the real kazeli_clkgen, kazeli_bias and kazeli_vcm (VCM is the macro's own
* kazeli_vcm, not a source), with kazeli_top's wire loads on the phase, bias, VCM and X lines and
* the bench ADC (1 pF a side) on Y. So each loop sees its load in the filter: X drives the
* biquad's K1 and K3 sampling capacitors in P2, Y drives K4 and the ADC.
* Sequence (CLK: 10 MHz, 1 ns edges, through 50 ohm; crosses mid-supply at 10.5 ns + 100 ns k
* rising, 60.5 ns + 100 ns k falling):
* - 0 to 510 ns: bias and VCM start, CLK_EN rises at 210.8 ns, INT_RST high (integrators reset);
*   INT_RST falls at 510.8 ns as the sequencer's flop would, just after a CLK rise.
* - 715.5 ns (early in P1 of sample 0): a differential input step of vstep. In P1 the unswitched
*   K1 takes X to -0.5 vstep; in P2 X goes to x(0) = +0.25 vstep: a P2 step of 0.75 vstep.
* - P2 of sample 0 is stretched to 350 ns (CLK held low for three periods): the first-order
*   section is measured there.
* - samples 1 to 3 run at 10 MHz; P2 of sample 4 is stretched in the same way: integrator 2 is
*   measured there. Its ideal P2 step is K5 V1(4) - K6 Y(4) = -0.37 vstep (V1(4) = -1.36 vstep,
*   Y from -0.38 to -0.74 vstep), the largest of the step response; vstep = 0.6 V keeps V1 within
*   +-0.41 V a side, inside the OTA's swing.
* Final value: the stretched P2 is a longer P2. Up to 45 ns it is the same waveform as a
* 10 MHz P2 (nothing in the circuit knows yet that CLK will not rise), and 200 ns after the
* start of P2 (over 25 time constants) the loop has settled; the drift from 200 to 300 ns is
* printed to show how flat that final value is (what still moves there is slow: kazeli_vcm and
* the output common modes recovering from the switches' charge, and leakage).
* Start of P2: P2 crossing mid-supply rising. Step: final value minus the value at CLK falling
* (the end of the P1-settled state, before any P2 switch closes). Residual, signed:
* (v(45 ns) - final) / step. The ADC tracks from CLK falling + 5 ns (design review R2) to CLK
* rising and is reset to vdd/2 late in CLK high, so the stretched P2 carries its full kick.
* Accuracy: reltol 1e-5 and a 0.1 ns step ceiling, so that the solver's error stays well under
* the 0.2% residual being measured (0.2% of 0.45 V is 0.9 mV); at ss_hot, reltol 1e-6 with a
* 0.05 ns ceiling gave the same figures to four digits.
* Run at ss_hot and tt (signoff sim benches/blocks.toml settle_p2 --corner X); ss_cold and ff_hot
* not run.
.include $ROOT/spice/kazeli_top.spice
.include $ROOT/benches/kazeli_tb.spice
.param vstep=0.6
.options reltol=1e-5 vntol=1e-7 abstol=1e-13

* --- supplies, reference current, enable
VDDA VDDA 0 {vdd}
VEN BIAS_EN 0 {vdd}
VIB NIB 0 {vdd}
IIB NIB IBIAS 10u
RIB NIB IBIAS 10Meg
XBIAS IBIAS BIAS_EN VBN VBP VCN VCP VDDA 0 kazeli_bias
XVCM BIAS_EN VCM VDDA 0 kazeli_vcm

* --- clock: 10 MHz square, held low from 770 to 1070 ns and from 1470 to 1770 ns (the two
* stretched P2s; the windows open and close while the square wave is low, so there is no jump)
VCK CKP 0 PULSE(0 {vdd} 10n 1n 1n 49n 100n)
BCK CKS 0 V = ((time > 770n && time < 1070n) || (time > 1470n && time < 1770n)) ? 0 : v(CKP)
RCK CKS CLK 50
* CLK_EN and INT_RST as flop outputs on the same supply: 0.1 ns edges through 2 kohm, 0.3 ns
* after CLK rises
VCKE CKES 0 PWL(0 0 210.8n 0 210.9n {vdd})
RCKE CKES CLK_EN 2k
VRST RSTS 0 PWL(0 {vdd} 510.8n {vdd} 510.9n 0)
RRST RSTS INT_RST 2k
XCLK CLK CLK_EN P1 P1B P1E P1EB P2 P2B P2E P2EB VDDA 0 kazeli_clkgen

* --- input: each side through 1 kohm around vdd/2, differential step vstep at 715.5 ns
VIP INPS 0 PWL(0 {vdd/2} 715.5n {vdd/2} 716.5n {vdd/2+vstep/2})
VIN INNS 0 PWL(0 {vdd/2} 715.5n {vdd/2} 716.5n {vdd/2-vstep/2})
RINP INPS INP 1k
RINN INNS INN 1k

* --- the filter's two sections (kazeli_top's wiring; Y is taken here as YP, YN)
XSEC1 INP INN XP XN VCM INT_RST P1 P1B P1E P1EB P2 P2B P2E P2EB VBN VBP VCN VCP VDDA 0 kazeli_sec1
* the core's split virtual grounds (G to I) and CMFB sense gates (S to the outputs) joined
XBQ XP XN YP YN V1P V1N G1A G1B G2A G2B G1A G1B G2A G2B V1P V1N YP YN VCM INT_RST
+ P1 P1B P1E P1EB P2 P2B P2E P2EB VBN VBP VCN VCP VDDA 0 kazeli_biquad
* kazeli_top's estimated wire loads: phase lines 100 fF, bias lines 50 fF, VCM 150 fF, X 30 fF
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

* --- bench ADC on Y (kazeli_tb_adc, 1 pF a side, bottom plate at vdd/2), timed as in kazeli_tb:
* track from CLK falling + 5 ns to CLK rising, reset 20 to 40 ns after CLK rises, bottom-plate
* switch closed from the reset to 1 ns before the track opens; in the stretched P2s the track
* and bottom-plate switches stay closed and the reset open, as they would with CLK low
VTRKP TRKP 0 PULSE(0 {vdd} 65.25n 0.5n 0.5n 44.45n 100n)
VRSTP RSTP 0 PULSE(0 {vdd} 30n 0.5n 0.5n 19.5n 100n)
VBTKP BTKP 0 PULSE(0 {vdd} 30n 0.5n 0.5n 78.95n 100n)
BTRK TRK 0 V = ((time > 770n && time < 1070n) || (time > 1470n && time < 1770n)) ? {vdd} : v(TRKP)
BTRKB TRKB 0 V = {vdd} - v(TRK)
BRST ARST 0 V = ((time > 770n && time < 1070n) || (time > 1470n && time < 1770n)) ? 0 : v(RSTP)
BRSTB ARSTB 0 V = {vdd} - v(ARST)
BBTK BTK 0 V = ((time > 770n && time < 1070n) || (time > 1470n && time < 1770n)) ? {vdd} : v(BTKP)
VAREF AREF 0 {vdd/2}
XADCP YP ADCP BOTP TRK TRKB BTK ARST ARSTB AREF VDDA 0 kazeli_tb_adc
XADCN YN ADCN BOTN TRK TRKB BTK ARST ARSTB AREF VDDA 0 kazeli_tb_adc

.control
save vdda clk p2 p2e xp xn yp yn v1p v1n
tran 0.05n 1770n 0 0.1n
meas tran vsup find v(vdda) at=1n
let vh = vsup/2
let vxd = v(xp) - v(xn)
let vyd = v(yp) - v(yn)
let v1d = v(v1p) - v(v1n)
* the real P2 window at 10 MHz (sample -1, before the step): P2 rising to P2E falling
meas tran w2r when v(p2)=vh rise=1 td=650n
meas tran w2f when v(p2e)=vh fall=1 td=650n
let p2_window_ns = (w2f - w2r)*1e9
* ---- first-order section, P2 of sample 0 (CLK falls at 760.5 ns)
meas tran ta when v(p2)=vh rise=1 td=755n
let ta45 = ta + 45n
let ta200 = ta + 200n
let ta300 = ta + 300n
meas tran xa0 find vxd at=760.5n
meas tran xa45 find vxd at=$&ta45
meas tran xaf find vxd at=$&ta200
meas tran xaf3 find vxd at=$&ta300
let step_sec1_mv = (xaf - xa0)*1e3
let res_sec1_pct = (xa45 - xaf)/(xaf - xa0)*100
let drift_sec1_pct = (xaf3 - xaf)/(xaf - xa0)*100
let ex = abs(vxd - xaf)/abs(xaf - xa0)
meas tran tsx when ex=0.002 cross=last from=$&ta to=$&ta200
let t02_sec1_ns = (tsx - ta)*1e9
* ---- biquad integrator 2, P2 of sample 4 (CLK falls at 1460.5 ns)
meas tran tb when v(p2)=vh rise=1 td=1455n
let tb45 = tb + 45n
let tb200 = tb + 200n
let tb300 = tb + 300n
meas tran yb0 find vyd at=1460.5n
meas tran yb45 find vyd at=$&tb45
meas tran ybf find vyd at=$&tb200
meas tran ybf3 find vyd at=$&tb300
meas tran v1b find v1d at=$&tb200
let step_int2_mv = (ybf - yb0)*1e3
let res_int2_pct = (yb45 - ybf)/(ybf - yb0)*100
let drift_int2_pct = (ybf3 - ybf)/(ybf - yb0)*100
let v1_int2_mv = v1b*1e3
let ey = abs(vyd - ybf)/abs(ybf - yb0)
meas tran tsy when ey=0.002 cross=last from=$&tb to=$&tb200
let t02_int2_ns = (tsy - tb)*1e9
* figures: the P2 window at 10 MHz; for each loop its P2 step, the residual at 45 ns, the drift
* of the final value from 200 to 300 ns (both in % of the step), and t02, the time after the
* start of P2 at which the error last falls through 0.2%; v1_int2_mv is V1 held in that P2
echo "p2_window_ns = $&p2_window_ns"
echo "step_sec1_mv = $&step_sec1_mv"
echo "res_sec1_pct = $&res_sec1_pct"
echo "drift_sec1_pct = $&drift_sec1_pct"
echo "t02_sec1_ns = $&t02_sec1_ns"
echo "step_int2_mv = $&step_int2_mv"
echo "v1_int2_mv = $&v1_int2_mv"
echo "res_int2_pct = $&res_int2_pct"
echo "drift_int2_pct = $&drift_int2_pct"
echo "t02_int2_ns = $&t02_int2_ns"
.endc
.end
