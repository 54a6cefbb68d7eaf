Kazeli tone: gain, THD and offset at 200 kHz, 1 Vppd, whole filter on transistors
* EN rises at 100 ns with the clock running; READY about 0.7 us later. The window is 100
* samples (2 periods) from at least 40 samples after READY (design review R8): the run
* ends at 16 us. benches/measure.py reads the ADC's held samples (post script).
.include $ROOT/spice/kazeli_top.spice
.include $ROOT/benches/kazeli_tb.spice
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
XDUT VDDA VDDD 0 INP INN OUTP OUTN VCM CLK EN IBIAS READY kazeli_top
XTB VDDA VDDD 0 INP INN OUTP OUTN CLK EN IBIAS ADCP ADCN kazeli_tb fin=200k amp=0.5 ten=100n
.save v(clk) v(en) v(ready) v(adcp) v(adcn) v(xtb.botp) v(xtb.botn)
.control
set wr_singlescale
set wr_vecnames
tran 1n 16u
let adcp = v(adcp) - v(xtb.botp)
let adcn = v(adcn) - v(xtb.botn)
wrdata tone.dat v(clk) v(en) v(ready) adcp adcn
echo "tstop_us = 16"
.endc
.end
