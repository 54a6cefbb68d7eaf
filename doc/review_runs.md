# Kazeli design review table

Each finding of the plan's design review (R1 to R10) and the test or run that covers it.
"CI" means a row of `signoff run signoff/kazeli.toml`, which `.ci/run` runs at every corner;
a "recorded run" was made once with the command given and its figures are written here
(schematic netlists; no layout exists yet). Figures name their run.

| Finding | Covered by | Status |
|---|---|---|
| R1 lvt switches, Ron x C <= 1.5 ns at ss_cold | kazeli_tg of nfet_01v8_lvt 16/0.15 and pfet_01v8_lvt 32/0.35; recorded run `signoff sim benches/blocks.toml tg_ron --corner ss_cold` and `--corner ss_hot` (below); tone and response at ss_cold in CI | recorded: worst Ron x 1.82 pF 1.40 ns at ss_cold (770 ohm) and 0.76 ns at ss_hot (417 ohm), against 1.5 ns |
| R2 ADC track in P2 only | bench ADC tracks from CLK falling + tdtrk (benches/kazeli_tb.spice); recorded run `signoff sim benches/review.toml response_r2 --corner tt --at tdtrk=0.3n,6n` (below); window stated in the README's interface section | recorded: 0.3 ns gives resp_1m_db -2.557 dB, 6 ns gives -2.213 dB (0.34 dB apart); first run at tt with the OTA of the first cut |
| R3 OTA gain flatness at ss_cold | recorded run `signoff sim benches/blocks.toml ota_ol --corner ss_cold` (below); the model's swing curve and harmonic 3 come with the model (pending); tone at ss_cold in CI | recorded: with the first-cut OTA 52.2 dB at +/-0.35 V per side (missed); with the reworked CMFB A0 68.1 dB, 64.7 dB at +/-0.35 V and 56.1 dB at +/-0.45 V (met); tone at ss_cold -63.0 dBc |
| R4 THD amplitude-sum budget | the model's contributor printout comes with the model (pending); the tone bench and its six mismatch samples in CI (rows thd, thd_mismatch) | rows thd and thd_mismatch met: worst -60.57 dBc at ss_hot, mismatch worst -64.50 dBc at tt (`signoff sim signoff/kazeli.toml tone --corner C`); the 1 dB margin asked for is not there at ss_hot (0.57 dB) |
| R5 settling at ss_hot | recorded run `signoff sim benches/blocks.toml settle_p2 --corner ss_hot` (benches/settle_p2.sp) | recorded: residual at 45 ns after P2 starts at ss_hot -0.275% (first-order section) and -0.724% (integrator 2) with the first-cut OTA, -0.275% and -0.739% with the reworked one: the 0.2% budget is missed; the response rows are met at ss_hot (-2.245 dB) |
| R6 planted phase fault on K1, not K3 | [[fault]] tests/faults/k1_phase_swap.patch fails spec:response_1m in CI; the model's seven branch-swap tests come with the model (pending) | [[fault]] in CI |
| R7 reset state with phases open | stability bench in three held states (P1, P2, reset with every phase open), DM and CM, at every corner in CI; startup bench holds CLK after EN, so the OTAs sit in that state while the bias starts, and prints v1_ring_mv (peak-to-peak of V1 over the last 1 us) | CI: every PM row met, worst DM 75.3 deg (bq1, tt), worst CM 55.6 deg (sec1, ff_hot); v1_ring_mv at most 0.00023 mV (0.23 uV) at every corner and mismatch sample |
| R8 tone window after the start transient | benches/measure.py refuses a window starting fewer than 40 samples after READY (tests/test_measure.py: test_r8_decaying_transient, test_tone_window_starts_after_ready); recorded: windows at 40 and 60 samples of one tt tone run (below) | recorded: one tt tone run, 50-sample windows from 40 and 60 samples after READY: THD -64.480 and -64.489 dBc, gain -0.10236 and -0.10234 dB |
| R9 CI time | supply averaged over 50 cycles; CI's wall time on a clean clone (below) | recorded: `.ci/run` on a clean clone with an empty HOME took 1694 s (28.2 min), spec 1228 s and faults 458 s of it |
| R10 planted DR fault sized from the margin | comes with the model and the DR fault (pending) | not built yet |

