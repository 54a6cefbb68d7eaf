Kazeli wakeup: EN to within 1% of the settled output, 0.5 V differential DC input
* ==============================================================================================
* wakeup.sp              wake-up time and settled DC gain
* ==============================================================================================
* Out of power-down, EN rises at 200 ns and the clock starts with it; the input has been at
* 0.5 V differential since t = 0. benches/measure.py takes the time from EN rising to the
* first sample after which every sample stays within 1% of the settled value (the mean of the
* last 10 samples), and the settled output over the input with its sign (gain_dc, +1 for the
* non-inverting macro). Samples are the voltage across the ADC's 1 pF at the end of its track.
* The run ends at 4.4 us: the last 10 samples start 3.2 us after EN, after any wake-up that the
* 3 us limit allows, and 1 us after a typical one (the filter's slowest mode is then at 0.04%).
.include $ROOT/spice/kazeli_top.spice
.include $ROOT/benches/kazeli_tb.spice
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
XDUT VDDA VDDD 0 INP INN OUTP OUTN VCM CLK EN IBIAS READY kazeli_top
XTB VDDA VDDD 0 INP INN OUTP OUTN CLK EN IBIAS ADCP ADCN kazeli_tb amp=0 vdc=0.5 tdc=10n ten=200n tclk=200n
.save v(clk) v(en) v(ready) v(adcp) v(adcn) v(xtb.xadc.botp) v(xtb.xadc.botn) v(xtb.xadc.trk) v(xtb.xadc.btk)
.control
set wr_singlescale
set wr_vecnames
option klu
tran 1n 4.4u
let adcp = v(adcp) - v(xtb.xadc.botp)
let adcn = v(adcn) - v(xtb.xadc.botn)
* the ADC tracks while both of its switches are closed
let trk = (v(xtb.xadc.trk) + v(xtb.xadc.btk) - abs(v(xtb.xadc.trk) - v(xtb.xadc.btk)))/2
wrdata wakeup.dat v(clk) v(en) v(ready) adcp adcn trk
.endc
.end
