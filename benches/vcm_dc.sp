kazeli_vcm alone: settled value, current, start-up and power-down leakage
* ==============================================================================================
* vcm_dc.sp              VCM reference alone, from power-down to settled
* ==============================================================================================
* BIAS_EN is low for 1 us (power-down), then high for 3 us. vcm_err_mv is the settled VCM
* against VDDA/2; t_settle_ns the last instant, from BIAS_EN rising, at which VCM lies outside
* 1% of its settled value, kick included.

* --- supply, enable
Vdd vdda 0 {vdd}
Ven en 0 pwl(0 0 1u 0 1.001u {vdd})

* --- reference, unloaded but for the pin
X1 en vcm vdda 0 kazeli_vcm

.control
save vcm vdda vdd#branch
tran 0.5n 4u 0 2n

* power-down and enabled currents, averaged: the supply's branch current rings step by step
* under the trapezoidal rule
meas tran ipd avg vdd#branch from=0.5u to=0.95u
meas tran ion avg vdd#branch from=3.5u to=3.95u
let ipd_ua = -ipd*1e6
let idd_ua = -ion*1e6

* settled value
meas tran vfin avg v(vcm) from=3.5u to=3.95u
meas tran vsup find v(vdda) at=3.95u
let vcm_err_mv = (vfin - vsup/2)*1e3

* start-up to 1%
let band = abs(v(vcm) - vfin) - 0.01*vfin
meas tran tlast when band=0 cross=last
let t_settle_ns = (tlast - 1u)*1e9

echo "vcm_err_mv = $&vcm_err_mv"
echo "idd_ua = $&idd_ua"
echo "ipd_ua = $&ipd_ua"
echo "t_settle_ns = $&t_settle_ns"
.endc
.end
