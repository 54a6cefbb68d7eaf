kazeli_tg on-resistance over the signal range and gate charge per clock line
* ==============================================================================================
* tg_ron.sp              switch on-resistance and gate charge
* ==============================================================================================
* Ron: both ends at the common voltage vc, 10 mV across the gate, vc swept 0.3 to 1.5 V with
* the gate fully on (P at VDDA, PB at VSS). ronc_ns is the worst Ron times 1.82 pF (8 units of
* 227 fF, cap high). Gate load: each clock line is swung rail to rail through 50 ohm with 0.2 ns
* edges while the channel ends sit at 0.9 V; the charge it draws over VDDA is its effective
* capacitance, the figure the clock generator's buffers see.

* --- Ron sweep
X1 a b p1 pb1 vdda 0 kazeli_tg
Va a 0 dc 0.905
Vd a b dc 0.01
Vp1 p1 0 {vdd}
Vpb1 pb1 0 0

* --- gate charge: n gate rises at 1 ns, p gate falls at 11 ns
X2 c c2 pg pbg vdda 0 kazeli_tg
Vc c 0 dc 0.9
Vc2 c2 0 dc 0.9
Vpg pgs 0 pwl(0 0 1n 0 1.2n {vdd})
Rpg pgs pg 50
Vpbg pbgs 0 pwl(0 {vdd} 11n {vdd} 11.2n 0)
Rpbg pbgs pbg 50

Vdd vdda 0 {vdd}

.control
save a i(Vd) i(Vpg) i(Vpbg) vdda
dc Va 0.305 1.505 0.005
let vc = a - 0.005
let ron = 0.01/abs(i(Vd))
meas dc ron_max_ohm max ron
meas dc ron_vcm_ohm find ron when vc=0.9
let ronc_ns = ron_max_ohm*1.82e-12*1e9
print ronc_ns
meas dc ron_lo_ohm find ron at=0.305
meas dc ron_hi_ohm find ron at=1.5
tran 5p 20n
meas tran vsup find v(vdda) at=1n
meas tran qn integ i(Vpg) from=0.5n to=10n
meas tran qp integ i(Vpbg) from=10.5n to=20n
let cg_n_ff = -qn/vsup*1e15
let cg_p_ff = qp/vsup*1e15
print cg_n_ff cg_p_ff
.endc
.end
