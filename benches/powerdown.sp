Kazeli powerdown: VDDA current with EN low, CLK static, input at common mode
* ==============================================================================================
* powerdown.sp           analog supply current in power-down
* ==============================================================================================
* The mean is taken from a transient (a failed operating point can leave latches
* metastable), over the last 2 us of 4 us. VDDD and the bench's IBIAS source are not counted.
.include $ROOT/spice/kazeli_top.spice
.include $ROOT/benches/kazeli_tb.spice
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
XDUT VDDA VDDD 0 INP INN OUTP OUTN VCM CLK EN IBIAS READY kazeli_top
* EN and CLK start after the run ends: both stay low
XTB VDDA VDDD 0 INP INN OUTP OUTN CLK EN IBIAS ADCP ADCN kazeli_tb fin=200k amp=0 ten=1 tclk=1
.save i(VDDA)
.control
option klu
tran 1n 4u
meas tran iavg AVG i(VDDA) FROM=2u TO=4u
let ipd = -iavg*1e6
echo "ipd_ua = $&ipd"
.endc
.end
