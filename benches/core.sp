Kazeli core: the biquad alone, its loops in three held states and its 1 MHz response
* ==============================================================================================
* core.sp                the biquad core alone, extracted once drawn
* ==============================================================================================
* X comes from a source through 1 kohm a side around VCM; Y loads the bench ADC (1 pF a side).
* The clock generator, bias and VCM are the schematic cells. The bench drives CLK_EN and INT_RST
* as the sequencer's flops would (through 2 kohm, just after a CLK rise) and writes a ready
* column at the release, from which measure.py counts its 40 samples (the biquad's own poles
* are at |z| = 0.73).
*
* Run 1, held states, 3.5 us: the real clock generator holds each state with CLK static.
*   0 to 1.5 us     reset, every phase open (CLK_EN low, INT_RST high)
*   1.5 to 2.5 us   P1 (INT_RST falls at 1.5 us, CLK_EN rises at 1.6 us with CLK held high)
*   2.5 to 3.5 us   P2 (CLK held low from 2.5 us)
* In each state a differential current step of 5 uA (1 ns edge) enters V1 and Y at 1, 2 and
* 3 us, and the overshoot of each integrator's output beyond its final step is printed. It
* reads the closed-loop output impedance, not the loop's margin (benches/stability.sp): in
* reset the virtual ground follows V1 through the reset switch's resistance, so V1's
* impedance peaks about 1.1 dB near 130 MHz at ss_cold and V1 overshoots 13% with 72 deg.
* Run 2, 200 kHz, 1 MHz and 3 MHz in one run, each at a third of 1 Vppd, 10 MHz clock: one
* coherent window of 50 samples from 40 samples after the release (quantized nominal of the
* biquad alone: +0.309 dB at 1 MHz relative to 200 kHz).
.include $ROOT/benches/kazeli_tb.spice
.param run=0 atone={0.5/3} istep=5u

* ---- supplies, reference, enable ----------------------------------------------------------
VDDA VDDA 0 {vdd}
VEN BIAS_EN 0 {vdd}
VIB NIB 0 {vdd}
IIB NIB IBIAS 10u
RIB NIB IBIAS 10Meg
XBIAS IBIAS BIAS_EN VBN VBP VCN VCP VDDA 0 kazeli_bias
XVCM BIAS_EN VCM VDDA 0 kazeli_vcm

* ---- clock: held states (run = 0) or 10 MHz (run = 1), through 50 ohm ----------------------
VCKR CKA 0 PULSE(0 {vdd*run} 0 1n 1n 49n 100n)
VCKH CKS CKA PWL(0 0 1.4u 0 1.401u {vdd*(1-run)} 2.5u {vdd*(1-run)} 2.501u 0)
RCK CKS CLK 50
XCLK CLK CLK_EN P1 P1B P1E P1EB P2 P2B P2E P2EB VDDA 0 kazeli_clkgen

* ---- CLK_EN, INT_RST and READY --------------------------------------------------------------
* held: CLK_EN at 1.6 us, release at 1.5 us; clocked: CLK_EN at 0.8008 us, release at 1.0008 us
VCKE CKES 0 PWL(0 0 {1.6u-0.7992u*run} 0 {1.6001u-0.7992u*run} {vdd})
RCKE CKES CLK_EN 2k
VRST RSTS 0 PWL(0 {vdd} {1.5u-0.4992u*run} {vdd} {1.5001u-0.4992u*run} 0)
RRST RSTS INT_RST 2k
VRDY READY 0 PWL(0 0 {1.5u-0.4992u*run} 0 {1.5001u-0.4992u*run} {vdd})

