# Design failures

Each failure met while building Kazeli: what failed, its cause, its fix. Figures name the run
that showed them; all are schematic runs (no layout exists yet).

## OTA: low-threshold PMOS cascodes gave too little gain
- Failed: kazeli_ota with pfet_01v8_lvt cascodes reached A0 of about 58 dB (benches/ota_ol.sp,
  `signoff sim benches/blocks.toml ota_ol --corner tt`), against 66 dB at ss_cold.
- Cause: the lvt PMOS has about a fifth of the standard device's gm/gds at these lengths.
- Fix: standard pfet_01v8 cascodes, 8 fingers for a Vdsat near 0.13 V, and longer folding sources:
  A0 about 69 to 70 dB.

## Bias: the IBIAS pin and the VBN diode as one net
- Failed: netlisting kazeli_bias with the IBIAS pin drawn straight onto the reference diode,
  whose node is also labelled VBN, gave one net with two names.
- Fix: the pin reaches the diode node VBN through RB1, about 1.2 kohm of res_high_po (12 mV at
  10 uA), which also keeps the pad's capacitance off the bias line.

## Bias: mirror ratio error from unequal fingers
- Failed: OTA current sources built with other finger widths than the bias unit carried more
  or less than their unit counts.
- Cause: the kit's models depend on finger width beyond W/L (narrow-width effects).
- Fix: every mirror is built of equal fingers of the bias unit.

## OTA: phase margin in the reset state
- Failed: in reset with every phase switch open, each OTA is a follower on about 0.5 pF and
  the phase margin without compensation fell well below 60 degrees (benches/ota_pm.sp).
- Cause: crossover near the folding pole (design review R7).
- Fix: 0.4 pF MIM compensation per output, which costs about 11% of the P2 time constant.

## Stability bench: phase wrapping
- Failed: the stability bench printed phase margins above 180 degrees for some loops.
- Cause: ngspice's phase is not unwrapped; the margin was read off a wrapped phase.
- Fix: the margin is normalised modulo 360 degrees and the low-frequency phase is checked
  first (benches/stability.sp).

## Sequencer synthesis: the Liberty file as a design
- Failed: Yosys read the kit's Liberty file as cells to synthesise.
- Fix: `read_liberty -lib` (rtl/synth.tcl).

## Benches: parameters and comparisons inside .control
- Failed: startup and supply gave no figure: `meas ... WHEN v(en)={vddd/2}` is not expanded
  inside .control ("RHS vddd/2 invalid"), and `let a = b > c` redirects output instead of
  comparing.
- Fix: the threshold is half the measured level of the signal itself; comparisons in `let` use
  gt and lt.

## Bench ADC: gain error from the track switch's charge injection
- Failed: tone and response at tt read a gain of +0.195 dB at 200 kHz against a nominal
  +0.018 dB (`signoff sim signoff/kazeli.toml response --corner tt`, first run).
- Cause: the bench ADC held its sample on a plain top-plate switch whose lvt PMOS (20/0.35)
  has about five times the NMOS's channel charge; half of it lands on the 1 pF hold capacitor
  and follows the signal: the held value jumped by 3.3% of the output as the switch opened,
  while the filter's own output had settled.
- Fix: the bench ADC samples on its bottom plate, as an SC ADC front end does: the bottom-plate
  switch at vdd/2 opens 1 ns before the track switch and the sample is the voltage across the
  hold capacitor (benches/kazeli_tb.spice). The kick on the filter's output is unchanged.

## Whole-filter startup bench measured clock ripple
- Failed: startup at tt read 1955 ns (limit 1000), the mismatch samples 456 to 1959 ns.
- Cause: the deck ran the clock; after READY the switching filter moves the bias lines by more
  than 1% of their value each period, so the 1% band measured ripple, not start-up.
