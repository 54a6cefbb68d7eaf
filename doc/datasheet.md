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
| INP, INN | analog input | Differential input, common mode VDDA/2, from 1 kohm or less a side |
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
| Source resistance, INP and INN, each side | | | 1 | kohm |
| ADC load, each output | | 1 | | pF |

## 4. Electrical characteristics

The following table gives the binding rows with their limits. Transistor figures come from the
CI run of section 11 (`signoff run signoff/kazeli.toml`, extracted core); the model's figures
come from the model bench of the same run. The biquad's phase margins are taken on the
extraction, each loop broken at the OTA's input gates or at its CMFB's sense gates (split ports
of the drawn core); the first-order section, not drawn, is taken on its schematic network.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_hot | Source, bench |
|---|---|---|---|---|---|---|
| Gain at 200 kHz, 1 Vppd | 0 +/- 0.25 dB | -0.088 | -0.055 | -0.105 | -0.117 | extracted, tone |
| THD at 200 kHz, 1 Vppd | <= -60 dBc | -72.70 | -67.90 | -67.13 | -78.03 | extracted, tone |
| Response at 1 MHz re 200 kHz | -2.45 +/- 0.4 dB | -2.303 | -2.336 | -2.319 | -2.270 | extracted, response |
| Response at 3 MHz re 200 kHz | <= -26 dB | -29.30 | -29.05 | -29.03 | -29.32 | extracted, response |
| Dynamic range, 1 MHz band (noise estimate) | >= 66 dB (stretch 70) | 73.9 | 74.6 | 72.0 | 73.0 | model, model |
| Model against transistors, 1 MHz | <= 0.3 dB | 0.049 | 0.001 | 0.004 | 0.079 | model and extracted, model |
| Supply current, enabled | <= 1.8 mA (tt) | 1.329 | | | | extracted, supply |
| Supply current, power-down, clock stopped | <= 2 uA | 0.0011 | 0.0003 | 0.0030 | 0.109 | extracted, powerdown |
| Wake-up to 1% of the settled output | <= 3 us (stretch 2) | 2.0 | 2.0 | 2.0 | 1.9 | extracted, wakeup |
| Settled output over a DC input | 0.95 to 1.05 | 0.988 | 0.991 | 0.986 | 0.986 | extracted, wakeup |
| Bias start-up from EN | <= 1000 ns | 246 | 361 | 292 | 204 | extracted, startup |
| DM phase margin, worst OTA and held state | >= 60 deg | 70.6 | 71.7 | 71.6 | 71.1 | extracted, stability |
| CM phase margin, worst OTA and held state | >= 45 deg | 55.6 | 58.7 | 57.5 | 52.1 | extracted, stability |

The DM margins are those of the biquad's OTAs in reset (the first-order section's worst is 83.4
deg), and the CM margins those of the biquad's output OTA in P2 (the section's worst is 53.3
deg at ff_hot). Under six fixed-seed mismatch samples at tt, the gain stays within -0.091 dB and
the THD at -72.01 dBc or below (extracted, tone), and the bias starts within 255 ns (extracted,
startup). Thirty samples at ss_hot and thirty at ss_cold, run outside CI with `make
mismatch-hot` and `make mismatch-cold` on commit 5f41f66, gave THD from -68.65 to -65.16 dBc
at ss_hot and from -70.07 to -65.03 dBc at ss_cold, and gain from -0.119 to -0.048 dB
(extracted, tone; doc/design_review.rst 2.24).

The enabled power at tt is 2.39 mW (1.329 mA from 1.8 V). Divided by the order N, the corner
f_c and the dynamic range DR as a power ratio, it gives a figure of merit P / (N f_c DR) =
2.39 mW / (3 x 1 MHz x 10^(73.86/10)) = 3.3e-17 J at tt (3.8e-17 J with the 1.541 mA of the
previous revision, DR 73.84 dB).

## 5. Frequency response

![Response against the quantized nominal](response_nominal.png)

The plot shows the response bench's three tones at tt (extracted core, `make typical` on commit
5f41f66) over the nominal
response of the quantized unit ratios (doc/plots/response_nominal.py). The transition band
lies above the nominal at every corner: the first-order section's unswitched K1 makes its
output X a continuous function of the input, which its OTA follows with a lag T, so the biquad
takes X(n) - T du/dt as P2E falls. The model bench measures T at each corner from a block run of
the section with the drawn core's X loading (benches/model/lag.sp) and carries it in the
model. The next table compares the model with the transistors at the response bench's
frequencies (model bench and response bench of the run of section 11).

