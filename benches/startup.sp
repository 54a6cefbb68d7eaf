Kazeli startup: bias start-up from EN rising out of power-down
* The whole macro, clock running, EN rising at 200 ns. t_start_ns is the time from EN rising
* to the last instant at which any of VBN, VBP, VCN, VCP lies outside 1% of its final value
* (its value at the end of the run, 2 us after EN).
.include $ROOT/spice/kazeli_top.spice
.include $ROOT/benches/kazeli_tb.spice
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
XDUT VDDA VDDD 0 INP INN OUTP OUTN VCM CLK EN IBIAS READY kazeli_top
XTB VDDA VDDD 0 INP INN OUTP OUTN CLK EN IBIAS ADCP ADCN kazeli_tb amp=0 ten=200n
.save v(en) v(xdut.vbn) v(xdut.vbp) v(xdut.vcn) v(xdut.vcp)
.control
tran 0.5n 2.2u
meas tran ten WHEN v(en)={vddd/2} RISE=1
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
.endc
.end
