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
| kazeli_biquad | spice/kazeli_biquad.spice, layout/kazeli_biquad.tcl | Fleischer-Laker biquad, K1..K6 = 6, 0, 1, 6, 6, 7 units; device-only LVS schematic and its drawing, simulated as its C-only extraction with parallel fingers merged (layout/merge_fingers.py) |
| unit arrays | spice/kazeli_caps.spice, spice/kazeli_sec1.spice | one cap_mim_m3_1 instance a unit; the first-order section's own units carry a 4 fF bottom-plate wire load |
| kazeli_ota | cells/kazeli_ota.sch | folded cascode, lvt input pair, DDA common-mode feedback |
| kazeli_tg | cells/kazeli_tg.sch | lvt transmission gate, every switch |
| kazeli_bias | cells/kazeli_bias.sch | cascoded mirrors from the 10 uA IBIAS (bias unit about 11.4 uA), power-down, a start-up kick that turns itself off |
| kazeli_vcm | cells/kazeli_vcm.sch | VDDA/2 divider with decoupling, off in power-down, driven harder for about 140 ns after enable |
| kazeli_clkgen | cells/kazeli_clkgen.sch | two-phase non-overlapping clock with early phases; all phases low when disabled |
| kazeli_seq | rtl/kazeli_seq.sv | wake-up sequencer (a two-flop synchroniser and a shift chain of N_RST = 2 stages), synthesised to sky130_fd_sc_hd (rtl/synth.tcl, rtl/seq2spice.py) and simulated as the kit's transistor cells on VDDD |
| model | model/, benches/model/ | the sampled-data model (charge equations per phase, OTA swing curves, settling, injection, the section's lag, a kT/C and OTA noise estimate) and its bench, which fills it from block runs at each corner and compares it with the whole filter |
| sequencer checks | benches/seq/, flow/ | Icarus benches on the RTL and gate level; the kit's stock OpenROAD flow (slow and fast corners, 5% derate) |

## Interface

- Supplies 1.62 to 1.98 V, -40 to 85 C; VDDD at the level of VDDA.
- CLK 10 MHz. P1 follows CLK high, P2 CLK low; P2 is the output phase.
- The ADC samples OUTP/OUTN as CLK rises. Its track switch must close no earlier than 5 ns and
  no later than 15 ns after CLK falls, and open as CLK rises (it tracks in P2 only). The late
  end leaves integrator 2 about 30 ns, over 5 time constants at ss_hot, to recover from the
  1 pF kick; the response is run at both ends (rows response_1m and response_late). A track
  closing 42 ns after CLK falls gives -2.89 dB at 1 MHz at ss_hot (outside -2.85 dB), see
  doc/design_review.rst (2.2).
- EN high wakes the macro; READY rises about 0.4 us later, after the integrators' reset. EN is
  also the macro's reset: it must be low while VDDD ramps and for at least one CLK period after.
  IBIAS sinks 10 uA, in power-down too.
- INP and INN are driven from 1 kohm or less a side; every figure is taken so.

## Results

The figures below come from `.ci/run` on a clean clone of this tree on 2026-12-25 (commit
5f41f66, on 2 cores; `signoff run signoff/kazeli.toml`, verdict SIGNOFF PASS: 31 of 31 spec
items and 3 of 3 faults; its spec/values.csv). Every whole-filter figure is simulated with the
extracted biquad core (C-only extraction of layout/kazeli_biquad.tcl, parallel fingers merged
by `make extract`) and every other block as its schematic. The stability bench breaks the
biquad's loops on the extraction, at the drawn core's split ports (each virtual ground's
network and gate sides, each CMFB's sense gates), in P1, P2 and reset; the first-order
section, not drawn, is broken on its schematic network. Mismatch rows: six fixed-seed samples
at tt.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source, bench |
|---|---|---|---|---|---|---|
| Gain at 200 kHz, 1 Vppd | 0 +/- 0.25 dB | -0.088 | -0.055 | -0.105 | -0.117 | extracted, tone |
| THD, same run | <= -60 dBc | -72.70 | -67.90 | -67.13 | -78.03 | extracted, tone |
| THD of the bench ADC's held sample (bench figure, gates nothing) | none | -65.94 | -66.43 | -63.66 | -73.36 | extracted, tone |
| Gain / THD, mismatch (worst of six at tt) | as above | -0.091 / -72.01 | | | | extracted, tone |
| Response at 1 MHz re 200 kHz (track at CLK fall + 5 ns) | -2.45 +/- 0.4 dB | -2.303 | -2.336 | -2.319 | -2.270 | extracted, response |
| Same, track at + 15 ns (project row response_late) | -2.45 +/- 0.4 dB | | | -2.330 | | extracted, response |
| Main function: 3 MHz re 200 kHz | <= -26 dB | -29.30 | -29.05 | -29.03 | -29.32 | extracted, response |
| Analog supply, enabled | <= 1.8 mA (tt) | 1.329 | | | | extracted, supply |
| Analog supply, power-down | <= 2 uA | 0.0011 | 0.0003 | 0.0030 | 0.109 | extracted, powerdown |
| Wake-up to 1%, DC input | <= 3 us (stretch 2) | 2.0 | 2.0 | 2.0 | 1.9 | extracted, wakeup |
| Settled output over the DC input, with its sign (project rows dc_gain, dc_gain_tt) | 0.95 to 1.05 | 0.988 | 0.991 | 0.986 | 0.986 | extracted, wakeup |
| Bias start-up (mismatch worst 255 ns at tt) | <= 1000 ns | 246 | 361 | 292 | 204 | extracted, startup |
| DM phase margin, worst OTA and state (biquad OTAs in reset) | >= 60 deg | 70.6 | 71.7 | 71.6 | 71.1 | extracted, stability |
| CM phase margin, worst OTA and state (biquad OTA 2 in P2) | >= 45 deg | 55.6 | 58.7 | 57.5 | 52.1 | extracted, stability |
| Output offset, no trim (reported) | none | 3 sigma about the mean: -23.7 to +26.2 mV | | | | extracted, tone |
| Dynamic range, 1 MHz band, 1% THD level to the noise estimate (rows dr, dr_ss_hot) | >= 66 dB (stretch 70) | 73.86 | 74.62 | 72.01 | 73.01 | model, model |
| Model against transistors, 1 MHz | <= 0.3 dB | 0.049 | 0.001 | 0.004 | 0.079 | model and extracted, model |
| Sequencer: mismatches, unknown outputs (RTL and gate level) | 0, 0 | 0, 0 | | | | Icarus, seq_bench |
| Sequencer after a VDDD ramp with EN low: outputs off the sequence (project row seq_power) | 0 | 0 | 0 | 0 | 0 | kit transistors, seq_power |
| Sequencer: setup / hold slack, slow and fast, 5% derate; violations | >= 0; 0 | 77.82 ns / 0.291 ns; 0 | | | | OpenROAD, seq_flow |

The drawn core alone (`signoff run signoff/kazeli_biquad.toml`, same CI run) is clean in DRC
(KLayout and Magic) and LVS, 85499 um2 (459.3 x 186.2 um), and its bench reads core.resp_1m_db
+0.347, +0.291, +0.303 and +0.377 dB at tt, ss_cold, ss_hot and ff_hot against the quantized
+0.309 dB. The two integrators' virtual grounds couple by 3.3 fF or less (30 to 40 fF before
the shielded top bus), and each carries 326 to 334 fF of wiring (doc/design_review.rst, 2.23).
All four planted faults are caught: the K1 phase swap, rebuilt into the layout, fails
dc_gain_tt (-0.979), a CI unit left on the dummy net fails LVS, the OTAs' PMOS cascode bias set
high fails thd_ss_hot (-44.58 dBc) and the sequencer's reset one cycle short fails seq_bench.
The stretch wake-up row (2 us) is met at every corner.

The bias unit is 11.4 uA (1.541 mA idle at tt with 13.3 uA in the previous revision, 1.329 mA
now); below it THD at ss_hot falls fast (2.23). The OTA's open-loop gain at +/-0.35 V per side,
the swing of integrator 1 at 1 Vppd, reads 69.1, 67.5, 64.7 and 69.7 dB at tt, ss_cold, ss_hot
and ff_hot (schematic, `signoff sim benches/blocks.toml ota_ol`), and at least 62.9 dB with its
common mode 45 mV off either way. Thirty mismatch samples at ss_hot and thirty at ss_cold
(`make mismatch-hot` and `make mismatch-cold`, outside CI, extracted core, commit 5f41f66) read
THD from -68.65 to -65.16 dBc and from -70.07 to -65.03 dBc; each sample's common modes are
recorded beside it (doc/design_review.rst, 2.24). `signoff run signoff/kazeli_biquad.toml` ends
SIGNOFF OPEN on its one row, held on the schematic until the bias, VCM and clock generator of
its bench are drawn (signoff/pending), which also lists the common modes against the design
budget. CI on 2 cores (`taskset -c 0,1`) took 2,605 s and 5,088 processor-seconds (user
5,041 s). On 8 cores a clean clone of 7070a03 (the same design, comments and documents changed)
took 728 s and 4,390 processor-seconds (user 4,345 s), with the same figures
(doc/design_review.rst, section 3.4).

![The drawn biquad core](doc/kazeli_biquad_layout.png)

## Commands

Tools the project needs that no package carries (they come with the machine image): ngspice,
xschem, Yosys, Magic and `signoff`, the project's sign-off; only a last line of `SIGNOFF PASS` from
`signoff run` is signed off (`SIGNOFF OPEN` means that everything failing is listed in
`signoff/pending`). The kit is found under `$PDK_ROOT` (default /opt/pdk).

Set up and run the whole filter at the typical corner (every whole-filter bench, one run each):

    make setup && make typical

`make typical` builds everything and runs `signoff sim signoff/kazeli.toml` on every
whole-filter bench at tt, side by side on `JOBS` cores (default: all of them), without the
mismatch samples. signoff's own output is shown as it runs and kept in build/typical.log, and
its table of every row at tt (build/typical/spec/table.md) is printed at the end; the runs are
in build/typical/spec/BENCH/tt. On a clean clone with an empty HOME, `make setup && make
typical` took 204 s on 8 cores on 2026-12-25 (774 processor-seconds), exit 0. `make plots` then
draws the wake-up waveform and the response against the quantized nominal into doc/ from those
runs.

Set up and run the tests and the sign-off (what `.ci/run` runs):

    make setup && make check

`make check` runs the project's own tests (`make test`, pytest) and `signoff run` on every
configuration in `signoff/`, then prints `signoff/pending`. One bench at one corner while
working: `signoff sim signoff/kazeli.toml BENCH --corner tt`. `make layout` draws the core
into build/gds/kazeli_biquad.gds and `make extract` writes the netlist that every bench
simulates (build/extracted/kazeli_biquad_merged.spice). `make mismatch-hot` and
`make mismatch-cold` run 30 mismatch samples of the tone bench at ss_hot and at ss_cold, side
by side on `MISMATCH_JOBS` cores (default: all of them). Each sample's gain and THD are listed beside
the common modes of VCM and of each OTA's output about VDDA/2 in
build/mismatch_hot/spec/values.csv (build/mismatch_cold for ss_cold), and signoff's output is
kept in build/mismatch_hot.log and build/mismatch_cold.log. These and `make crossings` (the
corner crossings) are longer runs outside CI, as are `make
sweep-amplitude` (the tone bench from 0.5 to 1.7 Vppd) and `make sweep-cm` (the input common
mode at VDDA/2 and 0.2 V either side), through `signoff sim --at`, three simulations at a time
(`SWEEP_JOBS`). Block
benches and the design review's runs: `benches/blocks.toml` and `benches/review.toml`
(doc/design_review.rst gives the commands and the recorded figures).

## Documents

- doc/datasheet.md: the datasheet, each figure marked model, schematic or extracted.
- doc/response_nominal.png, doc/thd_amplitude.png, doc/wakeup_waveform.png: its plots, drawn by
  doc/plots/*.py from the runs that `make typical` and `make sweep-amplitude` leave in build/
  (`make plots`).
- doc/design_review.rst: each finding of the design reviews, its failing case, severity, fix and
  the test or run that covers it; the recorded runs; CI's budget.
- doc/failures.md: each design failure with its cause and its fix.
- doc/kazeli_biquad_layout.png: the drawn core (layout/plot_layout.py writes it from the GDS).
- signoff/pending: every row and part not met yet, with its best figure.