## Recorded runs

### R1: kazeli_tg on-resistance (benches/tg_ron.sp)
`signoff sim benches/blocks.toml tg_ron --corner ss_cold`: ron_max_ohm = 770.16,
ron_vcm_ohm = 716.58, ronc_ns = 1.4017; gate charge cg_n_ff = 12.3, cg_p_ff = 24.3.
`signoff sim benches/blocks.toml tg_ron --corner ss_hot`: ron_max_ohm = 416.93,
ronc_ns = 0.75881. Both within Ron x C <= 1.5 ns over 0.3 to 1.5 V. (Schematic.)

### R2: ADC track start (benches/response.sp)
`signoff sim benches/review.toml response_r2 --corner tt --at tdtrk=0.3n,6n`, first-cut OTA,
time step 1 ns: track from CLK falling + 0.3 ns gives gain_200k_db = -0.131,
resp_1m_db = -2.557, rej_3m_db = -28.96; + 6 ns gives -0.109, -2.213, -28.98. The early
track moves the 1 MHz response by -0.34 dB. The bench tracks from + 5 ns, the early end of the
window. The late end, for the second review's case 1 (doc/design_review.rst):
`signoff sim benches/review.toml response_window --corner ss_hot --at tdtrk=5n,15n`:
resp_1m_db = -2.232 (5 ns) and -2.240 (15 ns); `--at tdtrk=42n`: -2.894. (Schematic.)

### R3, R4: OTA gain against output swing (benches/ota_ol.sp)
`signoff sim benches/blocks.toml ota_ol --corner ss_cold`, first-cut OTA: a0_db = 69.455,
a_035_db = 52.243, a_045_db = 48.57, gm_ms = 1.75, idd_ua = 281.6. The gain stays above 63 dB
to +/-0.3 V per side (0.6 V differential) and falls to 52 dB at +/-0.35 V per side: the DDA
common-mode sense pairs run out of range, which also moves the output common mode.
The model's contributor sums (R4) come with the model. (Schematic.)

### R5: P2 settling (benches/settle_p2.sp)
`signoff sim benches/blocks.toml settle_p2 --corner ss_hot`: the whole analog chain with the
real clock generator, bias and VCM; a 0.6 V differential input step; each measured P2 is
stretched to 350 ns by holding CLK low, and the value 200 ns into P2 is the final value.
res_sec1_pct = -0.275 (first-order section, 450 mV step), res_int2_pct = -0.724
(integrator 2, 218 mV step, ADC kick included): both miss the 0.2% budget; t02_sec1_ns = 47.3
and t02_int2_ns = 52.9 against a P2 of 45.3 ns. At tt: -0.046% and +0.208%. The whole
filter's response at ss_hot still met its row (-2.232 dB, above). (Schematic.)

With the reworked CMFB (folding 140 uA, two-stage CM loop), `signoff sim benches/blocks.toml
ota_ol --corner ss_cold`: a0_db = 68.139, a_035_db = 64.681, a_045_db = 56.11, gm_ms = 1.75,
idd_ua = 325.0; at ss_hot gm_ms = 1.363 and a_035_db = 56.5, a_045_db = 40.5 (the PMOS
cascodes run out of headroom above VCM + 0.37 V there; the plan's swing targets are set at
ss_cold). `settle_p2 --corner ss_hot`: res_sec1_pct = -0.275, res_int2_pct = -0.739. (Schematic.)

### R8: tone window start (benches/measure.py)
On the tone run of `signoff sim signoff/kazeli.toml tone --corner tt`, measure.py with
--nwin 50 and --skip 40 read gain_db = -0.102356, thd_db = -64.480; with --skip 60,
-0.102343 and -64.489. (Schematic.)

### R9: CI time
The whole-filter benches run with the time step bounded at 1 ns (tone) and 2 ns (response);
a tone run (16 us) took 7.5 minutes with ten runs sharing eight cores, a response run
(3 x 10.5 us, two track timings at once) about 9 minutes.
`git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) bash .ci/run` on 2026-12-24: CI wall
time 1694 s; the spec check 1228 s, the faults check (response_1m at four corners) 458 s.