- Fix: the deck holds CLK, so BIAS_EN rises with EN and CLK_EN never does: the bias starts
  into OTAs held in reset (design review R7's state), with no ripple.

## Clock generator and VCM: power-down leakage at ff_hot
- Failed: powerdown at ff_hot read 4.14 uA against 2 uA (`signoff run` on a configuration with
  the powerdown bench alone; a copy of kazeli_top with an ammeter in each block's VDDA gave
  3.75 uA in kazeli_clkgen and 0.28 uA in kazeli_vcm).
- Cause: a standard pfet_01v8 of L 0.15 leaks about 52 nA/um when off at ff_hot (a one-device
  operating point); the clock generator's PMOS (195 um) and the VCM divider's top switch sit
  off across the full supply in power-down. pfet_01v8_hvt leaks 0.07 nA/um and drives about
  65% as much at ss_cold.
- Fix: every PMOS of kazeli_clkgen is pfet_01v8_hvt at 1.5 times the width, and the VCM top
  switch is hvt 12/0.15: 0.108 uA at ff_hot. The clock generator's non-overlap gap at ss_cold
  is then 3.99 to 4.07 ns, just over the plan's 4 ns budget (clkgen_phases; not a locked row).

## OTA: DDA common-mode feedback out of range at the signal peaks
- Failed: THD at tt read -53.6 dBc (tone, first-cut OTA); a probe run showed biquad integrator
  1's output common mode moving by 0.12 V at twice the signal frequency and H3 of V1 at -56 dBc;
  ota_ol at ss_cold gave 52.2 dB at +/-0.35 V per side against 63 dB.
- Cause: the DDA sense pairs (lvt 4/0.5 in weak inversion, 10 uA a pair) steer fully at about
  +/-0.1 V, so the CMFB loses its common-mode gain at the peaks and rectifies the swing into a
  CM shift; one output then runs into the PMOS cascode's headroom.
- Fix: degenerated DDA pairs (split tails, 100 kohm res_high_po between the sources), linear to
  +/-0.45 V per side; see the next notes for the devices and the second stage. THD at tt
  -60.6 dBc and ss_cold ota_ol 64.7 / 56.1 dB at +/-0.35 / +/-0.45 V.

## OTA: lvt DDA sense devices have no headroom when degenerated
- Failed: with lvt sense devices (Vgs 0.58 V at tt, 0.64 V at ss_cold at 5 uA) the source of
  a degenerated pair would sit below its current sink from about -0.25 V of swing.
- Fix: native nfet_05v0_nvt 10/0.9 sense devices (Vgs 0.06 to 0.4 V).

## OTA: native DDA into a standard PMOS diode
- Failed: the reference devices went into triode: CM offset -161 mV at ss_cold, -32 mV at tt.
- Cause: the diode node sat at 0.36 V at ss_cold (standard pfet Vsg 1.26 V).
- Fix: the DDA drains fold into PMOS sources and cascodes. A resistor in series with the diode
  as a level shift was tried first; it shifted the wrong way (-381 mV) and was dropped.

## OTA: one-stage CMFB, static CM error
- Failed: with an lvt PMOS diode and lvt CMFB share, A0 fell to 65.3 dB at ss_cold and the static
  CM error was -74 to +97 mV over the corners.
- Cause: a one-stage CMFB leaves the folding currents' ratio error times about 0.6 V as CM error;
  the PMOS units were +8.6% at ff_hot and the DDA sinks +8%.
- Fix: a two-stage CMFB: a cascoded NMOS mirror turns the DDA's difference into a high-gain node
  CMC, which drives an 80 uA share of the folding current; the 0.4 pF compensation capacitors go
  from each output to CMC (Miller for the CM loop). DC output CM within -3.3 to +0.9 mV of VCM
  over +/-0.45 V at the four corners (ota_ol sweep).

## Stability bench: the low-frequency sign check rejected the two-stage CM loop
- Failed: the check required the loop phase at 1 kHz within 60 degrees of zero; the two-stage
  CMFB's dominant pole near 400 Hz puts it at -65 to -80 degrees.
- Fix: the limit is 120 degrees (a positive-feedback loop reads near 180), with the reason in
  benches/stability.sp.

## OTA: the slewing side's folding node collapsed
- Failed: integrator 2's P2 residual at 45 ns was 0.23% at tt (settle_p2).
- Cause: 160 uA of tail against 130 uA of folding current: the folding node fell to 0.33 V and
  recovered late.
- Fix: 140 uA folding current a side and wider NMOS cascodes: 0.15% at tt.

## Bench ADC: its own third harmonic
- Failed: with the improved OTA, THD at tt read -60.6 dBc while the filter's output sampled
  1.5 ns before CLK rises had H3 at -69.6 dBc; the bench ADC alone on an ideal 1 Vppd 200 kHz
  sine read H3 at -63.7 dBc (20/0.15 bottom-plate switch).
- Cause: once the bottom plate floats, the track switch's signal-dependent charge injection
  reaches the sample in proportion to the bottom node's parasitic capacitance, which the large
  bottom-plate switch set. A slower gate edge on that switch changed nothing (-63.6 dBc).
- First fix failed: a 2/0.15 switch gave -66.8 dBc at tt in the whole filter but did not settle
  the 1 pF kick at ss_cold (gain -1.54 dB, THD -28 dBc; the ADC alone -28.6 dBc).
- Fix: 8/0.15: the ADC alone reads -69.7 dBc at tt, -70.9 at ss_cold, -71.8 at ss_hot
  (benches/kazeli_tb.spice; dev runs of the ADC on an ideal sine).

## Powerdown figure below the unit's resolution
- Failed: signoff judged ipd_ua = 0.00028 at ss_cold "not printed in uA" and left the row
  unmeasured.
- Fix: the leakage really is a fraction of a nA there: the bench declares
  `as_printed = ["ipd_ua"]` (signoff/kazeli.toml).

## Tool traps met
- Plain ngspice without signoff's start-up file (`ngbehavior=hsa`) gave another operating point
  for the OTA (a_035 63.6 against 39.3 dB): hand runs take signoff's start-up file.
- `let adcp = v(adcp) - v(xtb.botp)` replaces the node's vector: a later `v(adcp)` is the difference.
- Two `signoff sim` runs of one bench at once are refused unless each has its own `--out`.

## Core layout: the OTA's VSS rail shorted the bottom drain columns
- Failed: the first LVS of the drawn OTA (`signoff extract` on a configuration of the OTA alone)
  did not match: a 1.6 um metal-1 VSS rail reached the drain contacts of the bottom device row.
- Fix: a 1.2 um rail; the OTA then matched and its DRC was clean in Magic and KLayout.

## Core layout: implant spacing and MiM rules in the OTA
- Failed: KLayout reported psdm.1 (0.375 against 0.38 um) between the input pair rows, and
  Magic's MiM rules (no via2 under the capacitor, 1.34 um from the plate to unrelated metal 3)
  blocked the first bias-line routes past the compensation capacitors.
- Fix: wider gaps between the pair rows; VCP and VBP routed around the capacitors, the CMC gate
  line through a metal-3 tab beside the plate.

## Core layout: generic poly resistors do not match res_high_po
- Failed: one version of the OTA drew its 100 kohm DDA resistors as res_generic_po, and the
  core's LVS failed inside the OTA.
- Fix: ten 10 um res_high_po_0p35 segments in series a resistor, which LVS merges to L = 100.

## Core bench: a string compared as a vector
- Failed: `signoff sim signoff/kazeli_biquad.toml core --corner tt --schematic` gave no
  figure: `if $st = rst` in .control takes rst as a vector name, so every held-state measure
  ran with undefined times.
- Fix: numeric loops with the state's name in a string variable (`set state = rst`), and
  `echo "ov_{$out}_{$state}_pct = ..."` for the figure names.

## Core bench: too few samples after the release
- Failed: the 1 MHz run of the core's bench ended at 6 us, and measure.py found 59 samples where
  the window needs 60 (release at 1.0 us, 40 samples skipped, 10 in the window).
- Fix: the 1 MHz run ends at 6.2 us and the 200 kHz run at 10.4 us.

## measure.py: the first edges have no track
- Failed: the check that a track-end sample finds the ADC still tracking refused every run,
  since the first CLK rise comes before the ADC's first track.
- Fix: edges before the ADC's first track are dropped, and every later one must find the track
  closed (tests/test_measure.py, test_track_end_refused_after_track_opens).

## Extracted core: THD at ss_hot above its limit
- Failed: `signoff sim signoff/kazeli.toml tone --corner ss_hot --samples 0` with the extracted
  core read thd_db -58.86 dBc (limit -60), where the schematic core had read -63.44. The same
  extraction with its capacitors removed (its devices alone, fingers and junction areas as
  drawn) read -63.72, so the wiring capacitance is the cause: about 360 fF on each virtual
  ground, 30 to 40 fF of it between the two integrators' virtual grounds, and 9.6 fF across
  each unit. It slows every loop's settling at the corner with the least gm.
- Fix: the bias reference diode narrowed from 4 to 3 um, which raises every OTA current by a
  third: -62.71 dBc at ss_hot on the extracted core. The virtual-ground coupling stays in the
  layout (doc/design_review.rst, C1).

## Core bench: the held ADC stopped the run at ss_cold
- Failed: `signoff sim signoff/kazeli_biquad.toml core --corner ss_cold` ended with "timestep
  too small" at the bench ADC's bottom-plate source (v.xadc.vbtk) in the held P1 state, first
  with the ADC clocked and then with it held in track by equal pulse levels.
- Cause: the held ADC's pulse sources still set breakpoints every 100 ns in a state where the
  filter's clock stands still.
- Fix: with track = 1 the ADC's edges move 1 s out, past the run's end; the core bench then ran
  at ss_cold (core.resp_1m_db +0.255 dB with 10 uA units).

## Block benches: V1 moved to the core's ports
- Failed: settle_p2 ("no such vector as v1d") and the first-order lag bench ("too few
  parameters for subcircuit kazeli_biquad") after V1P and V1N became ports of kazeli_biquad.
- Fix: both decks connect and save V1P and V1N at the core's ports.

## Model bench: a loop's bandwidth from .ac
- Failed: benches/model/loop.sp measured each held loop's bandwidth as the 3 dB point of its
  closed-loop response; in the first-order section's P1 state the response never fell 3 dB
  (`signoff sim signoff/kazeli.toml model --corner tt`: "out of interval").
- Cause: with a light output load, the input capacitor, the virtual ground and the feedback
  capacitor pass the input straight to the output at high frequency (0.84 of the DC gain).
- Fix: the loop's time constant is taken from a small step's residual (1e-2 to 1e-4), and
  the bandwidth check of the noise integration uses 1/(2 pi tau).

## Model bench: no step in a state without an input capacitor
- Failed: biquad OTA 1 in P2 has no input capacitor on its virtual ground; the 1 fF test
  input and a 10 mV step gave 6 uV at the output, and the bench refused it.
- Fix: each state's step is scaled so that the output moves 5 mV.

## DR fault: the PMOS cascode bias
- Failed: a fault that set VCP low (its diode 0.5/8 um instead of 4/2 um) did not move dr_db
  at ss_cold (73.33 dB either way).
- Cause: VCP is 0.1 V above ground at ss_cold already; the swing is not limited there.
- Fix: the fault sets the NMOS cascode bias VCN low instead (doc/design_review.rst, 2.15).

## CI over its budget with the model bench
- Failed: `.ci/run` on a clean clone took 3885 s on 8 cores (commit fa30dc8), and 2265 s for
  ab36df0 with the same figures, against an aim of about 25 minutes; every row and fault passed.
- Cause: the model bench and the DR fault add eight whole-filter runs of 7.8 us; in the
  fa30dc8 run, runs also took about twice as long as in the 1392 s run (the unchanged core
  configuration: 924 s against 442 s, and 410 s in the ab36df0 run).
- Fix: none yet. A 5 ns time step bound and Gear integration were tried on the tone deck and
  not taken (doc/design_review.rst, section 3); open in signoff/pending (ci_time).

## Bias start-up kick: VCM bound the whole filter
- Failed: with the VBN and VCN kick in kazeli_bias, the block bench read 197 ns at tt, but the
  whole filter's startup deck, run by hand at tt with that netlist, read 318 ns against 388 ns.
- Cause: VCM was within 1% only 451 ns after EN (25 kohm against its decoupling, tau about
  88 ns). The OTAs' outputs follow VCM in reset and drag the bias lines through their
  gate-drain capacitance while it settles.
- Fix: the VCM kick in kazeli_vcm: 211 ns at tt.

## VCM kick: a step as the kick divider opened
- Failed: the first kick divider, switched at both rails with its mid-point tied to VCM, left
  VCM 4.6 mV (0.5%) low as it opened, and the main divider took it back with its 88 ns time
  constant (startup deck at tt, run by hand).
- Cause: the two rail switches open one inverter delay apart, and the one still closed draws
  the kick current from VCM alone meanwhile.
- Fix: an lvt switch MKM between the kick divider and VCM opens one inverter before the rail
  switches: VCM now moves by about 1 mV as the kick ends.

## VCM kick: switches beside VCM set the wrong level
- Failed: with the switches moved beside VCM (two lvt NMOS, the strips going to the rails), the
  kick held VCM at 0.889 V against 0.901 V settled (tt).
- Cause: each switch has about 1 kohm at mid-rail, and the lower one, whose source sits at the
  lower strip's end, has the larger gate drive and so the lower resistance.
- Fix: switches at the rails in a copy of the main divider at about eight times its current, with
  nearly the same ratio of switch to strip resistance (0.9025 V against 0.9011 V), and MKM alone beside VCM.

## Bias start-up kick: VBP pulled down with VBN
- Failed: a third kick path from VBP into VBN, gated by VCP, made the start-up slower (237 ns at
  tt against 211 ns), and the startup deck ended at 1.458 mA of VDDA current against 1.399 mA
  without it.
- Fix: not taken; the current difference was not investigated further.

## Bias start-up kick: ss_cold stays the slowest corner
- Failed: with the kicks, the whole filter starts in 315 ns at ss_cold (326 ns in the worst of
  six mismatch samples), against 142 to 223 ns at the other corners.
- Cause: at 1.62 V and -40 C the VCP follower lifts VCN to about 0.7 V only and lets go of it
  as VCP falls, before VBP is low enough for MB6 to feed VCN. The reference cascode MB2 then
  starves and IBIAS charges VBN 11% past its value. Beyond that, the OTAs' common mode in reset,
  slewed by their CMFB, takes about 240 ns at ss_cold even with the bias lines held at their
  final values for the first 60 ns (a diagnostic deck).
- Fix: none taken. Kick devices of 8/0.5 and of L 0.15 gave 298 and 289 ns, hand runs at
  ss_cold. The reset count of 2 leaves 74 ns between this start-up and the release
  (doc/design_review.rst, 2.17).

## CI over a 2-core machine's limit
- Failed: one `.ci/run` of d2d574c cost 11,036 processor-seconds on 8 cores, and 155 minutes
  under `taskset -c 0,1`, against 120.
- Cause: every whole-filter run simulated the drawn core finger by finger (402 MOS against 154
  in the schematic) and the sequencer as 231 kit transistors, 40% of each run's time; the K1 and
  VCN faults reran a wake-up and a model bench at all four corners.
- Fix: the core simulated with parallel fingers merged (make extract), the sequencer as a shift
  chain of 121 kit transistors, the two faults aimed at one-corner rows, the runs ending 0.2 us
  earlier (doc/design_review.rst, 2.19 and section 3).

## Device bypass in ngspice: THD misread
- Failed: `option bypass=1` in the tone deck cut the run at tt from 164 to 135 s and read THD
  -62.9 dBc against -71.9 dBc.
- Cause: not investigated. Bypass reuses a device's last evaluation while its voltages move
  less than the tolerances, which is the likely error at harmonics 70 dB below a 0.5 V tone.
- Fix: not used.

## Sequencer: READY held high with the integrators in reset
- Failed: with EN high from power-up, a forced Icarus start of the first sequencer with READY
  high and the count short stayed there for 20 edges, and on kit transistors with EN tied to
  VDDD READY rose during the supply ramp.
- Cause: READY and INT_RST were separate flops set only at the count's end, and the counter
  stopped once READY was high, so an unknown start could keep both high.
- Fix: EN is the macro's reset, low while VDDD ramps (datasheet, section 2; row seq_power); the
  sequencer is a shift chain with INT_RST as READY inverted, which flushes any start within
  N_RST + 2 edges.

## Sequencer power-up deck refused by the sign-off
- Failed: the first clean-clone CI with benches/seq_power.sp ended SIGNOFF FAIL: signoff run
  refused the deck, which never uses {vdd}, though signoff sim had run it at every corner.
- Cause: the deck powers the sequencer from VDDD alone, and a row whose deck does not use the
  corner's vdd must say why.
- Fix: the row seq_power gives that reason; the next CI passed.

## OTA headroom: wider PMOS cascodes alone gained nothing at ss_hot
- Failed: kazeli_ota with its PMOS cascodes M8/M9 doubled (96/0.5) read a_035_db 47.6 at
  ss_hot against 47.8 dB before (benches/ota_ol.sp, OTA bench at ss_hot).
- Cause: the cascode's lower Vsg moved the folding nodes down with it (1.32 to 1.27 V), so the
  cascode still left saturation with the output at VCM + 0.35 V; the NMOS cascodes on the other
  side sat at the same knee (0.135 V across M11 against a 0.17 V Vdsat).
- Fix: every device of the output stack at about half the current density (PMOS unit 18/0.75,
  cascodes 144/0.5 and 96/1), with VCP raised by its diode (MB9 10/2) and VCN lowered (MB7 2/2)
  to centre the stack: a_035_db 63.3 dB at ss_hot.

## Bias: a lower VCN raised every OTA current
- Failed: VCN lowered by a wider diode MB7 (2/2) cut the OTA's A0 at ss_hot from 66.2 to
  59.6 dB and raised its current by 6% (OTA bench).
- Cause: VCN is also the gate of the reference cascode MB2, so MB1's drain fell below the sinks'
  and VBN rose to keep 10 uA; the sinks went into triode.
- Fix: MB2 at the density of the OTA's NMOS cascodes (11/1), so that MB1 and the sinks see one
  drain voltage.

## OTA headroom: 10 uA bias units lost THD
- Failed: the widened output stack with the bias unit back at 10 uA reached a_035_db 64.8 dB at
  ss_hot, but the whole filter's THD there stayed at -62.6 dBc (tone bench at ss_hot, the
  biquad's extraction with the new device sizes on the old wiring), against -69.6 dBc at
  13.3 uA units.
- Cause: at the lower current the drawn core's wiring costs settling at ss_hot (C1).
- Fix: the 13.3 uA unit is kept; the current comes down only with the layout fix of C1.

## OTA: reset-state phase margin with the wider output stack
- Failed: the OTA's phase margin as a follower on 0.5 pF (load state c of benches/ota_pm.sp) fell
  from 69.7 to 59.6 deg at tt and 58.1 deg at ff_hot.
- Cause: the wider cascodes and sources put about three times the capacitance on the folding
  nodes, whose pole sits near the reset loop's 250 MHz crossover.
- Fix: compensation 0.65 pF a side (MIM 18 x 18) against 0.4 pF: 63.0 deg at ff_hot, and the CM
  loop's margin up from 71 to 78 deg.

## OTA CMFB: mirror cascodes starved by the lower VCN
- Failed: with VCN lowered, the output common mode sat 15 mV below VCM at ss_cold (cm_out_v
  0.795 V, OTA bench).
- Cause: the CMFB mirror's cascodes M30/M31 (2/0.5) left 0.08 V across the mirror M32/M33.
- Fix: M30/M31 at the NMOS cascodes' density (14/1): 2.1 mV low at ss_cold.

## DR fault: the old VCN width moved nothing
- Failed: with the tracking cascode bias (MB2 at the NMOS cascodes' density), a VCN diode of
  4 to 8 um instead of 2 um cost the OTA's gain a few dB at the largest swing and left the
  model's dynamic range at ss_hot at 71.0 to 72.4 dB against 71.6 dB (model bench at ss_hot,
  the biquad's extraction with the new device sizes on the old wiring).
- Cause: MB1 now follows the sinks' drain voltage, so a lower VCN raises the bias currents
  before it starves the sinks; the swing holds until the sinks leave saturation together.
- Fix: sized past that point, 13 um cost 9.2 dB at ss_hot on that netlist; on the final design
  (R36's CMFB) it cost 0.25 dB and CI missed it, and no bias slip that leaves the model bench
  running moves the dynamic range by more than 0.7 dB. The fault is now VCP set high (its diode
  50 um instead of 10 um), aimed at the THD at ss_hot (-48.1 dBc); it moves the model's A0 (47.0 dB) and THD (-67.8 dBc).

## Core layout: input-pair dummies with their gates on VSS
- Failed: the pair's end dummies drawn with their gates on VSS and both diffusions on TAIL, as
  design review R29 proposed, failed LVS with three input-pair devices in the layout against
  two in the schematic (`signoff run signoff/kazeli_biquad.toml`).
- Cause: with its gate on another net a dummy is a real TAIL-to-TAIL device, which signoff's
  LVS keeps; it drops only dummies whose terminals are all on one net.
- Fix: gate and both diffusions on TAIL. The dummy then loads neither folding node.

## Core layout: the input pair was not the offset's source
- Failed: the symmetric pair (FP and FN within 0.3 fF) left the extracted core's output offset
  at 1.05 mV at tt against 1.03 mV before (tone bench at tt).
- Cause: unequal coupling in the array and its buses (G1A and G1B to the early phases differ by
  1.2 to 1.6 fF, about 1 mV of differential kick on CI), not the pair.
- Fix: none yet; entered as C3 in doc/design_review.rst for the coupling work of C1.

## CMFB: the divider was not the main VCM error
- Failed: VCM's divider alone measured a sigma of 3.1 to 3.4 mV under 30 mismatch samples
  (benches/vcm_dc.sp, block bench), well inside R36's 5 mV, against 19 mV seen in the whole
  filter.
- Cause: not run to the end; the likely reading is the switched capacitors' load current on the
  divider's 22 kohm, driven by each OTA's common-mode error.
- Fix: the divider was grown four times in area all the same (1.5 mV) and the OTAs' CMFB offset
  brought down; the whole filter's VCM spread is recorded with each mismatch sample.

## CMFB: a larger DDA gain cut the CM phase margin
- Failed: the CMFB's gain raised from 32 to 80 uS (degeneration 40 um, mirror 6/3) took the
  stability bench's worst CM margin from 62.2 to 49.8 deg (ff_hot, first-order section).
- Cause: the CM loop's crossover rose with its gain.
- Fix: degeneration 45 um and the mirror back to 4/1: 53.7 deg, for an output CM sigma of
  10.9 mV against 9.3 mV at ss_hot.

## OTA bench: false operating points at a swing point
- Failed: with the new CMFB one swing point of benches/ota_ol.sp now and then had no operating
  point, and the transient fallback left the outputs railed (a_035_db -57.8 dB at tt).
- Cause: the bench's stiff DC servo (1 F).
- Fix: each point is solved again with rshunt at 1e12, 1e11 and 1e10 ohm until the output swing
  is within 10 mV of its target; swing_failures counts the points left without one.

## Core layout: shields alone doubled the coupling inside each integrator
- Failed: the first cut of the shielded top bus (a VSS line between the two integrators' G
  lines, each integrator's pair at minimum spacing) took G1A-G1B from 26 to 48 fF and G2A-G2B
  from 9 to 31 fF, so the differential load of three virtual grounds grew.
- Cause: a capacitor between the two halves of a virtual ground counts twice in differential
  mode; the pair's lines were closer together than before.
- Fix: an empty track between the two G lines of each integrator, in the top bus and the input
  column (3.2 um wider, 1.6 um taller): G1A-G1B 32.6 fF, G2A-G2B 18.5 fF.

## Stability bench: no operating point in P1 and P2 at ff_hot
- Failed: the stability bench on the extracted core at ff_hot ended each held P1 and P2 run in
  a failed transient operating point (dynamic gmin, true gmin and source stepping all failed),
  with NaN at every node; reset and the other corners solved.
- Cause: not found. rshunt at 1e12 ohm did not help and 1e9 ohm solved P1 alone; removing the
  bench ADC did not help. KLU's transient operating point solved both in about 40 s a run.
- Fix: gmin raised in the bench. 1e-11 S solved the 13.3 uA design, but with the 11.4 uA bias
  unit P1 and P2 at ff_hot failed again; at 1e-10 S source stepping finds every held state in
  about 5 s. 10 Gohm a junction is negligible at the loops' crossovers.

## Stability bench: probe magnitudes set with alter lost the operating point
- Failed: setting the probes' AC magnitudes with alter (to keep one operating point a state)
  left every magnitude at zero and the loop gain undefined.
- Cause: in ngspice's control language `@via$j[acmag]` reads `$j[acmag]` as an index into the
  variable j; `{$j}` is needed. With that mended, each ac analysis still searched the operating
  point again, and at ff_hot from the previous solution it failed more often than from reset.
- Fix: back to alterparam and reset before every analysis.

## Core bench: the reset overshoot read as a phase margin
- Failed: integrator 1's 11.8 to 13.5% overshoot in reset at ss_cold (benches/core.sp) was read
  as a second-order loop of about 54 to 56 deg (C2), below the 60 deg of the pm rows.
- Cause: the bench steps a current into V1, which reads the closed-loop output impedance. The
  loop broken at the OTA's gates on the extraction has 72.2 deg there (benches/stability.sp);
  the virtual ground follows V1 through the reset switch's resistance, so V1's impedance peaks
  1.1 dB near 130 MHz, and a 1 ns current edge overshoots by about that much.
- Fix: the pm rows are judged on the extraction; the core bench's overshoot is printed as an
  output-impedance figure.

## Bias: the unit below 11.4 uA costs THD at ss_hot
- Failed: with the reference diode at 3.75 um (10.7 uA units, 1.245 mA at tt) the tone bench
  read -64.55 dBc at ss_hot (extracted core), short of the -65 dBc budget for a nominal corner;
  3.6 um (11.1 uA) read -66.20 dBc.
- Cause: integrator 2's P2 settling on the drawn core's wiring; its residual at ss_hot doubles
  at 11.4 uA and triples at 10.7 uA, while the OTA's gain at the swing rises.
- Fix: 3.5 um (11.4 uA units, 1.329 mA): -67.13 dBc nominal, -65.16 dBc worst of 30 samples.
