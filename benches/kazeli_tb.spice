* ==============================================================================================
* kazeli_tb.spice        bench-side circuits: drive, reference and the ADC
* ==============================================================================================
*
* kazeli_tb drives kazeli_top as the receiver would and loads it with the receiver's ADC:
* - CLK: 10 MHz square wave, 1 ns edges, through 50 ohm; it starts at tclk.
* - EN: logic step at ten, 1 ns edges, through 50 ohm.
* - IBIAS: 10 uA from the bench's own node (held at vdd) with 10 Mohm across the source.
* - INP/INN: each through 1 kohm around vdd/2: a sine of amp volts differential peak at fin
*   (amp = 0.5 is 1 Vppd), two more of amp2 at fin2 and amp3 at fin3 (off unless set), plus a
*   differential DC step vdc applied at tdc.
* - ADC: 1 pF (kit MIM) per side, bottom-plate sampled, as a receiver's SC ADC front end is:
*   the top plate tracks the output through a kit-transistor switch in P2 only (it closes
*   tdtrk after CLK falls, 5 ns in the benches: design review R2, and opens as CLK rises);
*   the bottom plate is held at vdd/2 by a switch that opens 1 ns earlier, which freezes the
*   charge: the sample is V(ADCP) - V(BOTP), which keeps out most of the track switch's
*   signal-dependent charge injection (a plain top-plate switch of this size adds +3% of gain;
*   what is left comes through the bottom node's parasitic, see kazeli_tb_adc). Both plates
*   are reset to vdd/2 late in CLK high (20 to 40 ns after CLK rises), so every track starts
*   with a full kick. The decks write adcp = v(adcp) - v(xtb.xadc.botp), adcn alike.
* CLK crosses half supply at 0.5 ns and 50.5 ns of each 100 ns period after tclk.

.subckt kazeli_tb VDDA VDDD VSS INP INN OUTP OUTN CLK EN IBIAS ADCP ADCN
+ fin=200k amp=0.5 fin2=1e6 amp2=0 fin3=3e6 amp3=0 vdc=0 tdc=10n ten=100n tclk=0 tdtrk=5n
* clock and enable
VCLK CLKS VSS PULSE(0 {vddd} {tclk} 1n 1n 49n 100n)
RCLK CLKS CLK 50
VEN ENS VSS PULSE(0 {vddd} {ten} 1n 1n 1 2)
REN ENS EN 50
* reference current
VIB NIB VSS {vdd}
IIB NIB IBIAS 10u
RIB NIB IBIAS 10Meg
* input
VIP INPT VSS SIN({vdd/2} {amp/2} {fin})
VIN INNT VSS SIN({vdd/2} {-amp/2} {fin})
VIP2 INPT2 INPT SIN(0 {amp2/2} {fin2})
VIN2 INNT2 INNT SIN(0 {-amp2/2} {fin2})
VIP3 INPT3 INPT2 SIN(0 {amp3/2} {fin3})
VIN3 INNT3 INNT2 SIN(0 {-amp3/2} {fin3})
VIPD INPS INPT3 PWL(0 0 {tdc} 0 {tdc+1n} {vdc/2})
VIND INNS INNT3 PWL(0 0 {tdc} 0 {tdc+1n} {-vdc/2})
RIP INPS INP 1k
RIN INNS INN 1k
XADC OUTP OUTN ADCP ADCN VDDA VSS kazeli_tb_adcs tclk={tclk} tdtrk={tdtrk}
.ends kazeli_tb

* The receiver's ADC, both sides, with its timing from the bench clock (CLK crossing half
* supply at tclk + 0.5 ns + 100 ns k): track from CLK falling + tdtrk to CLK rising, reset late
* in CLK high. Its internal nodes (TRK, BTK, BOTP, BOTN) are written by the decks.
* With track = 1 the ADC tracks throughout (both switches closed, no reset): a held load for
* benches that hold the filter's phases. Its edges then move 1 s out, past any run's end, so
* that they put no breakpoints into a held state.
.subckt kazeli_tb_adcs OUTP OUTN ADCP ADCN VDDA VSS tclk=0 tdtrk=5n track=0
VTRK TRK VSS PULSE({vdd*track} {vdd} {tclk+50.25n+tdtrk+track} 0.5n 0.5n {49.45n-tdtrk} 100n)
VTRKB TRKB VSS PULSE({vdd*(1-track)} 0 {tclk+50.25n+tdtrk+track} 0.5n 0.5n {49.45n-tdtrk} 100n)
VRST ARST VSS PULSE(0 {vdd*(1-track)} {tclk+20n+track} 0.5n 0.5n 19.5n 100n)
VRSTB ARSTB VSS PULSE({vdd} {vdd*track} {tclk+20n+track} 0.5n 0.5n 19.5n 100n)
* bottom-plate switch: closed from the reset (20 ns) to 1 ns before the track switch opens
VBTK BTK VSS PULSE({vdd*track} {vdd} {tclk+20n+track} 0.5n 0.5n 78.95n 100n)
VREF AREF VSS {vdd/2}
XADCP OUTP ADCP BOTP TRK TRKB BTK ARST ARSTB AREF VDDA VSS kazeli_tb_adc
XADCN OUTN ADCN BOTN TRK TRKB BTK ARST ARSTB AREF VDDA VSS kazeli_tb_adc
.ends kazeli_tb_adcs

* One side of the ADC: track switch (lvt pair, 10/0.15 and 20/0.35: about 0.2 to 0.9 kohm,
* under 1 ns on 1 pF), the 1 pF hold capacitor (W = L = 22.2 um: 2 fF/um2 on 22.35 x 22.35),
* its reset switch to AREF and the bottom-plate switch, lvt NMOS 8/0.15 at AREF. Its size is a
* compromise: once the bottom plate floats, the track switch's signal-dependent charge reaches
* the sample in proportion to the bottom node's parasitic capacitance, which grows with the
* switch; too small a switch does not settle the kick at ss_cold. The ADC alone on an ideal
* 1 Vppd 200 kHz sine (dev runs) read H3 at -63.7 dBc with 20/0.15 at tt; with 8/0.15, -69.7
* at tt, -70.9 at ss_cold and -71.8 at ss_hot; 2/0.15 read -28.6 dBc at ss_cold (unsettled).
.subckt kazeli_tb_adc IN HOLD BOT TRK TRKB BTK RST RSTB AREF VDD VSS
XMTN IN TRK HOLD VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XMTP IN TRKB HOLD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMRN AREF RST HOLD VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
XMRP AREF RSTB HOLD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XCH HOLD BOT sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XMBN BOT BTK AREF VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
.ends kazeli_tb_adc
