# Kazeli

Kazeli is a hard-macro switched-capacitor channel filter for the baseband of a low-power radio
receiver on SKY130: a fully differential third-order Butterworth low-pass with a 1 MHz corner
and unity gain, clocked at 10 MHz, with power-down and a wake-up sequencer, driving the
receiver's ADC (1 pF sampling capacitor per output). Its capacitors are whole multiples of one
200 fF unit (cap_mim_m3_1), 0.125 of the integrating capacitor; the unit-capacitor ratios set
the nominal response at 1 MHz to -2.44 dB relative to 200 kHz.

Every block is on transistors. The biquad core (two OTAs, its switches and its unit-capacitor
array) is drawn in Magic, clean in DRC and LVS, and every whole-filter row is simulated with its
C-only extraction; the other blocks are schematic netlists. What is not met or not built yet is
listed in `signoff/pending`.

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
| kazeli_biquad | spice/kazeli_biquad.spice, layout/kazeli_biquad.tcl | Fleischer-Laker biquad, K1..K6 = 6, 0, 1, 6, 6, 7 units; device-only LVS schematic and its drawing |
| unit arrays | spice/kazeli_caps.spice, spice/kazeli_sec1.spice | one cap_mim_m3_1 instance a unit; the first-order section's own units carry a 4 fF bottom-plate wire load |
| kazeli_ota | cells/kazeli_ota.sch | folded cascode, lvt input pair, DDA common-mode feedback |
| kazeli_tg | cells/kazeli_tg.sch | lvt transmission gate, every switch |
| kazeli_bias | cells/kazeli_bias.sch | cascoded mirrors from the 10 uA IBIAS (bias unit about 13.3 uA), power-down |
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
  doc/design_review.rst (2.2).
- EN high wakes the macro; READY rises about 0.6 us later, after the integrators' reset.
  IBIAS sinks 10 uA.

RESULTS

## Commands

Tools the project needs that no package carries (they come with the machine image): ngspice,
xschem, Yosys, Magic and `signoff`, the project's sign-off; only a last line of `SIGNOFF PASS` from
`signoff run` is signed off (`SIGNOFF OPEN` means that everything failing is listed in
`signoff/pending`). The kit is found under `$PDK_ROOT` (default /opt/pdk).

Set up and run the whole filter at the typical corner (every whole-filter bench, one run each):

    make setup && make typical

Set up and run the tests and the sign-off (what `.ci/run` runs):

    make setup && make check

`make check` runs the project's own tests (`make test`, pytest) and `signoff run` on every
configuration in `signoff/`, then prints `signoff/pending`. One bench at one corner while
working: `signoff sim signoff/kazeli.toml BENCH --corner tt`. `make layout` draws the core
into build/gds/kazeli_biquad.gds; `make mismatch-hot` (30 mismatch samples at ss_hot) and
`make crossings` (the corner crossings) are longer runs outside CI. Block benches and the
design review's runs: `benches/blocks.toml` and `benches/review.toml` (doc/design_review.rst
gives the commands and the recorded figures).

## Documents

- doc/design_review.rst: each finding of the design reviews, its failing case, severity, fix and
  the test or run that covers it; the recorded runs; CI's budget.
- doc/failures.md: each design failure with its cause and its fix.
- doc/kazeli_biquad_layout.png: the drawn core (layout/plot_layout.py writes it from the GDS).
- signoff/pending: every row, part and fault not met or not built yet, with its best figure.
