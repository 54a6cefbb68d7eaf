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
- Fix: the pin reaches the diode node VBN through RB1, about 5 kohm of res_high_po (50 mV at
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
