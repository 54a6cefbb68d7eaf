kazeli_ota open loop: DC gain, gain against output swing, gm, unity-gain frequency, supply current
* ==============================================================================================
* ota_ol.sp              OTA open-loop gain against output swing
* ==============================================================================================
* The OTA is biased by kazeli_bias from the bench's 10 uA. Its inputs sit at VCM = VDDA/2 plus
* the differential voltage a slow servo sets so that V(VOUTP)-V(VOUTN) equals the target vod:
* the servo (gain 1000 behind a 1 Mohm / 1 F low-pass, corner 0.16 uHz) closes the loop at DC
* only, so the small-signal ratio at 100 Hz, taken at the pins, is the open-loop gain at that
* output swing. Each output is loaded by 3.6 pF of MIM (load state a). The bias has its own
* supply source so that idd_ua is the OTA's own current, CMFB included. cmfb_err_mv is the
* output common mode against the bench's ideal VCM at zero swing, cm_swing_mv its largest
* departure from that value over the swing sweep (the CMFB's compression), swing_failures the
* swing points left without an operating point. cm_shift moves the OTA's common-mode reference
* alone (its VCM pin) off the inputs' VCM, as a common-mode error under mismatch does (design
* review R36: the gain over +/-0.35 V per side must hold with the output common mode 45 mV off).
.param cm_shift=0

* --- supplies, reference current, enable
Vdd vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vsrc nsrc 0 {vdd}
Iib nsrc ibias 10u
Rib nsrc ibias 10Meg
Ven en0 0 {vdd}
Ren en0 en 50
Xb ibias en vbn vbp vcn vcp vddb 0 kazeli_bias
Vcm vcm 0 {vdd/2}
Vcms vcmo vcm {cm_shift}

* --- OTA with its load
X1 inp inn outp outn outp outn vcmo vbn vbp vcn vcp vdda 0 kazeli_ota
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 W=42.3 L=42.3 MF=1 m=1
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 W=42.3 L=42.3 MF=1 m=1

* --- DC servo on the differential input; AC test signal in series
Vt vt 0 dc 0
Eerr err 0 vol='1e3*(v(vt)-v(outp)+v(outn))'
Rs err lp 1Meg
Cs lp 0 1
Ep inp1 vcm lp 0 0.5
En inn1 vcm lp 0 -0.5
Vap inp inp1 dc 0 ac 0.5
Van inn inn1 dc 0 ac -0.5

.control
save outp outn inp inn vcm vcmo vdd#branch
* operating point at zero differential output
op
let idd_ua = -vdd#branch*1e6
let cm_out_v = (v(outp)+v(outn))/2
let cmfb_err_mv = (cm_out_v - v(vcmo))*1e3
let gm_ms = @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
set idd = "$&idd_ua"
set cmo = "$&cm_out_v"
set cmfb = "$&cmfb_err_mv"
set gm = "$&gm_ms"

* gain against swing: vod from -0.9 V to +0.9 V (+/-0.45 V a side), open-loop gain at 100 Hz
* A point whose operating point misses its vod by 10 mV is solved again with a lower rshunt:
* there the DC solution failed and the transient fallback, with the servo's 1 F, left the
* outputs railed (one point in 3 of 30 mismatch samples at tt).
set a035 = 1000
set a045 = 1000
set cmdev = 0
set failed = 0
foreach vv -0.9 -0.85 -0.8 -0.75 -0.7 -0.65 -0.6 -0.55 -0.5 -0.45 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9
  alter Vt dc = $vv
  set ok = 0
  foreach rs 1e12 1e11 1e10
    if $ok = 0
      option rshunt=$rs
      op
      let vod_miss = abs(v(outp) - v(outn) - ($vv))
      if vod_miss < 0.01
        set ok = 1
        let dcm = abs((v(outp)+v(outn))/2 - $cmo)*1e3
        set d = "$&dcm"
        if $d > $cmdev
          set cmdev = $d
        end
        ac lin 1 100 100
        let adb = db(mag(v(outp)-v(outn))/mag(v(inp)-v(inn)))
        set a = "$&adb"
        echo "swing vod_v $vv a_db $a"
        if $a < $a045
          set a045 = $a
        end
        if abs($vv) < 0.7001
          if $a < $a035
            set a035 = $a
          end
        end
        if abs($vv) < 0.001
          set a0 = $a
        end
      end
    end
  end
  if $ok = 0
    let nf = $failed + 1
    set failed = "$&nf"
  end
end
option rshunt=1e12

* unity-gain frequency at zero swing, load state a
alter Vt dc = 0
ac dec 20 1k 2G
let ag = mag(v(outp)-v(outn))/mag(v(inp)-v(inn))
meas ac ugf_hz when ag=1 fall=1
let ugf_mhz = ugf_hz/1e6
echo "a0_db = $a0"
echo "a_035_db = $a035"
echo "a_045_db = $a045"
echo "gm_ms = $gm"
echo "ugf_mhz = $&ugf_mhz"
echo "idd_ua = $idd"
echo "cm_out_v = $cmo"
echo "cmfb_err_mv = $cmfb"
echo "cm_swing_mv = $cmdev"
echo "swing_failures = $failed"
.endc
.end
