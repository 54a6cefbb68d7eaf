Kazeli model bench: one OTA in one held state of its loop, step and noise
* ==============================================================================================
* loop.sp                OTA loop in a held phase: step and noise
* ==============================================================================================
* The run deck sets, per side: cin (capacitors from the virtual ground to a held input), cfb
* (from the virtual ground to the own output), cl (output load), cpar (virtual-ground
* parasitic), each the unit count times the corner's unit plus the extracted wiring. ct, a
* 1 fF test input, gives every state an input, also those where no input capacitor is on.
* The model bench takes the loop's time constant from the small step's residual.
* A 1 Gohm resistor with noisy=0 from each virtual ground to its output sets the DC point
* and adds no noise: the held virtual grounds have no DC path of their own.
.include $ROOT/spice/kazeli_top.spice

* supplies, reference current, enable
Vdd   vdda 0 {vdd}
Vsrc  nsrc 0 {vdd}
Iib   nsrc ibias 10u
Rib   nsrc ibias 10Meg
Ven   en 0 {vdd}
Xb    ibias en vbn vbp vcn vcp vdda 0 kazeli_bias
Vcm   vcm 0 {vdd/2}

* held input: a small differential step; the noise analysis's reference
Vip inp vcm dc 0 ac 0.5 PWL(0 0 10n 0 10.2n {vstep/2})
Vin inn vcm dc 0 ac -0.5 PWL(0 0 10n 0 10.2n {-vstep/2})

* side a: virtual ground ga, output outp; side b mirrors it
Cina  ga  inp {cin+ct}
Cfba  ga  outp {cfb}
Cpa   ga  0 {cpar}
Cla   outp 0 {cl}
Rdca  ga  outp 1G noisy=0
Cinb  gb  inn {cin+ct}
Cfbb  gb  outn {cfb}
Cpb   gb  0 {cpar}
Clb   outn 0 {cl}
Rdcb  gb  outn 1G noisy=0

* OTA: V(outp)-V(outn) = A (V(gb)-V(ga))
X1 gb ga outp outn outp outn vcm vbn vbp vcn vcp vdda 0 kazeli_ota

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* output noise integrated from 1 kHz to 10 GHz (ten times the loop's bandwidth at least:
* the model bench checks it)
noise v(outp,outn) Vip dec 20 1k 10G 1
setplot noise2
let onoise_v2 = onoise_total^2
echo "onoise_v2 = $&onoise_v2"
setplot const

* small step: linear settling
tran 0.02n 110n 0 0.02n
let vo = v(outp)-v(outn)
wrdata step.dat vo

.endc
.end
