Kazeli tone: gain, THD, offset and common modes at 200 kHz, 1 Vppd, whole filter on transistors
* ==============================================================================================
* tone.sp                gain, THD and common modes at 200 kHz, 1 Vppd
* ==============================================================================================
* EN rises at 100 ns with the clock running; READY about 0.4 us later. The window is one
* coherent period of 200 kHz, 50 samples, from 40 samples after READY (design review R8), and
* ends near 9.5 us: the run ends at 9.7 us. benches/measure.py takes the filter's figures from the voltage across
* the ADC's 1 pF at the end of its track and the bench ADC's own THD from its held sample.
* VCM, VDDA and each OTA's outputs are written too: measure.py takes their common modes at
* the same instants, over the same window (design review R36).
* The time step is bounded at 2 ns: against 1 ns, thd_db moved by +0.08 dB at tt and -0.06 dB
* at ss_hot and gain_db by under 0.001 dB, for 18% less run time.
.include $ROOT/spice/kazeli_top.spice
.include $ROOT/benches/kazeli_tb.spice
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
XDUT VDDA VDDD 0 INP INN OUTP OUTN VCM CLK EN IBIAS READY kazeli_top
XTB VDDA VDDD 0 INP INN OUTP OUTN CLK EN IBIAS ADCP ADCN kazeli_tb fin=200k amp=0.5 ten=100n
.save v(clk) v(en) v(ready) v(adcp) v(adcn) v(xtb.xadc.botp) v(xtb.xadc.botn) v(xtb.xadc.trk) v(xtb.xadc.btk)
* common modes: VCM, VDDA, first-order section, integrator 1, output
.save v(vcm) v(vdda) v(xdut.xp) v(xdut.xn) v(xdut.v1p) v(xdut.v1n) v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
option klu
tran 2n 9.7u
let adcp = v(adcp) - v(xtb.xadc.botp)
let adcn = v(adcn) - v(xtb.xadc.botn)
* the ADC tracks while both of its switches are closed
let trk = (v(xtb.xadc.trk) + v(xtb.xadc.btk) - abs(v(xtb.xadc.trk) - v(xtb.xadc.btk)))/2
wrdata tone.dat v(clk) v(en) v(ready) adcp adcn trk v(vcm) v(vdda) v(xdut.xp) v(xdut.xn) v(xdut.v1p) v(xdut.v1n) v(outp) v(outn)
.endc
.end
