Kazeli stability: each OTA's differential and common-mode loop in three held states
* ==============================================================================================
* stability.sp           loop phase margins of every OTA, three held states
* ==============================================================================================
* The filter's analog chain with the phase lines held at DC in each state: P1, P2, and reset
* with every phase switch open. The first-order section is its schematic network with its OTA;
* the biquad is the drawn core as signoff supplies it (the extraction), whose virtual grounds
* and CMFB sense gates are split ports that this bench joins through its probes. The ADC's
* 1 pF tracks Y in P2.
* Probes, at each OTA k (0: first-order section, 1: biquad integrator 1, 2: integrator 2):
* - differential loop broken at the OTA's input gates: VIA/VIB in series between the network's
*   virtual ground (GAk, GBk) and the gate side (IPAk, IPBk), AC +-0.5 when dk = 1. The gates
*   load the network with only their own capacitance, so the voltage ratio is the loop gain.
*   With the phases held, a virtual ground has no DC path: LDA/LDB (1 TH, open at every
*   analysed frequency) tie each to its OTA output for the operating point.
* - common-mode (CMFB) loop broken at the CMFB sense gates: VSA/VSB in series between the
*   output and the sense pin, AC +1 on both when ck = 1.
* Loop gain T = -(return)/(injected side); phase margin 180 + phase(T) where |T| falls
* through 1. Each state's margin is printed; each row's figure is the worst of the three.
.include $ROOT/spice/kazeli_top.spice
.include $ROOT/benches/kazeli_tb.spice
.param sp1=1 sp2=0 srst=0 d0=0 d1=0 d2=0 c0=0 c1=0 c2=0
* Held in P1 or P2 at ff_hot the extracted core's operating point is not found with the default
* gmin of 1e-12 S (gmin and source stepping fail, and 1e-11 S is not always enough); source
* stepping finds it with 1e-10 S. At the loops' crossovers (5 to 170 MHz) 10 Gohm a junction
* is 10^5 times a virtual ground's impedance.
.option gmin=1e-10
VDDA VDDA 0 {vdd}
VEN BIAS_EN 0 {vdd}
VIB NIB 0 {vdd}
IIB NIB IBIAS 10u
RIB NIB IBIAS 10Meg
XBIAS IBIAS BIAS_EN VBN VBP VCN VCP VDDA 0 kazeli_bias
XVCM BIAS_EN VCM VDDA 0 kazeli_vcm
* held phases
VP1 P1 0 {vdd*sp1}
VP1B P1B 0 {vdd*(1-sp1)}
VP1E P1E 0 {vdd*sp1}
VP1EB P1EB 0 {vdd*(1-sp1)}
VP2 P2 0 {vdd*sp2}
VP2B P2B 0 {vdd*(1-sp2)}
VP2E P2E 0 {vdd*sp2}
VP2EB P2EB 0 {vdd*(1-sp2)}
VRST RST 0 {vdd*srst}
* input through 1 kohm at common mode
VIN0 INS 0 {vdd/2}
RINP INS INP 1k
RINN INS INN 1k
* networks
XSC1 INP INN OP0 ON0 GA0 GB0 VCM RST P1 P1B P1E P1EB P2 P2B P2E P2EB VDDA 0 kazeli_sec1_sc
XBQ OP0 ON0 OP2 ON2 OP1 ON1 GA1 GB1 GA2 GB2 IPA1 IPB1 IPA2 IPB2 SP1 SN1 SP2 SN2 VCM RST
+ P1 P1B P1E P1EB P2 P2B P2E P2EB VBN VBP VCN VCP VDDA 0 kazeli_biquad
* the ADC on Y, tracking in P2 (its bottom plate held at AREF)
VAREF AREF 0 {vdd/2}
VTRK TRK 0 {vdd*sp2}
VTRKB TRKB 0 {vdd*(1-sp2)}
VARST ARST 0 0
VARSTB ARSTB 0 {vdd}
VBTK BTK 0 {vdd}
XADCP ON2 ADCP ABP TRK TRKB BTK ARST ARSTB AREF VDDA 0 kazeli_tb_adc
XADCN OP2 ADCN ABN TRK TRKB BTK ARST ARSTB AREF VDDA 0 kazeli_tb_adc
* probes; OTA 0 is the first-order section's, OTAs 1 and 2 are inside the core
XOTA0 IPB0 IPA0 OP0 ON0 SP0 SN0 VCM VBN VBP VCN VCP VDDA 0 kazeli_ota
VIA0 IPA0 GA0 DC 0 AC {d0/2}
VIB0 IPB0 GB0 DC 0 AC {-d0/2}
LDA0 OP0 GA0 1e12
LDB0 ON0 GB0 1e12
VSA0 SP0 OP0 DC 0 AC {c0}
VSB0 SN0 ON0 DC 0 AC {c0}
VIA1 IPA1 GA1 DC 0 AC {d1/2}
VIB1 IPB1 GB1 DC 0 AC {-d1/2}
LDA1 OP1 GA1 1e12
LDB1 ON1 GB1 1e12
VSA1 SP1 OP1 DC 0 AC {c1}
VSB1 SN1 ON1 DC 0 AC {c1}
VIA2 IPA2 GA2 DC 0 AC {d2/2}
VIB2 IPB2 GB2 DC 0 AC {-d2/2}
LDA2 OP2 GA2 1e12
LDB2 ON2 GB2 1e12
VSA2 SP2 OP2 DC 0 AC {c2}
VSB2 SN2 ON2 DC 0 AC {c2}
.control
let pmd = vector(3)*0 + 999
let pmc = vector(3)*0 + 999
foreach st 1 2 3
  if $st = 1
    set state = p1
    alterparam sp1=1
    alterparam sp2=0
    alterparam srst=0
  end
  if $st = 2
    set state = p2
    alterparam sp1=0
    alterparam sp2=1
    alterparam srst=0
  end
  if $st = 3
    set state = rst
    alterparam sp1=0
    alterparam sp2=0
    alterparam srst=1
  end
  foreach k 0 1 2
    if $k = 0
      set ota = sec1
    end
    if $k = 1
      set ota = bq1
    end
    if $k = 2
      set ota = bq2
    end
    foreach m 0 1
      alterparam d0=0
      alterparam d1=0
      alterparam d2=0
      alterparam c0=0
      alterparam c1=0
      alterparam c2=0
      if $m = 0
        alterparam d$k=1
      else
        alterparam c$k=1
      end
      reset
      ac dec 20 1k 10G
      let td = -(v(ga$k)-v(gb$k))/(v(ipa$k)-v(ipb$k))
      let tc = -(v(op$k)+v(on$k))/(v(sp$k)+v(sn$k))
      if $m = 0
        let tdb = db(td)
        let tph = cph(td)*180/pi
      else
        let tdb = db(tc)
        let tph = cph(tc)*180/pi
      end
      meas ac fu WHEN tdb=0 FALL=1
      meas ac phu FIND tph AT=fu
      * the loop must be negative feedback at low frequency. The differential loops are flat
      * there (phase near 0); the CMFB is a two-stage loop whose dominant pole lies below the
      * sweep (about 400 Hz at tt), so at 1 kHz its phase is already near -90 deg, and in P2
      * the network adds some lead. A positive-feedback loop shows a phase near 180 deg.
      let ph0 = tph[0]
      if abs(ph0) > 120
        echo "error: loop gain at 1 kHz has phase $&ph0 deg: not a negative-feedback loop"
        quit 1
      end
      * the margin, with the phase taken modulo 360 into (-180, 180]
      let pm = 180 + phu
      if pm > 180
        let pm = pm - 360
      end
      if pm > 180
        let pm = pm - 360
      end
      if pm <= -180
        let pm = pm + 360
      end
      let fum = fu/1e6
      echo "state $state OTA $ota loop $m (0 DM, 1 CM): phase at 1 kHz $&ph0 deg, crossover $&fum MHz"
      if $m = 0
        echo "pm_{$ota}_{$state}_deg = $&pm"
      else
        echo "cmpm_{$ota}_{$state}_deg = $&pm"
      end
      if $m = 0
        if pm < pmd[$k]
          let pmd[$k] = pm
        end
      else
        if pm < pmc[$k]
          let pmc[$k] = pm
        end
      end
      destroy
    end
  end
end
let f0 = pmd[0]
let f1 = pmd[1]
let f2 = pmd[2]
let f3 = pmc[0]
let f4 = pmc[1]
let f5 = pmc[2]
echo "pm_sec1_deg = $&f0"
echo "pm_bq1_deg = $&f1"
echo "pm_bq2_deg = $&f2"
echo "cmpm_sec1_deg = $&f3"
echo "cmpm_bq1_deg = $&f4"
echo "cmpm_bq2_deg = $&f5"
.endc
.end
