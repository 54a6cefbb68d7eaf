Kazeli response: 1 MHz and 3 MHz relative to 200 kHz, 1 Vppd, whole filter on transistors
* Three runs of one deck, one tone each. Every window is coherent and starts 40 samples
* after READY (design review R8): 50 samples (one period) at 200 kHz, 10 samples (1 and 3
* periods) at 1 and 3 MHz, so those two runs end at 6 us. benches/measure.py takes the
* filter's own output, the voltage across the ADC's 1 pF at the end of its track. The time step is bounded at 2 ns (1 ns in tone,
* whose THD needs it): in a 3 us tone run at tt, held samples at 2 ns and 0.5 ns agreed within
* 0.06 mV of 0.43 V.
.include $ROOT/spice/kazeli_top.spice
.include $ROOT/benches/kazeli_tb.spice
.param fin=200k
* ADC track start after CLK falls (tdtrk). The interface window lets the ADC's track switch
* close from 5 ns (after P1 has ended at every corner) to 15 ns after CLK falls (the latest
* time that leaves integrator 2 about 30 ns, over 5 time constants at ss_hot, to recover from
* the kick before P2 ends). The rows response_1m and function run the early end (5 ns); the
* project's row response_late runs the late end (signoff/kazeli.toml: at = {tdtrk = "15n"}).
.param tdtrk=5n
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
XDUT VDDA VDDD 0 INP INN OUTP OUTN VCM CLK EN IBIAS READY kazeli_top
XTB VDDA VDDD 0 INP INN OUTP OUTN CLK EN IBIAS ADCP ADCN kazeli_tb fin={fin} amp=0.5 ten=100n tdtrk={tdtrk}
.save v(clk) v(en) v(ready) v(adcp) v(adcn) v(xtb.xadc.botp) v(xtb.xadc.botn) v(xtb.xadc.trk) v(xtb.xadc.btk)
.control
set wr_singlescale
set wr_vecnames
option klu
tran 2n 10.2u
let adcp = v(adcp) - v(xtb.xadc.botp)
let adcn = v(adcn) - v(xtb.xadc.botn)
* the ADC tracks while both of its switches are closed
let trk = (v(xtb.xadc.trk) + v(xtb.xadc.btk) - abs(v(xtb.xadc.trk) - v(xtb.xadc.btk)))/2
wrdata resp_200k.dat v(clk) v(en) v(ready) adcp adcn trk
destroy all
alterparam fin=1e6
reset
tran 2n 6u
let adcp = v(adcp) - v(xtb.xadc.botp)
let adcn = v(adcn) - v(xtb.xadc.botn)
* the ADC tracks while both of its switches are closed
let trk = (v(xtb.xadc.trk) + v(xtb.xadc.btk) - abs(v(xtb.xadc.trk) - v(xtb.xadc.btk)))/2
wrdata resp_1m.dat v(clk) v(en) v(ready) adcp adcn trk
destroy all
alterparam fin=3e6
reset
tran 2n 6u
let adcp = v(adcp) - v(xtb.xadc.botp)
let adcn = v(adcn) - v(xtb.xadc.botn)
* the ADC tracks while both of its switches are closed
let trk = (v(xtb.xadc.trk) + v(xtb.xadc.btk) - abs(v(xtb.xadc.trk) - v(xtb.xadc.btk)))/2
wrdata resp_3m.dat v(clk) v(en) v(ready) adcp adcn trk
.endc
.end
