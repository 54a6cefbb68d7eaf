Kazeli response: 1 MHz and 3 MHz relative to 200 kHz, three tones in one run, whole filter
* ==============================================================================================
* response.sp            transition band from three tones in one run
* ==============================================================================================
* The three tones share one coherent 50-sample window (1, 5 and 15 periods), each at a third of
* 1 Vppd, so that their sum never exceeds 1 Vppd. Harmonics of 200 kHz fall on 1 MHz (the fifth)
* and 3 MHz (the fifteenth), and 3 MHz - 2 x 1 MHz falls on 1 MHz: at a third of 1 Vppd each is
* far below 0.01 dB of the figures (doc/design_review.rst, R19).
.include $ROOT/spice/kazeli_top.spice
.include $ROOT/benches/kazeli_tb.spice

* ADC track start after CLK falls (tdtrk). The interface window lets the ADC's track switch
* close from 5 ns (after P1 has ended at every corner) to 15 ns after CLK falls (the latest
* time that leaves integrator 2 about 30 ns, over 5 time constants at ss_hot, to recover from
* the kick before P2 ends). The rows response_1m and function run the early end (5 ns); the
* project's row response_late runs the late end (signoff/kazeli.toml: at = {tdtrk = "15n"}).
.param tdtrk=5n
.param atone={0.5/3}

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
XDUT VDDA VDDD 0 INP INN OUTP OUTN VCM CLK EN IBIAS READY kazeli_top
XTB VDDA VDDD 0 INP INN OUTP OUTN CLK EN IBIAS ADCP ADCN kazeli_tb
+ fin=200k amp={atone} fin2=1e6 amp2={atone} fin3=3e6 amp3={atone} ten=100n tdtrk={tdtrk}
.save v(clk) v(en) v(ready) v(adcp) v(adcn) v(xtb.xadc.botp) v(xtb.xadc.botn) v(xtb.xadc.trk) v(xtb.xadc.btk)

.control
set wr_singlescale
set wr_vecnames
option klu
tran 2n 9.7u
let adcp = v(adcp) - v(xtb.xadc.botp)
let adcn = v(adcn) - v(xtb.xadc.botn)
* the ADC tracks while both of its switches are closed
let trk = (v(xtb.xadc.trk) + v(xtb.xadc.btk) - abs(v(xtb.xadc.trk) - v(xtb.xadc.btk)))/2
wrdata resp.dat v(clk) v(en) v(ready) adcp adcn trk
.endc
.end