| Corner | Lag T (ns) | 1 MHz, model | 1 MHz, extracted | 3 MHz, model | 3 MHz, extracted |
|---|---|---|---|---|---|
| tt | 2.02 | -2.346 | -2.303 | -29.32 | -29.30 |
| ss_cold | 2.26 | -2.336 | -2.336 | -29.18 | -29.05 |
| ss_hot | 2.55 | -2.321 | -2.319 | -29.02 | -29.03 |
| ff_hot | 1.97 | -2.349 | -2.270 | -29.35 | -29.32 |

## 6. Distortion and dynamic range

The model takes each OTA's distortion from its differential DC transfer over its whole output
range (benches/model/ota_dc.sp), so the OTA's clipping sets the model's 1% THD level. The
following plot gives the model's THD against input amplitude at tt, with the transistor sweep
of `make sweep-amplitude` (tt, extracted core, commit 5f41f66) beside it
(doc/plots/thd_amplitude.py). The transistors read -61.3 dBc at 1.7 Vppd, about 13 dB more
distortion than the model (-74.6 dBc), and 18 dB or more at 1.3 Vppd and below: the model
takes no switch, settling or common-mode distortion, so its THD at 1 Vppd is not a transistor
figure. With the 13.3 uA bias unit of the previous revision (commit 705a703) the transistors
read -64.9 dBc at 1.7 Vppd. With the
wider output stack the OTA clips later, and the model's 1% THD level at tt is 2.25 Vppd.

![THD against amplitude](thd_amplitude.png)

Integrator 1 swings about +/-0.35 V per side at 1 Vppd, so each OTA's open-loop gain there sets
most of the distortion. The following table gives the OTA's gain at zero swing and at
+/-0.35 V per side, and at +/-0.35 V with its common-mode reference 45 mV off either way, the
three-sigma common-mode error budgeted under mismatch (schematic OTA with its load, `signoff
sim benches/blocks.toml ota_ol --at cm_shift=-0.045,0,0.045` on commit 5f41f66).

| Corner | A0 | A at +/-0.35 V | A at +/-0.35 V, CM -45 / +45 mV | A at +/-0.45 V |
|---|---|---|---|---|
| tt | 70.5 dB | 69.1 dB | 69.2 / 68.8 dB | 67.0 dB |
| ss_cold | 69.4 dB | 67.5 dB | 67.5 / 67.1 dB | 63.9 dB |
| ss_hot | 68.9 dB | 64.7 dB | 64.0 / 62.9 dB | 51.8 dB |
| ff_hot | 70.9 dB | 69.7 dB | 69.8 / 69.4 dB | 68.4 dB |

The next table gives the model's THD contributors at 1 Vppd, each OTA's curve alone with the
others linear, and their sum in amplitude, with the 1% THD level (model bench).

| Corner | First-order OTA | Biquad OTA 1 | Biquad OTA 2 | Sum | 1% THD level |
|---|---|---|---|---|---|
| tt | -109.6 dBc | -98.1 dBc | -112.6 dBc | -94.9 dBc | 2.25 Vppd |
| ss_cold | -106.0 dBc | -94.8 dBc | -109.7 dBc | -91.5 dBc | 2.05 Vppd |
| ss_hot | -100.7 dBc | -88.1 dBc | -104.1 dBc | -85.2 dBc | 1.90 Vppd |
| ff_hot | -110.9 dBc | -100.3 dBc | -114.2 dBc | -96.8 dBc | 2.38 Vppd |

The output noise in the 1 MHz band is an estimate. kT/C is taken per switched capacitor, per
phase and per side from the charge equations, as a sampled white sequence shaped by its noise
transfer function. OTA noise is taken from .noise of each OTA in each held state of its loop,
integrated from 1 kHz to 10 GHz with noiseless DC paths, and folded the same way. The
following table gives the estimate and the dynamic range from the 1% THD level (model bench).

| Corner | kT/C (uVrms) | OTA (uVrms) | Total (uVrms) | Dynamic range (dB) |
|---|---|---|---|---|
| tt | 112.8 | 113.9 | 160.3 | 73.9 |
| ss_cold | 93.2 | 95.3 | 133.3 | 74.6 |
| ss_hot | 115.6 | 121.0 | 167.3 | 72.0 |
| ff_hot | 131.9 | 132.3 | 186.8 | 73.0 |

## 7. Wake-up and power-down

