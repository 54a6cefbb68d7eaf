Kazeli startup: bias start-up from EN rising out of power-down, clock held
* ==============================================================================================
* startup.sp             bias start-up of the whole filter from EN
* ==============================================================================================
* The whole macro out of power-down: EN rises at 200 ns with CLK held low, so the sequencer
* raises BIAS_EN at once but never CLK_EN; every phase switch stays open and INT_RST high
* shorts each integrating capacitor: each OTA is a follower at VCM (design review R7's reset
* state), loading the bias as it does during wake-up, with no clock ripple on the bias lines.
* t_start_ns: from EN rising to the last instant at which any of VBN, VBP, VCN, VCP lies
* outside 1% of its final value (its value at the end of the run, 2 us after EN).
* v1_ring_mv: peak-to-peak of biquad integrator 1's differential output over the last 1 us
* (R7: no sustained ringing in the reset state while bias and CMFB start).
.include $ROOT/spice/kazeli_top.spice
.include $ROOT/benches/kazeli_tb.spice
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
XDUT VDDA VDDD 0 INP INN OUTP OUTN VCM CLK EN IBIAS READY kazeli_top
XTB VDDA VDDD 0 INP INN OUTP OUTN CLK EN IBIAS ADCP ADCN kazeli_tb amp=0 ten=200n tclk=1
.save v(en) v(xdut.vbn) v(xdut.vbp) v(xdut.vcn) v(xdut.vcp) v(xdut.v1p) v(xdut.v1n)
.control
option klu
tran 1n 2.2u
meas tran ven FIND v(en) AT=2u
let vh = ven/2
meas tran ten WHEN v(en)=vh RISE=1
let tlast = 0
foreach n xdut.vbn xdut.vbp xdut.vcn xdut.vcp
  let vv = v($n)
  let vfin = vv[length(vv)-1]
  if abs(vfin) < 0.05
    echo "error: $n ends at $&vfin V: the bias did not start"
    quit 1
  end
  let outside = abs(vv - vfin) gt 0.01*abs(vfin)
  let tout = vecmax(time*outside)
  if tout > tlast
    let tlast = tout
  end
end
let tstart = (tlast - ten)*1e9
echo "t_start_ns = $&tstart"
let v1d = v(xdut.v1p) - v(xdut.v1n)
let late = time gt 1.2u
let v1hi = vecmax(v1d*late - 10*(1-late))
let v1lo = vecmin(v1d*late + 10*(1-late))
let ring = (v1hi - v1lo)*1e3
echo "v1_ring_mv = $&ring"
.endc
.end
