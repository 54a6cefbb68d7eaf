# Kazeli datasheet

Switched-capacitor channel filter for a low-power receiver's baseband, SKY130

## 1. Description

Kazeli is a hard-macro, fully differential, third-order Butterworth low-pass filter with a
1 MHz corner and unity gain, clocked at 10 MHz. A first-order bilinear section drives a low-Q
Fleischer-Laker biquad. Every capacitor is a whole number of one 200 fF cap_mim_m3_1 unit, an
eighth of the integrating capacitor, and the unit ratios set the nominal response at 1 MHz to
-2.44 dB relative to 200 kHz. The three OTAs are folded cascodes with a differential-difference
common-mode feedback, and every switch is a low-threshold transmission gate. A cascoded-mirror
bias, a VCM generator and a two-phase non-overlapping clock generator complete the analog part.
A wake-up sequencer on sky130_fd_sc_hd cells powers the filter up from EN and raises READY once
the integrators are released. The output drives the receiver's ADC, a 1 pF sampling capacitor
on each side.

Every figure below states its source: "model" (the Python model in model/, with its
parameters from block simulations at the same corner), "schematic" (ngspice on the schematic
netlists) or "extracted" (the whole filter with the drawn biquad core's C-only extraction and
every other block as its schematic). Each names the run that made it. Noise figures are an
estimate from .noise and the charge equations, since ngspice has no periodic noise analysis.

## 2. Ports

The macro's ports are given in the following table.

| Port | Direction | Function |
|---|---|---|
| VDDA | supply | Analog supply, 1.62 to 1.98 V |
| VDDD | supply | Sequencer supply, at the level of VDDA |
| VSS | supply | Ground |
| INP, INN | analog input | Differential input, common mode VDDA/2 |
| OUTP, OUTN | analog output | Differential output to the ADC, common mode VDDA/2 |
| VCM | analog output | Common-mode reference, VDDA/2 |
| CLK | digital input | Clock, 10 MHz |
| EN | digital input | Enable, active high, asynchronous |
| IBIAS | analog input | Reference current, 10 uA into the pin |
| READY | digital output | Output valid |

EN is also the macro's reset. It must be held low while VDDD ramps and for at least one CLK
period after VDDD is within its range, because the sequencer's flops are cleared only while EN
is low. With EN high as VDDD ramps, the sequencer starts in an undefined state: it reaches the
ready state within four CLK edges, but READY can rise without the integrators having been
reset, so READY is not valid.

## 3. Operating conditions

The filter is specified over the conditions in the following table. Sign-off runs them as four
corners: tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V,
85 C), the slow corners with high resistance and capacitance and the fast corner with low.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| CLK frequency | | 10 | | MHz |
| IBIAS | | 10 | | uA |
| ADC load, each output | | 1 | | pF |

## 4. Electrical characteristics

The following table gives the binding rows with their limits. Transistor figures come from the
CI run of section 11 (`signoff run signoff/kazeli.toml`, extracted core); the model's figures
come from the model bench of the same run. Phase margins are taken on the schematic network
with estimated wire loads, because the flat extraction does not keep the loop-breaking points.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_hot | Source, bench |
|---|---|---|---|---|---|---|
| Gain at 200 kHz, 1 Vppd | 0 +/- 0.25 dB | -0.090 | -0.049 | -0.095 | -0.120 | extracted, tone |
| THD at 200 kHz, 1 Vppd | <= -60 dBc | -71.82 | -67.42 | -62.72 | -77.77 | extracted, tone |
| Response at 1 MHz re 200 kHz | -2.45 +/- 0.4 dB | -2.319 | -2.351 | -2.327 | -2.287 | extracted, response |
| Response at 3 MHz re 200 kHz | <= -26 dB | -29.44 | -29.16 | -29.12 | -29.47 | extracted, response |
| Dynamic range, 1 MHz band (noise estimate) | >= 66 dB (stretch 70) | 73.0 | 73.3 | 70.5 | 72.6 | model, model |
| Model against transistors, 1 MHz | <= 0.3 dB | 0.048 | 0.001 | 0.014 | 0.077 | model and extracted, model |
| Supply current, enabled | <= 1.8 mA (tt) | 1.513 | | | | extracted, supply |
| Supply current, power-down, clock stopped | <= 2 uA | 0.0011 | 0.0003 | 0.0029 | 0.108 | extracted, powerdown |
| Wake-up to 1% of the settled output | <= 3 us (stretch 2) | 1.9 | 2.0 | 2.0 | 1.9 | extracted, wakeup |
| Settled output over a DC input | 0.95 to 1.05 | 0.989 | 0.993 | 0.987 | 0.987 | extracted, wakeup |
| Bias start-up from EN | <= 1000 ns | 227 | 326 | 223 | 142 | extracted, startup |
| Phase margin, worst OTA and held state | >= 60 deg | 74.8 | 77.8 | 77.5 | 75.1 | schematic, stability |
| CM phase margin, worst OTA and held state | >= 45 deg | 59.8 | 61.8 | 61.1 | 57.5 | schematic, stability |

