# Kazeli

Kazeli is a hard-macro switched-capacitor channel filter for the baseband of a low-power radio
receiver on SKY130: a fully differential third-order Butterworth low-pass with a 1 MHz corner
and unity gain, clocked at 10 MHz, with power-down and a wake-up sequencer, driving the
receiver's ADC (1 pF sampling capacitor per output). Its capacitors are whole multiples of one
200 fF unit (cap_mim_m3_1), 0.125 of the integrating capacitor; the unit-capacitor ratios set
the nominal response at 1 MHz to -2.44 dB relative to 200 kHz.

This is the first cut: every block is on transistors and the whole filter works at the typical
corner; the corners are run and what is not met yet is listed in `signoff/pending`. No block is
drawn yet; every figure below is from the schematic netlists.

## Block diagram

```
             VDDA                                              VDDD
              |                                                  |
 IBIAS ->[kazeli_bias]--VBN VBP VCN VCP-->(3 OTAs)        [kazeli_seq]<- CLK, EN
              ^ BIAS_EN                                   BIAS_EN CLK_EN INT_RST READY
         [kazeli_vcm]--VCM--> switch plates, CMFB, pin VCM
 CLK --->[kazeli_clkgen]--P1 P1E P2 P2E (+ complements)--> every switch (kazeli_tg)
              ^ CLK_EN
 INP,INN ---->[kazeli_sec1]--X-->[kazeli_biquad]--Y--> OUTP,OUTN --> ADC: 1 pF per side
              first-order bilinear   low-Q Fleischer-Laker
              1 OTA, 28 units a side  2 OTAs, 42 units a side
```

| Block | File | What it is |
|---|---|---|
| kazeli_top | spice/kazeli_top.spice | the macro: ports VDDA VDDD VSS INP INN OUTP OUTN VCM CLK EN IBIAS READY |
| kazeli_sec1 | spice/kazeli_sec1.spice | first-order bilinear section, K = 0.5, -1, 1 (4, 8, 8 units) |
| kazeli_biquad | spice/kazeli_biquad.spice | Fleischer-Laker biquad, K1..K6 = 6, 0, 1, 6, 6, 7 units |
| unit arrays | spice/kazeli_caps.spice | one cap_mim_m3_1 instance a unit, with its bottom-plate wire load |
| kazeli_ota | cells/kazeli_ota.sch | folded cascode, lvt input pair, DDA common-mode feedback |
| kazeli_tg | cells/kazeli_tg.sch | lvt transmission gate, every switch |
| kazeli_bias | cells/kazeli_bias.sch | cascoded mirrors from the 10 uA IBIAS, power-down |
| kazeli_vcm | cells/kazeli_vcm.sch | VDDA/2 divider with decoupling, off in power-down |
| kazeli_clkgen | cells/kazeli_clkgen.sch | two-phase non-overlapping clock with early phases; all phases low when disabled |
| kazeli_seq | rtl/kazeli_seq.sv | wake-up sequencer, synthesised to sky130_fd_sc_hd (rtl/synth.tcl, rtl/seq2spice.py) and simulated as the kit's transistor cells on VDDD |

## Interface

- Supplies 1.62 to 1.98 V, -40 to 85 C; VDDD at the level of VDDA.
- CLK 10 MHz. P1 follows CLK high, P2 CLK low; P2 is the output phase.
- The ADC samples OUTP/OUTN as CLK rises. Its track switch must close no earlier than 5 ns and
  no later than 15 ns after CLK falls, and open as CLK rises (it tracks in P2 only). The late
  end leaves integrator 2 about 30 ns, over 5 time constants at ss_hot, to recover from the
  1 pF kick; the response is run at both ends (rows response_1m and response_late). A track
  closing 42 ns after CLK falls gives -2.89 dB at 1 MHz at ss_hot (outside -2.85 dB), see
  docs/review.md.
- EN high wakes the macro; READY rises about 0.6 us later, after the integrators' reset.
  IBIAS sinks 10 uA.

## Results

Schematic figures (no layout yet) from `.ci/run` on a clean clone of this tree on 2026-12-24
(`signoff run signoff/kazeli.toml`, verdict SIGNOFF OPEN: all that fails is in signoff/pending;
its spec/values.csv). Mismatch rows: six fixed-seed samples at tt.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Gain at 200 kHz, 1 Vppd | 0 +/- 0.25 dB | -0.102 | -0.056 | -0.111 | -0.139 | tone |
| THD, same run | <= -60 dBc | -64.5 | -63.0 | -60.6 | -75.9 | tone |
| Gain / THD, mismatch (worst sample) | as above | -0.110 / -64.5 | | | | tone |
| Response at 1 MHz re 200 kHz (track at CLK fall + 5 ns) | -2.45 +/- 0.4 dB | -2.223 | -2.287 | -2.247 | -2.181 | response |
| Same, track at + 15 ns (project row response_late) | -2.45 +/- 0.4 dB | -2.225 | -2.293 | -2.255 | -2.183 | response |
| Main function: 3 MHz re 200 kHz | <= -26 dB | -29.21 | -29.00 | -28.90 | -29.23 | response |
| Analog supply, enabled | <= 1.8 mA (tt) | 1.126 | | | | supply |
| Analog supply, power-down | <= 2 uA | 0.0011 | 0.0003 | 0.0028 | 0.108 | powerdown |
| Wake-up to 1%, DC input | <= 3 us (stretch 2) | 2.1 | 2.2 | 2.2 | 2.1 | wakeup |
| Bias start-up (mismatch worst 338 ns at tt) | <= 1000 ns | 334 | 418 | 302 | 252 | startup |
| DM phase margin, worst OTA and state | >= 60 deg | 75.3 | 78.1 | 77.4 | 75.8 | stability |
| CM phase margin, worst OTA and state | >= 45 deg | 58.1 | 60.2 | 59.2 | 55.6 | stability |
| Output offset, no trim (reported) | none | 3 sigma about the mean: -12.4 to +17.3 mV | | | | tone |
| Dynamic range; model match | >= 66 dB; <= 0.3 dB | the model is not built yet (signoff/pending) | | | | model |

The planted K1 phase-swap fault fails response_1m (faults check passed). The stretch wake-up
row (2 us) is missed at every corner. CI's wall time was 1694 s. Design-review runs and their
figures: docs/review.md.

## Commands

Tools the project needs that no package carries (they come with the machine image): ngspice,
xschem, Yosys and `signoff`, the project's sign-off; only a last line of `SIGNOFF PASS` from
`signoff run` is signed off (`SIGNOFF OPEN` means that everything failing is listed in
`signoff/pending`). The kit is found under `$PDK_ROOT` (default /opt/pdk).

Set up and run the whole filter at the typical corner (every whole-filter bench, one run each):

    make setup && make typical

Set up and run the tests and the sign-off (what `.ci/run` runs):

    make setup && make check

`make check` runs the project's own tests (`make test`, pytest) and `signoff run` on every
configuration in `signoff/`, then prints `signoff/pending`. One bench at one corner while
working: `signoff sim signoff/kazeli.toml BENCH --corner tt`. Block benches and the design
review's runs: `benches/blocks.toml` and `benches/review.toml` (docs/review.md gives the
commands).

## Documents

- docs/review.md: each finding of the plan's design review and the test or run that covers it.
- docs/failures.md: each design failure with its cause and its fix.
- doc/design_review.rst: cases found in a second review of the plan that held.
- signoff/pending: every row, part and fault not met or not built yet, with its best figure.
