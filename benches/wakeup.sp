Kazeli wakeup: EN to within 1% of the settled output, 0.5 V differential DC input
* Out of power-down, EN rises at 200 ns and the clock starts with it; the input has been at
* 0.5 V differential since t = 0. benches/measure.py takes the time from EN rising to the
* first ADC sample after which every sample stays within 1% of the settled value (the mean of
* the last 10 samples).
.include $ROOT/spice/kazeli_top.spice
.include $ROOT/benches/kazeli_tb.spice
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
XDUT VDDA VDDD 0 INP INN OUTP OUTN VCM CLK EN IBIAS READY kazeli_top
XTB VDDA VDDD 0 INP INN OUTP OUTN CLK EN IBIAS ADCP ADCN kazeli_tb amp=0 vdc=0.5 tdc=10n ten=200n tclk=200n
.save v(clk) v(en) v(ready) v(adcp) v(adcn) v(xtb.botp) v(xtb.botn)
.control
set wr_singlescale
set wr_vecnames
tran 1n 6.2u
let adcp = v(adcp) - v(xtb.botp)
let adcn = v(adcn) - v(xtb.botn)
wrdata wakeup.dat v(clk) v(en) v(ready) adcp adcn
.endc
.end
