Kazeli supply: mean VDDA current while enabled, clock generator included, 200 kHz 1 Vppd tone
* ==============================================================================================
* supply.sp              analog supply current while enabled
* ==============================================================================================
* EN at 100 ns; READY about 0.7 us later; the mean is taken over 50 clock cycles (5 us) from
* 2 us, after the wake-up (design review R9: longer averages are a make target). VDDD (the
* sequencer) and the bench's IBIAS source are not counted.
.include $ROOT/spice/kazeli_top.spice
.include $ROOT/benches/kazeli_tb.spice
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
XDUT VDDA VDDD 0 INP INN OUTP OUTN VCM CLK EN IBIAS READY kazeli_top
XTB VDDA VDDD 0 INP INN OUTP OUTN CLK EN IBIAS ADCP ADCN kazeli_tb fin=200k amp=0.5 ten=100n
.save i(VDDA) v(ready)
.control
option klu
tran 1n 7.05u
meas tran vrd FIND v(ready) AT=7u
let vh = vrd/2
meas tran tready WHEN v(ready)=vh RISE=1
meas tran iavg AVG i(VDDA) FROM=2.05u TO=7.05u
if tready gt 1.9u
  echo "error: READY rose at $&tready, after the averaging window starts"
  quit 1
end
let idd = -iavg*1e3
echo "idd_ma = $&idd"
.endc
.end
