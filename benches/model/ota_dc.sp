Kazeli model bench: OTA differential DC transfer over its whole output range
* ==============================================================================================
* ota_dc.sp              OTA swing curve for the model's distortion
* ==============================================================================================
* A DC servo sets the differential input so that V(VOUTP)-V(VOUTN) follows the target vt; the
* input that it needs at each output level is the curve the model takes (vin against vout).
* Past the OTA's swing the servo's input saturates at 0.2 V through tanh, which keeps the
* operating point solvable; the model reads only the points below that.
.include $ROOT/spice/kazeli_top.spice

* supplies, reference current, enable
Vdd   vdda 0 {vdd}
Vsrc  nsrc 0 {vdd}
Iib   nsrc ibias 10u
Rib   nsrc ibias 10Meg
Ven   en 0 {vdd}
Xb    ibias en vbn vbp vcn vcp vdda 0 kazeli_bias
Vcm   vcm 0 {vdd/2}

* OTA, its CMFB on its own outputs
X1 inp inn outp outn outp outn vcm vbn vbp vcn vcp vdda 0 kazeli_ota

* DC servo
Vt   vt 0 dc 0
Eerr err 0 vol='0.2*tanh(5e3*(v(vt)-v(outp)+v(outn)))'
Ep   inp vcm err 0 0.5
En   inn vcm err 0 -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn inp inn
dc Vt -1.9 1.9 0.01
let vout_v = v(outp) - v(outn)
let vin_v = v(inp) - v(inn)
wrdata ota_dc.dat vout_v vin_v
.endc
.end