Under six fixed-seed mismatch samples at tt, the gain stays within -0.094 dB and the THD at
-71.88 dBc or below (extracted, tone), and the bias starts within 238 ns (extracted, startup). Thirty samples at ss_hot, run outside CI with `make
mismatch-hot`, gave THD from -63.43 to -56.42 dBc, with 5 samples above -60 dBc (section 10).

## 5. Frequency response

![Response against the quantized nominal](response_nominal.png)

The plot shows the response bench's three tones at tt (extracted core) over the nominal
response of the quantized unit ratios (doc/plots/response_nominal.py). The transition band
lies above the nominal at every corner: the first-order section's unswitched K1 makes its
output X a continuous function of the input, which its OTA follows with a lag T, so the biquad
takes X(n) - T du/dt as P2E falls. The model bench measures T at each corner from a block run of
the section with the drawn core's X loading (benches/model/lag.sp) and carries it in the
model. The next table compares the model with the transistors at the response bench's
frequencies (model bench and response bench of the run of section 11).

| Corner | Lag T (ns) | 1 MHz, model | 1 MHz, extracted | 3 MHz, model | 3 MHz, extracted |
|---|---|---|---|---|---|
| tt | 1.77 | -2.361 | -2.319 | -29.47 | -29.44 |
| ss_cold | 2.05 | -2.350 | -2.351 | -29.31 | -29.16 |
| ss_hot | 2.28 | -2.339 | -2.327 | -29.17 | -29.12 |
| ff_hot | 1.71 | -2.364 | -2.287 | -29.50 | -29.47 |

## 6. Distortion and dynamic range

The model takes each OTA's distortion from its differential DC transfer over its whole output
range (benches/model/ota_dc.sp), so the OTA's clipping sets the model's 1% THD level. The
following plot gives the model's THD against input amplitude at tt, with the transistor sweep
of `make sweep-amplitude` (tt, extracted core) beside it (doc/plots/thd_amplitude.py). The model
follows the transistors from 1.5 Vppd upward, where clipping dominates. Below 1.3 Vppd the
transistors read 5 to 25 dB more distortion than the model, which takes no switch, settling
or common-mode distortion, so the model's THD at 1 Vppd is not a transistor figure.

![THD against amplitude](thd_amplitude.png)

The next table gives the model's THD contributors at 1 Vppd, each OTA's curve alone with the
others linear, and their sum in amplitude, with the 1% THD level (model bench).

| Corner | First-order OTA | Biquad OTA 1 | Biquad OTA 2 | Sum | 1% THD level |
|---|---|---|---|---|---|
| tt | -99.4 dBc | -87.3 dBc | -102.5 dBc | -84.2 dBc | 2.06 Vppd |
| ss_cold | -96.8 dBc | -84.4 dBc | -100.1 dBc | -81.4 dBc | 1.78 Vppd |
| ss_hot | -85.7 dBc | -67.4 dBc | -88.7 dBc | -65.8 dBc | 1.64 Vppd |
| ff_hot | -101.5 dBc | -89.9 dBc | -104.8 dBc | -86.8 dBc | 2.30 Vppd |

The output noise in the 1 MHz band is an estimate. kT/C is taken per switched capacitor, per
phase and per side from the charge equations, as a sampled white sequence shaped by its noise
transfer function. OTA noise is taken from .noise of each OTA in each held state of its loop,
integrated from 1 kHz to 10 GHz with noiseless DC paths, and folded the same way. The
following table gives the estimate and the dynamic range from the 1% THD level (model bench).

| Corner | kT/C (uVrms) | OTA (uVrms) | Total (uVrms) | Dynamic range (dB) |
|---|---|---|---|---|
| tt | 112.8 | 116.9 | 162.4 | 73.0 |
| ss_cold | 93.2 | 97.2 | 134.6 | 73.3 |
| ss_hot | 115.5 | 125.3 | 170.4 | 70.5 |
| ff_hot | 131.8 | 135.9 | 189.3 | 72.6 |

## 7. Wake-up and power-down

