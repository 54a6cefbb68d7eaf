Kazeli model bench: whole filter, 200 kHz and 1 MHz in one run
* ==============================================================================================
* tones.sp               the transistors' 1 MHz response for the model's match
* ==============================================================================================
* The whole filter with the extracted core, as benches/response.sp runs it, with two tones of
* 0.5 Vppd each in one coherent 50-sample window (1 and 5 periods). The window starts 20
* samples after READY (about 2.6 us) and ends near 7.5 us.
.include $ROOT/spice/kazeli_top.spice
.include $ROOT/benches/kazeli_tb.spice

.param tdtrk=5n
.param atone=0.25

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
XDUT VDDA VDDD 0 INP INN OUTP OUTN VCM CLK EN IBIAS READY kazeli_top
XTB VDDA VDDD 0 INP INN OUTP OUTN CLK EN IBIAS ADCP ADCN kazeli_tb
+ fin=200k amp={atone} fin2=1e6 amp2={atone} ten=100n tdtrk={tdtrk}
.save v(clk) v(en) v(ready) v(adcp) v(adcn) v(xtb.xadc.botp) v(xtb.xadc.botn) v(xtb.xadc.trk) v(xtb.xadc.btk)

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
option klu
tran 2n 7.6u
let adcp = v(adcp) - v(xtb.xadc.botp)
let adcn = v(adcn) - v(xtb.xadc.botn)
* the ADC tracks while both of its switches are closed
let trk = (v(xtb.xadc.trk) + v(xtb.xadc.btk) - abs(v(xtb.xadc.trk) - v(xtb.xadc.btk)))/2
wrdata tones.dat v(clk) v(en) v(ready) adcp adcn trk
.endc
.end