While EN is low, the bias, VCM and clock generator are off, every phase is low and the
integrators are held reset. IBIAS still sinks the reference current in power-down, so the
reference is to be switched off with EN where that current counts. EN rising starts the
sequence in the following table (the sequencer's RTL bench, EN rising 30 ns after a CLK edge).
The filter's output is within 1% of its settled value 1.9 to 2.0 us after EN (section 4).

| Event | CLK rising edge after EN | Time after EN |
|---|---|---|
| BIAS_EN high, bias and VCM start | none | 0 ns |
| CLK_EN high, clock generator runs | 2nd | 170 ns |
| INT_RST low, READY high | 4th | 370 ns |

![Wake-up waveform](wakeup_waveform.png)

The plot shows the wakeup bench at tt (extracted core, `make typical` on commit 5f41f66) with a
0.5 V differential DC input
(doc/plots/wakeup_waveform.py). At start-up the bias is kicked by two followers from VCP that
turn off once it runs, and VCM is driven for about 140 ns through a copy of its divider at about
eight times the current. The bias is then within 1% of its values 204 to 361 ns after EN
(startup bench, section 11) and VCM alone 30 to 64 ns after BIAS_EN (benches/vcm_dc.sp, no
filter load), before the release at 400 ns. The wake-up time is the release plus the filter's own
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
meets the 2 us stretch row at every corner and releases the integrators at least 39 ns after
the bias has settled (bias start-up 361 ns at ss_cold with the 11.4 uA bias unit, 358 ns with
13.3 uA and 326 ns before the output stack of section 6). A count of 1 releases them before the bias and the OTAs' common mode have
settled at ss_cold. With the present sequencer (a shift chain, N_RST = 2) the CI run of
section 11 reads 2.0, 2.0, 2.0 and 1.9 us at tt, ss_cold, ss_hot and ff_hot.

## 8. ADC interface

The ADC samples OUTP and OUTN as CLK rises. Its track switch must close no earlier than 5 ns
and no later than 15 ns after CLK falls, and open as CLK rises, so that it tracks in P2 only.
A track that starts in P1 kicks integrator 2's virtual ground while K3 is on it. The window's
late end was run at ss_hot: -2.330 dB at 1 MHz (extracted, response bench at tdtrk = 15 ns),
against -2.319 dB at the early end. A track closing 42 ns after CLK falls read -2.89 dB
(schematic, doc/design_review.rst 2.2).

## 9. Output offset

The output offset is not trimmed. Under six fixed-seed mismatch samples at tt it lies within
-23.7 to +26.2 mV (mean plus and minus three sigma, extracted, tone bench; -15.9 to +19.6 mV
with the 13.3 uA bias unit). Its nominal value, from the array's and buses' asymmetric coupling,
is 0.58 mV at tt (1.05 mV before the virtual grounds were shielded). It is reported and
gates nothing.

## 10. Layout and implementation

![The drawn biquad core](kazeli_biquad_layout.png)

The biquad core (two OTAs, their switches and the 84-unit array with a ring of dummies) is drawn
in Magic (layout/kazeli_biquad.tcl), 459.3 by 186.2 um. It is clean in DRC (KLayout and Magic)
and LVS (signoff/kazeli_biquad.toml). Each virtual ground is drawn as two ports, the network
side (G1A to G2B) and the OTA's input gate (I1A to I2B), and each CMFB's sense gates are ports
of their own (S1P to S2N); the level above joins them (spice/kazeli_top.spice), which lets the
stability bench break every loop on the extraction. A VSS line and empty tracks separate the
two integrators' virtual-ground wires, which couple by 3.3 fF or less (30 to 40 fF before), and
each virtual ground carries 326 to 334 fF of wiring. The first-order section, bias, VCM and clock generator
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

Open items are listed in signoff/pending: the common modes under mismatch against the design
budget and the core's own row, held on the schematic until the bias, VCM and clock generator of its bench are drawn.

## 11. Verification

The figures of sections 4 to 6 come from `.ci/run` on a clean clone on 2026-12-25 (commit
5f41f66, 2,605 s and 5,088 processor-seconds on 2 cores; 7070a03, the same design, read the
same figures in 728 s and 4,390 processor-seconds on 8 cores), which runs `signoff run` on
signoff/kazeli.toml (SIGNOFF PASS, 31 of 31 spec items) and signoff/kazeli_biquad.toml
(SIGNOFF OPEN on one item of signoff/pending). The drawn core is simulated as its C-only extraction with each device's
parallel fingers merged into one device (make extract), which signoff holds to the schematic
and to Magic's capacitance. The model bench
(benches/model/bench.py) runs at every corner: block runs through the corner's models and
netlists, the model, and one whole-filter run with 200 kHz and 1 MHz at 0.5 Vppd each. Four
planted faults are caught: the biquad's K1 phase swap (row dc_gain_tt, gain_dc -0.979), a unit
of an integrating capacitor left on the dummy net in the layout (LVS), the OTAs' PMOS output cascode
bias set high (row thd_ss_hot, -44.58 dBc at ss_hot; with the 13.3 uA bias unit it took the
model's A0 from 68.7 to 47.0 dB) and the sequencer's reset one cycle short (row seq_bench). The
stability bench (benches/stability.sp) holds P1, P2 and reset in turn and breaks each loop on
the extraction; with the drawn core at ff_hot it needs gmin at 1e-10 S to find the held
operating points.