* ---- X: sine around VCM through 1 kohm a side (off in the held run) -------------------------
VXP1 XP1 VCM SIN(0 {atone/2*run} 200k)
VXN1 XN1 VCM SIN(0 {-atone/2*run} 200k)
VXP2 XP2 XP1 SIN(0 {atone/2*run} 1e6)
VXN2 XN2 XN1 SIN(0 {-atone/2*run} 1e6)
VXP3 XPS XP2 SIN(0 {atone/2*run} 3e6)
VXN3 XNS XN2 SIN(0 {-atone/2*run} 3e6)
RXP XPS XP 1k
RXN XNS XN 1k

* ---- the core ------------------------------------------------------------------------------
* the core's split virtual grounds (G to I) and CMFB sense gates (S to the outputs) joined
XBQ XP XN YP YN V1P V1N G1A G1B G2A G2B G1A G1B G2A G2B V1P V1N YP YN VCM INT_RST
+ P1 P1B P1E P1EB P2 P2B P2E P2EB VBN VBP VCN VCP VDDA 0 kazeli_biquad

* ---- load: the bench ADC on Y (its clock timing as kazeli_tb's, tclk = 0) -----------------
* In the held run it tracks throughout, so Y carries its 1 pF in every held state.
XADC YP YN ADCP ADCN VDDA 0 kazeli_tb_adcs tclk=0 tdtrk=5n track={1-run}

* ---- held-state probes: 5 uA differential steps into V1 and Y ------------------------------
IV1 V1N V1P PWL(0 0 1u 0 1.001u {istep*(1-run)} 2u {istep*(1-run)} 2.001u 0 3u 0 3.001u {istep*(1-run)})
IY  YN  YP  PWL(0 0 1u 0 1.001u {istep*(1-run)} 2u {istep*(1-run)} 2.001u 0 3u 0 3.001u {istep*(1-run)})

.save v(clk) v(ready) v(v1p) v(v1n) v(yp) v(yn) v(adcp) v(adcn) v(xadc.botp) v(xadc.botn) v(xadc.trk) v(xadc.btk)
.control
option klu

* ---- run 1: held states --------------------------------------------------------------------
tran 0.5n 3.5u
let v1d = v(v1p) - v(v1n)
let yd = v(yp) - v(yn)
* each state: the step enters at t0 = 1, 2, 3 us; the level before it is the mean over the
* 100 ns ahead of it, the final level the mean over 300 to 450 ns after it
foreach st 1 2 3
  let t0 = 1u*$st
  if $st = 1
    set state = rst
  end
  if $st = 2
    set state = p1
  end
  if $st = 3
    set state = p2
  end
  let ta = t0 - 100n
  let tb = t0 + 300n
  let tc = t0 + 450n
  foreach sig 1 2
    if $sig = 1
      let w = v1d
      set out = v1
    else
      let w = yd
      set out = y
    end
    meas tran pre AVG w FROM=$&ta TO=$&t0
    meas tran fin AVG w FROM=$&tb TO=$&tc
    meas tran pk MAX w FROM=$&t0 TO=$&tb
    meas tran lo MIN w FROM=$&t0 TO=$&tb
    let dstep = fin - pre
    if abs(dstep) < 1m
      echo "error: state $state, $out: step of $&dstep V is too small to read"
      quit 1
    end
    if dstep > 0
      let ov = 100*(pk - fin)/dstep
    else
      let ov = 100*(lo - fin)/dstep
    end
    if ov < 0
      let ov = 0
    end
    let dmv = dstep*1e3
    echo "held state $state, $out: step $&dmv mV"
    echo "ov_{$out}_{$state}_pct = $&ov"
  end
end
destroy all

* ---- run 2: three tones -----------------------------------------------------------------
set wr_singlescale
set wr_vecnames
alterparam run=1
reset
tran 2n 10.4u
let adcp = v(adcp) - v(xadc.botp)
let adcn = v(adcn) - v(xadc.botn)
let trk = (v(xadc.trk) + v(xadc.btk) - abs(v(xadc.trk) - v(xadc.btk)))/2
wrdata core.dat v(clk) v(ready) adcp adcn trk
.endc
.end
