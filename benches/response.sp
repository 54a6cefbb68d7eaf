Kazeli response: 1 MHz and 3 MHz relative to 200 kHz, 1 Vppd, whole filter on transistors
* Three runs of one deck, one tone each. Every window is coherent and starts at least 40
* samples after READY (design review R8): 50 samples, 1, 5 and 15 periods. benches/measure.py reads the ADC's held samples (post script).
.include $ROOT/spice/kazeli_top.spice
.include $ROOT/benches/kazeli_tb.spice
.param fin=200k
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
XDUT VDDA VDDD 0 INP INN OUTP OUTN VCM CLK EN IBIAS READY kazeli_top
XTB VDDA VDDD 0 INP INN OUTP OUTN CLK EN IBIAS ADCP ADCN kazeli_tb fin={fin} amp=0.5 ten=100n
.save v(clk) v(en) v(ready) v(adcp) v(adcn)
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 10.5u
wrdata resp_200k.dat v(clk) v(en) v(ready) v(adcp) v(adcn)
destroy all
alterparam fin=1e6
reset
tran 0.5n 10.5u
wrdata resp_1m.dat v(clk) v(en) v(ready) v(adcp) v(adcn)
destroy all
alterparam fin=3e6
reset
tran 0.5n 10.5u
wrdata resp_3m.dat v(clk) v(en) v(ready) v(adcp) v(adcn)
.endc
.end