While EN is low, the bias, VCM and clock generator are off, every phase is low and the
integrators are held reset. EN rising starts the sequence in the following table (the
sequencer's RTL bench, EN rising 30 ns after a CLK edge). The filter's output is within 1% of
its settled value 1.9 to 2.0 us after EN (section 4).

| Event | CLK rising edge after EN | Time after EN |
|---|---|---|
| BIAS_EN high, bias and VCM start | none | 0 ns |
| CLK_EN high, clock generator runs | 2nd | 170 ns |
| INT_RST low, READY high | 4th | 370 ns |

![Wake-up waveform](wakeup_waveform.png)

The plot shows the wakeup bench at tt (extracted core) with a 0.5 V differential DC input
(doc/plots/wakeup_waveform.py). At start-up the bias is kicked by two followers from VCP that
turn off once it runs, and VCM is driven for about 140 ns through a copy of its divider at about
eight times the current. Bias and VCM are then within 1% of their values 142 to 315 ns and 59 to
116 ns after EN, well before the release. The wake-up time is the release plus the filter's own
15 samples. The following table gives it for each reset count (N_RST in rtl/kazeli_seq.sv),
each run once on the sequencer's first design (a counter) with the bias kicks in place. The
product uses N_RST = 2.

| N_RST | READY after EN (wakeup bench) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| 4 | 600 ns | 2.1 us | 2.2 us | 2.2 us | 2.1 us |
| 3 | 500 ns | 2.0 us | 2.1 us | 2.1 us | 2.0 us |
| 2 | 400 ns | 2.0 us | 2.0 us | 2.0 us | 1.9 us |
| 1 | 300 ns | 1.8 us | 1.9 us | 1.8 us | 1.8 us |

The settled output over the DC input is the same for every count within 5e-5. A count of 2
meets the 2 us stretch row at every corner and releases the integrators at least 74 ns after
the bias has settled. A count of 1 releases them before the bias and the OTAs' common mode have
settled at ss_cold. With the present sequencer (a shift chain, N_RST = 2) the CI run of
section 11 reads 1.9, 2.0, 2.0 and 1.9 us at tt, ss_cold, ss_hot and ff_hot.

## 8. ADC interface

The ADC samples OUTP and OUTN as CLK rises. Its track switch must close no earlier than 5 ns
and no later than 15 ns after CLK falls, and open as CLK rises, so that it tracks in P2 only.
A track that starts in P1 kicks integrator 2's virtual ground while K3 is on it. The window's
late end was run at ss_hot: -2.334 dB at 1 MHz (extracted, response bench at tdtrk = 15 ns),
against -2.327 dB at the early end. A track closing 42 ns after CLK falls read -2.89 dB
(schematic, doc/design_review.rst 2.2).

## 9. Output offset

The output offset is not trimmed. Under six fixed-seed mismatch samples at tt it lies within
-22.3 to +23.2 mV (mean plus and minus three sigma, extracted, tone bench). It is reported and
gates nothing.

## 10. Layout and implementation

![The drawn biquad core](kazeli_biquad_layout.png)

The biquad core (two OTAs, their switches and the 84-unit array with a ring of dummies) is drawn
in Magic (layout/kazeli_biquad.tcl), 451.3 by 182.2 um. It is clean in DRC (KLayout and Magic)
and LVS (signoff/kazeli_biquad.toml). The first-order section, bias, VCM and clock generator
are schematics.

The sequencer was placed and routed with the kit's stock OpenROAD flow (flow/run.sh) on a 60 by
60 um die. The following table gives the flow's figures after routing (seq_flow in the CI run
of section 11), timed at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5% derate.

| Figure | Value |
|---|---|
| Worst setup slack, 10 MHz clock (slow corner) | 77.82 ns |
| Worst hold slack (fast corner) | 0.291 ns |
| Route DRC and antenna violations | 0 |
| Logic cells after synthesis | 6 (four dfrtp_1 flops, an inverter, a buffer) |

The sequencer's self-checking bench compares it with a reference model of its sequence, cycle
by cycle, on the RTL and on the gate-level netlist (3671 comparisons each, no mismatch). The
reset test finds no unknown output after power-up with EN low, with the clock stopped or
running. On the kit's transistor cells with VDDD ramped over 10 us and EN low until 130 ns
after the ramp (benches/seq_power.sp), the outputs follow the sequence at every corner, with
CLK_EN 170 ns and READY 370 ns after EN. With EN tied to VDDD instead, READY rose during the
ramp, at VDDD of 0.56 to 1.03 V, which is why EN must be low at power-up.

Open items are listed in signoff/pending: THD under mismatch at ss_hot, the drawn core's
integrator 1 overshoot in reset at ss_cold (11.8%), and the core's own row, held on the
schematic until the bias, VCM and clock generator of its bench are drawn.

## 11. Verification

The figures of sections 4 to 6 come from `.ci/run` on a clean clone on 2026-12-25 (commit
d3cdc31, 751 s and 4,292 processor-seconds on 8 cores), which runs `signoff run` on
signoff/kazeli.toml (SIGNOFF PASS) and signoff/kazeli_biquad.toml (SIGNOFF OPEN on one item of
signoff/pending). The drawn core is simulated as its C-only extraction with each device's
parallel fingers merged into one device (make extract), which signoff holds to the schematic
and to Magic's capacitance. The model bench
(benches/model/bench.py) runs at every corner: block runs through the corner's models and
netlists, the model, and one whole-filter run with 200 kHz and 1 MHz at 0.5 Vppd each. Four
planted faults are caught: the biquad's K1 phase swap (row dc_gain_tt, gain_dc -0.983), a unit
of an integrating capacitor left on the dummy net in the layout (LVS), the OTAs' output cascode
bias set low (row dr_ss_hot, 57.6 dB) and the sequencer's reset one cycle short (row
seq_bench, 684 failures).
