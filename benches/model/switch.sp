Kazeli model bench: unit capacitance and virtual-ground switch charge injection
* ==============================================================================================
* switch.sp              unit capacitor and switch injection at the corner
* ==============================================================================================
* A 6-unit branch's virtual-ground switch (kazeli_tg on P2E, P2EB with 1 ns edges) opens with
* its top plate at VCM + dv (three copies: dv = -20, 0, +20 mV) and its bottom plate held.
* The injected charge is the top plate's step times its capacitance; its slope against dv is
* the signal-dependent part that the virtual ground's excursion can carry into a transfer.
.include $ROOT/spice/kazeli_top.spice
.include $ROOT/spice/kazeli_caps.spice

Vdd  vdda 0 {vdd}
Vcm  vcm 0 {vdd/2}

* one unit for its capacitance
Vu   tu 0 dc 0 ac 1
XU   tu 0 kazeli_cu

* gate drive: P falls and PB rises at 20 ns, 1 ns edges
Vp   p  0 PWL(0 {vdd} 20n {vdd} 21n 0)
Vpb  pb 0 PWL(0 0 20n 0 21n {vdd})

* three branches: top plate to VCM + dv through the switch, bottom plate at VCM
Vgm  gm vcm -0.02
Vg0  g0 vcm 0
Vgp  gp vcm 0.02
XSM  tm gm p pb vdda 0 kazeli_tg
XS0  t0 g0 p pb vdda 0 kazeli_tg
XSP  tp gp p pb vdda 0 kazeli_tg
XCM  tm vcm kazeli_c6
XC0  t0 vcm kazeli_c6
XCP  tp vcm kazeli_c6

.control
set num_threads=1
op
ac lin 1 1e6 1e6
let cu_f = mag(i(vu))/(2*pi*1e6)
set cu = "$&cu_f"
echo "cu_f = $cu"
tran 0.05n 40n 0 0.05n
meas tran vm0 find v(tm) at=19n
meas tran vm1 find v(tm) at=35n
meas tran v00 find v(t0) at=19n
meas tran v01 find v(t0) at=35n
meas tran vp0 find v(tp) at=19n
meas tran vp1 find v(tp) at=35n
let c6 = 6*$cu
let qm = (vm1 - vm0)*c6
let q0 = (v01 - v00)*c6
let qp = (vp1 - vp0)*c6
let q0_fc = q0*1e15
let dqdv_fc_per_v = (qp - qm)/0.04*1e15
echo "q0_fc = $&q0_fc"
echo "dqdv_fc_per_v = $&dqdv_fc_per_v"
.endc
.end
