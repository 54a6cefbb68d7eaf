Kazeli design review
====================

1. Findings and their coverage
------------------------------

The plan was reviewed three times before design work: before the first circuit (R1 to R10, with
a second reading that found case S1), after the first whole filter on transistors (R11 to R16),
and for the drawn core and for the model, logic and datasheet (R17 to R26). Two more cases, C1
and C2, were found in the runs of the extracted core. The built specification and the plan
beyond it were reviewed once more (R27 to R35), and the sign-off economy's landing once (R36).
Cases C3 and C4 were found in the runs of the redrawn input pair and of the common modes, and
D1 in the documents. The table below gives each finding with its failing case, severity, fix
and the test or run that covers it. "CI" is a row or check of ``signoff run`` that ``.ci/run``
runs at every corner; a recorded run was made once with the command given, and its figures are
in section 2. Figures say whether they come from the schematic or from the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 27 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Standard-threshold switches nearly off near VCM at ss_cold (27 to 78 kohm).
     - high
     - kazeli_tg of nfet_01v8_lvt 16/0.15 and pfet_01v8_lvt 32/0.35, Ron x C <= 1.5 ns.
     - Recorded run tg_ron at ss_cold and ss_hot (2.1); tone and response at ss_cold in CI.
   * - R2
     - ADC track window overlapping P1 moves the 1 MHz response by -0.3 dB or more.
     - high
     - The ADC tracks in P2 only, closing 5 to 15 ns after CLK falls (README, interface).
     - Recorded run response_r2 (2.2); response_1m at 5 ns and response_late at 15 ns in CI.
   * - R3
     - OTA gain flatness too loose for -60 dBc.
     - high
     - A0 >= 66 dB and >= 63 dB over +/-0.35 V a side at ss_cold.
     - Recorded run ota_ol at ss_cold (2.3); tone at ss_cold in CI. The model bench takes the
       OTA's whole DC transfer at every corner (benches/model/ota_dc.sp).
   * - R4
     - Five THD contributors at -70 dBc add to -56 dBc.
     - high
     - Amplitude-sum budget of -61.4 dBc; at least 1 dB of margin on the filter's own output.
     - Rows thd and thd_mismatch in CI, ``make mismatch-hot`` outside it (2.9); the model bench
       prints each OTA's contribution alone and their sum at every corner (2.14).
   * - R5
     - Settling budget and gm stated at different corners.
     - medium
     - gm >= 1.05 mS at ss_hot; OTA 360 uA in the plan, 442 uA with the bias unit raised for
       the drawn core (C1), 379 uA with the 11.4 uA unit of 2.23.
     - Recorded runs settle_p2 and ota_ol (2.3, 2.4); see R16.
   * - R6
     - A planted phase fault on K3 moves no magnitude.
     - medium
     - The fault swaps the K1 branch's phases.
     - The [[fault]] k1_phase_swap in CI (now aimed at the sign row dc_gain, R18, R23); the
       model's tests catch each of the seven branch swaps (tests/test_model.py).
   * - R7
     - OTA 1 fastest in reset with every phase open, never held by a bench.
     - high
     - Phase margin is the worst of three held states.
     - Stability bench (three states, DM and CM) in CI; startup bench prints v1_ring_mv; the
       core's bench shows the extracted loops in the three states (R20).
   * - R8
     - Tone window inside the start transient.
     - medium
     - Windows start 40 samples after READY; measure.py refuses less.
     - tests/test_measure.py (test_r8_decaying_transient); recorded windows at 40 and 60
       samples (2.5).
   * - R9
     - The supply bench alone could take CI's time.
     - medium
     - Supply averaged over 50 cycles.
     - CI's wall time (section 3).
   * - R10
     - The planted DR fault sized blind.
     - medium
     - Size it from the larger of the measured DR margins (ss_cold 7.3 dB, ss_hot 4.5 dB) plus
       2 dB: the NMOS output cascode bias VCN set low (its diode 4.3 um wide instead of 1 um)
       costs 9.4 dB at ss_cold and 12.9 dB at ss_hot.
       With R27's output stack and R36's CMFB no bias slip that left the model bench running
       moved the dynamic range by more than 0.7 dB; the circuit fault that moves the model is
       now VCP set high (its diode 50 um instead of 10 um), A0 47.0 dB and THD -48.1 dBc at
       ss_hot.
     - The [[fault]] tests/faults/vcp_high.patch fails spec:thd_ss_hot in CI; recorded sizing
       runs (2.15).
   * - S1
     - The ADC's track window had no latest closing time: 42 ns gives -2.894 dB at ss_hot.
     - high
     - The window closes the track 5 to 15 ns after CLK falls.
     - Project row response_late (15 ns) at ss_hot in CI; recorded run response_window (2.2).
   * - R11
     - THD was the bench ADC's held sample, not the filter's output.
     - high
     - Gain, THD, offset and response are taken as the voltage across the ADC's 1 pF 1.2 ns
       before CLK rises, with both ADC switches closed; the held sample's THD is printed beside
       it as thd_adc_db.
     - Tone bench in CI prints both; tests/test_measure.py test_track_end_is_the_filters_sample
       and test_track_end_refused_after_track_opens (a sample after the track opens is
       refused).
   * - R12
     - Transition band shallower than the unit ratios give at every corner.
     - high
     - No error in the equations or ratios: X lags the continuous input at the sampling instant
       (2.0 ns at tt) by the first-order section's finite bandwidth. Not corrected (a third more
       OTA current moves 1 MHz by 0.02 dB); the model carries it (section 2.6).
     - Recorded runs (2.6); response_1m in CI with the extracted core, 0.24 dB or more inside
       its limit at every corner.
   * - R13
     - Mismatch ran only at tt.
     - medium
     - Thirty fixed-seed samples of the tone bench at ss_hot, extracted core, outside CI: six
       more tone runs do not fit CI's budget (section 3).
     - Recorded run ``make mismatch-hot`` (2.9): 5 of 30 samples above -60 dBc, open in
       signoff/pending.
   * - R14
     - CI over 30 minutes once the core is extracted.
     - high
     - Faults on short benches, 50-sample tone windows, budget in numbers.
     - Section 3.
   * - R15
     - Corners never cross passives against transistors.
     - medium
     - The specification's four crossings, each block's shortest bench once; no block stopped
       working and no row was missed.
     - Recorded run ``make crossings`` (2.7).
   * - R16
     - Integrator 2's P2 residual 0.74% at ss_hot against 0.2%.
     - medium
     - Replaced by its measured effect on the rows: with the extracted core every response and
       THD row at ss_hot holds 0.28 dB and 2.7 dB of margin (section 2.4).
     - Recorded runs settle_p2 (2.4); response and tone at ss_hot in CI.
   * - R17
     - The LVS schematic would hold ideal capacitors; deleting them strips the schematic
       blocks of their loads.
     - high
     - spice/kazeli_biquad.spice, kazeli_biquad_sc.spice and kazeli_caps.spice are
       device-only; the first-order section has its own loaded units (kazeli_sec1_cu) and the
       stability bench a loaded network (kazeli_biquad_sc_loaded in spice/kazeli_loads.spice).
       kazeli_top defines no kazeli_biquad: signoff supplies the extraction.
     - LVS match in CI (signoff/kazeli_biquad.toml); measure.py refuses a run log that shows a
       second kazeli_biquad ignored (test_log_with_second_core_refused).
   * - R18
     - The K1 fault patched only the schematic, which the extracted core hides.
     - high
     - The patch edits the switch table of layout/kazeli_biquad.tcl and the schematic
       together, with ``build = "make layout"``, and is aimed at the project row dc_gain
       (settled output over the DC input, with its sign) of the 4.4 us wake-up run. The layout
       fault edits the site table and is rebuilt the same way.
     - The faults check of both configurations in CI.
   * - R19
     - CI's budget does not close.
     - high
     - KLU in transient decks, the three response tones in one 9.9 us run (2.11),
       response_late at ss_hot only, the two configurations side by side, R13 outside CI.
       With the model bench and the DR fault, CI took 3885 s (fa30dc8) and 2265 s (ab36df0) on
       8 cores: the aim is missed, open in signoff/pending (ci_time).
     - Section 3.
   * - R20
     - The drawn OTAs' stability never shown on the extracted netlist.
     - high
     - V1P and V1N are core ports; the core's bench steps 5 uA into V1 and Y in each held
       state and prints the overshoot.
     - benches/core.sp in CI (ov_v1_*, ov_y_* figures; section 2.8).
   * - R21
     - The core's bench could not time its window or define the leaf cells.
     - medium
     - Clock generator, bias and VCM listed with ``layout = ""``; the bench drives CLK_EN and
       INT_RST and writes a ready column at the release.
     - Row core_response_1m in CI at every corner.
   * - C1
     - Found in the extracted runs: THD at ss_hot -58.9 dBc with the drawn core against -63.4
       with the schematic core; the drawn core couples the two integrators' virtual grounds
       by 30 to 40 fF and loads each with about 360 fF.
     - high
     - The bias unit raised by a third (reference diode 3 um wide against the 4 um unit):
       -62.7 dBc at ss_hot, idle current 1.51 mA at tt. Then the layout: a VSS line between
       the two integrators' G lines, an empty track inside each pair, integrator 2's switch
       rows above integrator 1's; the coupling between the integrators fell from 30 to 40 fF
       to 0.1 to 3.3 fF and each virtual ground from 349 to 376 fF to 326 to 334 fF.
     - Tone at every corner in CI with the extracted core; recorded runs (2.10, 2.23).
   * - C2
     - Found in the extracted runs: integrator 1's loop in reset on the drawn core overshoots
       11.8% at ss_cold (about 56 deg) where the schematic network has 77.8 deg. With R27's
       wider output stack 13.5% (about 54 deg; 16.1% on the schematic core).
     - medium
     - None needed. The loop broken at the OTA's gates on the extraction has 70.4 to 72.7 deg
       in reset; the core bench's current step reads V1's closed-loop output impedance, which
       peaks 1.1 dB near 130 MHz because the virtual ground follows V1 through the reset
       switch's resistance.
     - Row pm_bq1 on the extraction in CI (2.23); benches/core.sp prints the overshoot.
   * - R22
     - The agreement row would be met by construction if the R12 shift were fitted to the same
       bench's 1 MHz figure.
     - high
     - The model takes the X lag T from a block run of the first-order section loaded by the
       biquad's K1 and K3 branches and the drawn core's X, bottom-plate and virtual-ground
       capacitances read from the extraction (benches/model/lag.sp); no whole-filter figure
       enters it.
     - Row model_match at every corner in CI; the 3 MHz comparison in the datasheet (section
       5) and 2.14.
   * - R23
     - The model's tests missed the first-order K2 phase swap; the rows missed an inverting
       macro.
     - high
     - Step samples checked with their sign within 0.001; a table of the 7 phase swaps and 11
       doubled units in tests/test_model.py, each caught; the project row dc_gain on
       transistors.
     - tests/test_model.py; dc_gain in CI.
   * - R24
     - Noise read straight from .noise is 9 to 19 dB low.
     - high
     - kT/C per switched capacitor, phase and side from the charge equations; OTA noise from
       .noise in each held state, 1 kHz to 10 GHz (at least ten times the loop's bandwidth,
       checked), noiseless DC paths (noisy=0), folded as a sampled white sequence; labelled an
       estimate.
     - tests/test_model.py (RC sampler: kT/C); the model bench in CI.
   * - R25
     - The model bench and the DR fault add eight whole-filter runs to CI.
     - high
     - One two-tone run a corner, 7.8 us: its window starts 20 samples after READY, which moves
       a ratio of two fundamentals by under 0.001 dB (2.14).
     - CI's wall time (section 3).
   * - R26
     - The stock flow stops at the power grid on a small design.
     - high
     - Explicit die (60 by 60 um) and core area, the 5% derate in the SDC, CORNERS = slow fast.
     - Rows seq_setup, seq_hold and seq_route in CI (flow/run.sh); 2.16.
   * - R27
     - Integrator 1 swings to +/-0.34 V a side on the OTA's gain knee: 47.8 dB at ss_hot against
       the 63 dB budget; 5 of 30 mismatch samples above -60 dBc.
     - high
     - Every output-stack device at about half its current density (PMOS unit 18/0.75,
       cascodes 144/0.5 and 96/1), cascode bias diodes of the cascodes' own kind re-centred,
       the reference cascode at the NMOS cascodes' density; compensation 0.65 pF. a_035_db
       63.3 dB at ss_hot (47.8 before), 60.7 dB with the common mode 45 mV off.
     - Recorded OTA bench at four corners (2.20); tone in CI; ``make mismatch-hot`` and ``make
       mismatch-cold`` (2.22).
   * - R28
     - The locked phase-margin rows are judged on a schematic network with a tenth of the drawn
       virtual-ground load.
     - high
     - Each virtual ground of the drawn core is two ports (network side G, gate side I) and
       each CMFB's sense gates are ports (S), joined by the level above; benches/stability.sp
       breaks the biquad's loops there on the extraction, in P1, P2 and reset. The schematic
       core stays as a cross-check (``--schematic``).
     - Rows pm_bq1, pm_bq2, cmpm_bq1 and cmpm_bq2 on the extraction in CI; the first-order
       section, not drawn, on its schematic network (2.23).
   * - R29
     - The drawn input pair's dummies load FN alone (six diffusion columns against three).
     - medium
     - Pair drawn B A A B A B B A of 7.5 um fingers about one centroid, dummies wholly on TAIL
       (gate on VSS fails LVS), FP and FN within 0.3 fF. The offset did not move (1.03 to
       1.05 mV at tt): see C3.
     - Tone offset and core bench overshoots recorded before and after (2.21); LVS in CI.
   * - R30
     - With EN high as VDDD ramps the sequencer's flops start in any state: READY can rise
       before the integrators are reset.
     - high
     - EN is the macro's reset (datasheet, section 2): low while VDDD ramps and one CLK period
       after. The sequencer is now a shift chain with INT_RST as READY inverted, which also
       flushes an unknown start to the ready state within N_RST + 2 edges.
     - Reset bench cases with the clock running, on the RTL and the gate level (rows seq_bench
       and seq_reset); benches/seq_power.sp on kit transistors, VDDD ramped (row seq_power,
       every corner); the EN-high case printed (2.18).
   * - R31
     - The narrow mode cannot wake up within 3 us (poles at 0.853).
     - high
     - Answered by the second corner's plan: its own 4 us row and a 6.5 us run.
     - The second corner's combined wake-up and mode-change run, when built.
   * - R32
     - The narrow rows at every corner would cost more than the economy target.
     - high
     - Answered by the second corner's plan: one combined run a corner, the narrow tone and
       response at ss_hot and ff_hot in CI.
     - CI's processor time with the second corner, when built.
   * - R33
     - One CI costs 11,036 processor-seconds; on 2 cores it took 155 minutes.
     - high
     - The drawn core simulated with parallel fingers merged, the sequencer cut from 231 to
       121 kit transistors, the K1 and VCN faults aimed at one-corner rows, runs ending 0.2 us
       earlier; each cut measured alone (2.19).
     - CI's processor time and wall time on 8 and on 2 cores, clean clone (section 3).
   * - R34
     - ``make typical`` re-judged signoff's printed lines with a parser of its own.
     - medium
     - ``make typical`` and the sweeps call ``signoff sim`` and print its own table;
       benches/typical.py and its tests are gone.
     - The newcomer's ``make setup && make typical`` on a clean clone (README).
   * - R35
     - The core row's pending reason blamed the tool for documented behaviour.
     - low
     - The reason says that the bias, VCM and clock generator of the core bench are not drawn.
     - signoff/pending; the row in CI once those blocks are drawn.

   * - R36
     - The OTA's output common mode spreads with a sigma of 44 mV under mismatch (VCM 19 mV),
       pushing one side into the headroom knee.
     - high
     - VCM divider four times the area; CMFB gain 32 to about 75 uS (native pairs 30/0.9, tails
       7/1, degeneration 45 um): CMFB sigma 24.8 to 10.9 mV and VCM 3.1 to 1.5 mV at ss_hot
       (block benches).
     - Rows vcm_mismatch and cmfb_mismatch of benches/blocks.toml; the common modes of every
       sample of ``make mismatch-hot`` and ``make mismatch-cold`` (2.22). Worst: the first-order
       section's common mode, +51.9 mV in sample 28 (sigma 17.8 and 19.8 mV), open in
       signoff/pending (cm_budget); every sample's THD -66.2 dBc or below. Repeated with the
       11.4 uA unit (2.24): section 17.4 and 19.2 mV, THD -65.0 dBc or below.
   * - C3
     - The extracted core's output offset (1.05 mV at tt, 0.0002 mV on the schematic core) is
       not the input pair's: the array's buses couple unequally to the two sides.
     - low
     - The shielded top bus of part 2 (C1): 0.58 mV at tt with the 11.4 uA unit (2.23). Offset
       gates nothing.
     - The tone bench's offset_mv at tt (2.21; CI of 3.4).
   * - C4
     - VCM inside the filter sits 28.5 mV above VDDA/2 at ff_hot and 7.7 mV below it at ss_cold
       (tone bench, nominal; the VCM block alone 1.2 and 0.1 mV): the switched network's net
       charge flows into the divider's 22 kohm.
     - low
     - None yet: THD at ff_hot is -78.0 dBc, with headroom to spare at 1.98 V. Part 2 changed
       the coupling, not the VCM load: +29.6 and -7.9 mV at ff_hot and ss_cold (CI of 3.4).
     - The tone bench's vcm_mv at every corner in CI (2.22).
   * - D1
     - The documents give no source resistance for INP and INN, and omit that IBIAS sinks the
       reference in power-down.
     - low
     - Datasheet sections 2, 3 and 7, README Interface.
     - Every whole-filter bench drives each input through 1 kohm (benches/kazeli_tb.spice).

2. Recorded runs
----------------

Each run below was made once with the command given. "Schematic" means that every block was a
schematic netlist; "extracted" means that the biquad core was the C-only extraction of
layout/kazeli_biquad.tcl inside the whole filter, every other block a schematic. Figures of
the first cut were taken with the OTA currents in 10 uA units; C1 raised the unit to about
13.3 uA, and runs after that change say so.

2.1 R1: switch on-resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim benches/blocks.toml tg_ron --corner ss_cold`` gave ron_max_ohm 770.16,
ron_vcm_ohm 716.58 and ronc_ns 1.4017 (gate charge 12.3 and 24.3 fF). At ss_hot ron_max_ohm
was 416.93 and ronc_ns 0.75881. Both are within Ron x C <= 1.5 ns over 0.3 to 1.5 V.
(Schematic.)

2.2 R2 and S1: the ADC's track window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim benches/review.toml response_r2 --corner tt --at tdtrk=0.3n,6n`` with the
first-cut OTA and single-tone runs: a track from CLK falling + 0.3 ns gave resp_1m_db -2.557,
and from + 6 ns -2.213. ``response_window --corner ss_hot --at tdtrk=5n,15n`` gave -2.232 and
-2.240, and ``--at tdtrk=42n`` gave -2.894, outside the limit. The window therefore closes the
track 5 to 15 ns after CLK falls. (Schematic.)

2.3 R3: OTA gain against output swing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim benches/blocks.toml ota_ol --corner ss_cold`` with the first-cut CMFB gave a0_db
69.5 and a_035_db 52.2 (missed); with the reworked CMFB a0_db 68.1, a_035_db 64.7 and a_045_db
56.1 (idd_ua 325). With the raised bias unit, ``--corner tt,ss_hot`` gave the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - a0_db
     - a_035_db
     - a_045_db
     - gm_ms
     - idd_ua
   * - tt
     - 69.07
     - 64.74
     - 54.28
     - 1.977
     - 442.0
   * - ss_hot
     - 66.24
     - 47.81
     - 35.59
     - 1.734
     - 443.6

The gain at the largest swing is lowest at ss_hot. An earlier reading put it on the PMOS
cascodes leaving saturation near VCM + 0.37 V, but the scan of the cascode bias lines in 2.9
found nothing to gain there, so the limit is not located yet. The whole filter's THD at ss_hot
is -62.7 dBc with the extracted core (2.10), so this is not mended. (Schematic OTA.) The limit
was found and mended under R27 (2.20).

2.4 R5 and R16: P2 settling
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim benches/blocks.toml settle_p2 --corner ss_hot`` (a 0.6 V differential step; each
measured P2 stretched to 350 ns; the value 200 ns into P2 is the final value) gave with 10 uA
units res_sec1_pct -0.275 and res_int2_pct -0.739, against the 0.2% budget. With the bias unit
raised by a third (C1) the same run gave res_sec1_pct -0.075 and res_int2_pct -0.129
(t02_sec1_ns 39.0 and t02_int2_ns 42.5 against a P2 of 45.3 ns), inside the budget (schematic
core). On the extracted core, ``signoff sim benches/review.toml settle_p2 --corner ss_hot`` gave
res_sec1_pct -0.123 and res_int2_pct -0.530 (t02_int2_ns 51.6): integrator 2, loaded by the
drawn core's wiring, misses the 0.2% budget.

The residual acts as extra damping, and its effect on the rows is measured directly on the
whole filter with the extracted core at ss_hot: response_1m -2.327 dB (0.28 dB inside the
limit), response_late -2.334 dB and THD -62.7 dBc (2.7 dB inside). The budget is replaced by
these figures.

2.5 R8: tone window start
~~~~~~~~~~~~~~~~~~~~~~~~~

On one tt tone run (schematic, first cut), measure.py with a 50-sample window 40 and 60
samples after READY read gain_db -0.102356 and -0.102343 and thd_db -64.480 and -64.489.

2.6 R12: the transition band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hunt ran the whole filter at tt with one candidate changed at a time, on copies of the
sections under build/ that are not kept (schematic, single-tone response bench of 10 uA
units, resp_1m_db and rej_3m_db against the quantized -2.44 and -30.59 dB).

.. list-table::
   :header-rows: 1

   * - Variant
     - resp_1m_db
     - rej_3m_db
   * - as designed
     - -2.223
     - -29.21
   * - source resistance zero
     - -2.221
     -
   * - estimated wire loads removed
     - -2.220
     -
   * - switch junctions removed
     - -2.222
     -
   * - OTA gain made ideal
     - -2.215
     -
   * - first-order section's OTA faster
     - -2.290
     - -30.02
   * - all three OTAs faster
     - -2.347
     - -30.09

Wire loads, junctions, finite gain and the source move the 1 MHz figure by less than 0.01 dB.
Charge injection and the OTA's input capacitance were not run as variants. Only the OTAs' speed
moves it, and most of all the first-order section's. The section's unswitched K1 makes X a
continuous-time function of the input, which its OTA follows with its closed-loop bandwidth, so
the biquad's K1 and K3 take X(n) - T du/dt as P2E falls. ``signoff sim benches/blocks.toml
sec1_lag --corner tt`` (benches/sec1_lag.sp, ten coherent samples of 3 MHz, schematic biquad as
the load, 10 uA units) measured lag_ns 2.005, with re_ppm -4032: the error is mostly in
quadrature (0.0038 in phase against 0.038 in quadrature, relative to the input). The ideal
equations with that term added, (H1 - jwT) Hbq with T = 2.0 ns, give -2.338 dB at 1 MHz and
-29.33 dB at 3 MHz: the lag accounts for +1.26 of the +1.4 dB at 3 MHz and +0.10 of the +0.22 dB
at 1 MHz; the rest at 1 MHz follows the biquad OTAs' speed (the last row). This is finite
bandwidth, not an error of the equations or the ratios. A third more OTA current (C1) moved the
extracted filter's 1 MHz figure from -2.294 to -2.311 dB at tt, so it is not corrected by
current; the model carries it (2.14). With the extracted core and the raised
bias, response_1m reads -2.29 to -2.35 dB at the four corners, 0.24 dB or more inside the -2.05
dB limit (README, results).

2.7 R15: corner crossings
~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` runs each block's shortest bench at ss_hv_cold (ss, 1.98 V, -40 C),
ff_lv_hot (ff, 1.62 V, 85 C), ff_rc_high (ff, 1.98 V, 85 C, high res and cap) and ss_rc_low
(ss, 1.62 V, -40 C, low res and cap), benches/crossings.toml. (Schematic, raised bias unit.)

The figures of each block's shortest bench at the four crossings are given below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss_hv_cold
     - ff_lv_hot
     - ff_rc_high
     - ss_rc_low
   * - tg_ron
     - ronc_ns (Ron x 1.82 pF, <= 1.5)
     - 0.444
     - 0.472
     - 0.323
     - 1.402
   * - ota_ol
     - a0_db
     - 70.54
     - 66.54
     - 69.40
     - 67.08
   * - ota_ol
     - a_035_db / a_045_db
     - 68.63 / 66.44
     - 49.15 / 36.73
     - 66.18 / 59.81
     - 62.19 / 49.08
   * - ota_ol
     - gm_ms / idd_ua
     - 2.306 / 450.5
     - 1.751 / 436.1
     - 1.807 / 445.7
     - 2.191 / 434.2
   * - ota_pm
     - worst pm / cmpm, deg
     - 70.2 / 76.9
     - 69.1 / 70.6
     - 72.4 / 76.0
     - 66.8 / 72.0
   * - bias_start
     - t_start_ns (<= 1000)
     - 264.3
     - 322.6
     - 261.9
     - 306.9
   * - clkgen_phases
     - gap_min..gap_max, ns (1.5 to 4)
     - 2.62..2.67
     - 2.15..2.22
     - 2.44..2.50
     - 3.14..3.20
   * - clkgen_phases
     - edge_max_ns (<= 1)
     - 0.542
     - 0.761
     - 0.708
     - 0.761
   * - settle_p2
     - res_sec1_pct / res_int2_pct
     - -0.007 / +0.009
     - -0.002 / -0.049
     - -0.027 / -0.054
     - -0.011 / +0.018

No block stopped working and no figure passed a limit or a budget of the plan except the OTA's
gain at the largest swing at ff_lv_hot, which reads as at ss_hot (2.3): fast transistors at
85 C and 1.62 V have the same cascode headroom. The whole filter was not run at the crossings.
settle_p2 here has the schematic core.

2.8 R20: the drawn loops in their held states
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/core.sp holds the extracted core in reset (every phase open), P1 and P2 with CLK
static, steps 5 uA into V1 and into Y in each state and prints the overshoot beyond the final
step, in percent. The figures below are from the core bench of the clean-clone CI run
(``signoff run signoff/kazeli_biquad.toml``), with the raised bias unit.

.. list-table::
   :header-rows: 1

   * - Corner
     - V1, reset
     - V1, P1
     - V1, P2
     - Y, worst state
   * - tt
     - 2.12
     - 0.34
     - 0.32
     - 0.001
   * - ss_cold
     - 11.8
     - 0.18
     - 0.17
     - 0
   * - ss_hot
     - 4.95
     - 0.20
     - 0.19
     - 0.0004
   * - ff_hot
     - 1.21
     - 0.30
     - 0.28
     - 0.003

Integrator 1 in reset, with every phase open, rings most (R7's state). An overshoot of 11.8%
at ss_cold is that of a second-order loop with about 56 deg of phase margin, below the 60 deg
that the pm rows ask and that the schematic network meets in the stability bench (74.8 deg
worst). With 10 uA units the same figure was 9.4% (about 60 deg): the raised bias moved the
loop's crossover up. The reset state lasts only while INT_RST is high and the overshoot does
not reach a sampled figure, but the drawn loop is weaker than the schematic one there
(C2, open in signoff/pending). Section 2.23 corrects this reading: the step reads V1's
output impedance, and the loop itself has 72 deg there on the extraction.

2.9 R13: mismatch at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make mismatch-hot`` ran 30 fixed-seed mismatch samples of the tone bench at ss_hot with the
extracted core and the raised bias unit (benches/mismatch_hot.toml; the tone bench then bounded
its time step at 1 ns). gain_db stayed within -0.109 to -0.083 dB. thd_db read -63.43 to -56.42
dBc (mean -61.47, standard deviation 1.69 dB), and 5 of the 30 samples are above the -60 dBc
limit; the worst, sample 2, has a third harmonic of -57.0 dBc and a second of -77.3 dBc. THD
does not follow the sample's output offset (-10.9 to +11.4 mV). The OTA's gain at the largest
swing is lowest at ss_hot (2.3); that mismatch lowers it further is the lead, not yet run. A scan of the
cascode bias lines gave nothing to gain there: with VCP's diode 2, 3, 8 and 12 um wide (4 as
built) and VCN's 0.6 and 2 um (1 as built), ``ota_ol`` at ss_hot read a_035_db 43.2 to 47.6
against 47.8 as built, and lower gain elsewhere. The miss stands open in signoff/pending
(thd_mismatch_hot). The mismatch rows of the specification run six samples at tt in CI.
With R27's output stack and R36's CMFB the run was repeated at ss_hot and ss_cold (2.22): every
sample is at or below -66.2 dBc, and thd_mismatch_hot has left signoff/pending.

2.10 C1: the drawn core's wiring and THD at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kazeli.toml tone --corner ss_hot --samples 0`` gave thd_db -58.86 dBc
with the extracted core and 10 uA units (third harmonic -59.2 dBc); the schematic core had
read -63.44. The same extracted netlist with every capacitor removed, simulated as a
schematic, read -63.72, so the cause is the wiring capacitance, not the drawn devices. The
extraction puts about 360 fF on each virtual ground (75 to 98 fF of it to VSS, 30 to 40 fF
between the two integrators' virtual grounds) and 9.6 fF across each unit. With the bias
unit raised by a third the extracted core read:

.. list-table::
   :header-rows: 1

   * - Corner
     - thd_db
     - thd_adc_db
     - gain_db
   * - tt
     - -71.85
     - -65.61
     - -0.090
   * - ss_cold
     - -67.40
     - -66.41
     - -0.050
   * - ss_hot
     - -62.71
     - -60.46
     - -0.096
   * - ff_hot
     - -78.00
     - -73.43
     - -0.120

``signoff sim signoff/kazeli.toml supply --corner tt`` then read 1.513 mA (limit 1.8), and
``stability`` at the four corners a worst DM phase margin of 74.8 deg and a worst CM margin
of 57.5 deg. A third more current was also tried as two thirds more (reference 2.5 um): 1.796
mA at tt, too close to the limit.

2.11 R19: three tones in one response run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt with the extracted core (10 uA units), the three single-tone runs (1 Vppd, 22.2 us in
all) read gain_200k_db -0.1039, resp_1m_db -2.2938 and rej_3m_db -29.221; one run of the three
tones at a third of 1 Vppd each (10.2 us) read -0.0951, -2.3007 and -29.236. The transition
band figures agree within 0.02 dB; the 200 kHz gain of the smaller tone is 0.009 dB higher,
and the gain row keeps its 1 Vppd tone bench.

2.12 Input amplitude at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sweep-amplitude`` was run on 2026-12-24. It runs ``signoff sim benches/sweeps.toml
tone_amplitude --corner tt --at amplitude=0.25,0.5,0.65,0.75,0.85``, three simulations at a
time, and took 525 s. The bench is benches/tone.sp with the input peak made the parameter
amplitude (default 0.5, derived into build/sweep/ by the Makefile), and measure.py takes the
same peak from the run. Its 1 Vppd run reads the figures of the tone bench at tt to the last
printed digit. The figures at each differential input amplitude are given below (source:
extracted).

.. list-table::
   :header-rows: 1

   * - Input, Vppd
     - gain_db
     - thd_db
     - thd_adc_db
     - offset_mv
   * - 0.5
     - -0.084
     - -75.11
     - -69.77
     - 1.024
   * - 1.0
     - -0.090
     - -71.77
     - -65.58
     - 1.027
   * - 1.3
     - -0.092
     - -70.12
     - -65.65
     - 1.034
   * - 1.5
     - -0.097
     - -61.16
     - -59.63
     - 1.046
   * - 1.7
     - -0.111
     - -51.81
     - -51.42
     - 1.072

THD stays below -60 dBc up to 1.5 Vppd and rises steeply above 1.3 Vppd, by 9 dB from 1.3 to
1.5 Vppd and by another 9 dB to 1.7 Vppd, where it is still 12 dB below the 1% level (-40 dBc).
The 1% THD level at tt therefore lies above 1.7 Vppd, above the 1.3 Vppd that the dynamic range
estimate assumes. The sweep did not go further, and no other corner was swept.

2.13 Input common mode at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sweep-cm`` was run on 2026-12-24. It runs ``signoff sim benches/sweeps.toml tone_cm
--corner tt --at cm_shift=-0.2,0,0.2``, three simulations at a time, and took 348 s. The bench
is the tone bench (200 kHz, 1 Vppd) with the common mode of both input sources moved from
VDDA/2 by cm_shift (benches/kazeli_tb.spice with that parameter, default 0, derived into
build/sweep/ by the Makefile). The macro's VCM and the bench ADC's reference stay at VDDA/2.
The run at 0 V reads the figures of the tone bench at tt to the last printed digit. The figures
at each input common mode are given below (source: extracted).

.. list-table::
   :header-rows: 1

   * - Input common mode
     - gain_db
     - thd_db
     - thd_adc_db
     - offset_mv
   * - 0.7 V (VDDA/2 - 0.2 V)
     - -0.082
     - -68.99
     - -63.86
     - 1.098
   * - 0.9 V (VDDA/2)
     - -0.090
     - -71.77
     - -65.58
     - 1.027
   * - 1.1 V (VDDA/2 + 0.2 V)
     - -0.098
     - -73.02
     - -67.22
     - 0.954

Over 0.4 V of input common mode the gain moves by 0.016 dB and THD by 4 dB, worst at the low
end (-69.0 dBc, 9 dB inside the -60 dBc limit). The cause of the trend was not investigated,
and the other corners were not run.


2.14 R22, R24, R25: the model bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kazeli.toml model --corner X`` (benches/model/bench.py, extracted core) was
run once at each corner on 2026-12-24. Its block runs give the OTA's DC transfer, each loop's
held-state noise and settling, the unit capacitance, the switch's injection and the section's
lag T; the model then gives the figures below, and the bench's own two-tone run gives the
transistors' 1 MHz figure. The table gives the main figures (model unless marked).

.. list-table::
   :header-rows: 1

   * - Corner
     - T (ns)
     - A0 (dB)
     - 1% THD (Vppd)
     - Noise (uVrms, estimate)
     - dr_db
     - 1 MHz, model
     - 1 MHz, extracted
     - match_1m_db
   * - tt
     - 1.77
     - 69.1
     - 2.06
     - 162.1
     - 72.98
     - -2.361
     - -2.314
     - 0.046
   * - ss_cold
     - 2.05
     - 67.1
     - 1.78
     - 134.6
     - 73.32
     - -2.350
     - -2.352
     - 0.002
   * - ss_hot
     - 2.28
     - 66.2
     - 1.64
     - 170.4
     - 70.51
     - -2.339
     - -2.326
     - 0.013
   * - ff_hot
     - 1.71
     - 69.4
     - 2.30
     - 189.3
     - 72.58
     - -2.364
     - -2.287
     - 0.076

The lag from the block run (1.77 ns at tt) is below the 2.0 ns that benches/sec1_lag.sp read
with the schematic biquad as the load and 10 uA units; the raised bias (C1) explains the
difference in part, and sec1_lag was not rerun. The transistors' window in the model bench
starts 20 samples after READY: on the tt run's table the 1 MHz figure read -2.31445 dB at 40
samples, -2.31379 at 20 and -2.31452 at 15, so the start transient moves it by under 0.001 dB
there (R25). Each run took 5 to 6.5 minutes on one core, the two-tone run about 4 of them. The
model's THD at 1 Vppd (-84 dBc at tt, -66 dBc at ss_hot) is lower than the transistors' (-71.8
and -62.8 dBc): the model takes only the OTAs' static curves, and its figure gates nothing.

2.15 R10: sizing the DR fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench without its two-tone run was run in copies of the tree with the bias patched.
Lowering VCP moved nothing (its diode 0.5/8 instead of 4/2 gave 73.33 against 73.33 dB at
ss_cold), because VCP sits 0.1 V above ground already at ss_cold and the PMOS cascodes do not
limit the swing, so lowering it further changes nothing. Lowering VCN, by widening its diode MB7 (1 um at L = 2 um in the design), gave
the figures below. Past about 4.5 um the OTA's sinks leave saturation altogether and the
operating point fails, so the fault sits at 4.3 um, which costs 9.4 dB at ss_cold, the larger
margin (7.3 dB) plus 2.1 dB.

.. list-table::
   :header-rows: 1

   * - MB7 width
     - dr_db ss_cold
     - dr_db ss_hot
     - dr_db tt
     - dr_db ff_hot
   * - 1 um (design)
     - 73.32
     - 70.51
     - 72.98
     - 72.58
   * - 4 um
     - 68.25
     - 64.44
     -
     -
   * - 4.3 um (the fault)
     - 63.93
     - 57.63
     - 68.98
     - 71.47
   * - 4.6 um
     - 52.49
     - 51.43
     -
     -
   * - 5, 6 and 7 um
     - no operating point of the OTA's DC transfer (5, 6 um); A0 of -3 dB (7 um)
     -
     -
     -

With the fault, the whole model bench, the two-tone run included, ran at ff_hot (match_1m_db
0.001 dB), so the fault does not stop the bench at any corner that was run.

With R27's output stack (2.20) the reference cascode MB2 follows the NMOS cascodes' density, so
MB1 tracks the sinks' drain voltage and a lower VCN raises every current before it starves the
sinks; VCN's diode is 2 um wide in the design. The model bench at ss_hot (``signoff sim
signoff/kazeli.toml model --corner ss_hot --samples 0``, the biquad's extraction with the new
device sizes on the old wiring) gave dr_db 71.62 dB with the design, the margin to 66 dB being
5.6 dB, and with the diode's width changed:

.. list-table::
   :header-rows: 1

   * - MB7 width
     - dr_db ss_hot
     - swing_vppd
     - a0_db
   * - 2 um (design)
     - 71.62
     - 2.86
     - 68.71
   * - 10 um
     - 72.40
     - 2.98
     - 58.86
   * - 12 um
     - 67.57
     - 1.78
     - 56.75
   * - 13 um (the fault)
     - 62.44
     - 1.20
     - 52.99
   * - 14 um
     - 50.07
     - 0.60
     - 30.56

13 um was taken for the fault on that netlist. The final design, with R36's CMFB (tails on VBN
at 12 uA) and its drawing, no longer starves at 13 um: the clean-clone CI of 6fc7d04 read
dr_db 71.47 dB at ss_hot with the fault (a0_db 58.7, swing_vppd 2.66), so the fault was not
caught. The model bench at ss_hot on the final design (``signoff sim signoff/kazeli.toml model
--corner ss_hot --samples 0``, in copies of the tree with the bias or the drawn OTA patched)
then gave:

.. list-table::
   :header-rows: 1

   * - Slip
     - dr_db
     - a0_db
     - model THD at 1 Vppd (dBc)
   * - none (design)
     - 71.72
     - 68.71
     - -83.1
   * - VCN diode 14, 15, 16, 18 um (2 um)
     - 71.39, 71.30, 71.22, 71.06
     - 58.57 to 58.32
     - -72.6 (14 um), -68.8 (18 um)
   * - reference cascode MB2 1, 1.5 um (11 um)
     - 70.91, 71.30
     - 67.96, 68.37
     -
   * - VCP diode 30, 50 um (10 um)
     - 71.68, 71.22
     - 54.59, 46.99
     - -67.8 (50 um)
   * - VCP diode 55 to 200 um
     - the bench stops: the first-order loop's step no longer settles
     -
     -
   * - NMOS cascodes at 3 and 2 um fingers (12 um), layout and schematic
     - 71.82, 71.92
     - 61.42, -
     - -69.5 (2 um)

The model's 1% THD level is set by the OTA's clipping, which the wider output stack holds at
every slip that leaves the OTA running, so the dynamic range no longer sees a bias slip. The
circuit fault that moves the model is therefore VCP set high, its diode 50 um wide instead of
10 um: it takes the model's A0 from 68.7 to 47.0 dB and its THD at 1 Vppd from -83.1 to -67.8
dBc, and the whole filter's THD at ss_hot from -70.3 to -48.05 dBc (gain -0.553 dB; ``signoff
sim signoff/kazeli.toml tone --corner ss_hot --samples 0`` in the patched copy). It is aimed at
the project row thd_ss_hot (tone.thd_db at ss_hot, at most -60 dBc), whose rerun is one tone
run.

2.16 R26: the sequencer's bench and flow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kazeli.toml seq_bench --corner tt`` gave failures 0 and unknowns 0 (3736
comparisons each on the RTL and the gate-level netlist, six power-up runs with the clock
stopped low, high and unknown). ``signoff sim signoff/kazeli.toml seq_flow --corner tt`` gave
setup slack 77.51 ns (slow corner), hold slack 0.107 ns (fast corner) and no violation, in
63 s. The planted reset-count fault, applied to a copy, gave 572 failures. With N_RST = 3 in a
copy, the bench (with its reference model at 3) passed and READY came 470 ns after EN; one
wake-up run at tt gave t_wake_us 2.0 against 2.1 with N_RST = 4, and gain_dc 0.989. The other
corners were not run with N_RST = 3.

2.17 Start-up kicks and the reset count
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias started on IBIAS alone: 10 uA charged the three OTAs' VBN gates for about 150 ns
before VBP, VCP and VCN moved. Two lvt followers from VCP (MB17, MB18 in kazeli_bias) now
kick VBN and VCN up while VCP is still near VDDA, and turn off as the started bias pulls VCP
down; MB16 cuts them in power-down. VCM then bound the whole filter (1% at 451 ns, tau about
88 ns), so kazeli_vcm drives VCM for about 140 ns after BIAS_EN (an RC one-shot) through a
copy of its divider at about eight times the current. The table gives t_start_ns of the block
bench (``signoff sim benches/blocks.toml bias_start --corner X``, schematic) and of the whole
filter (``signoff sim signoff/kazeli.toml startup --corner X``, extracted), before and after.
The whole filter's figures before the kicks are those of the last CI, except tt, which was
rerun (387.94 ns).

.. list-table::
   :header-rows: 1

   * - Corner
     - Block, before
     - Block, with kicks
     - Filter, before
     - Filter, with kicks
     - Filter, six samples, worst
   * - tt
     - 285.79
     - 196.77
     - 388
     - 210.78
     - 214.83
   * - ss_cold
     - 315.69
     - 247.34
     - 491
     - 314.88
     - 326.15
   * - ss_hot
     - 349.01
     - 272.89
     - 422
     - 223.41
     - 229.19
   * - ff_hot
     - 273.35
     - 166.80
     - 300
     - 141.84
     - 142.43

The enabled operating point did not move. The block bench's bias current read 57.51, 54.70,
56.75 and 58.96 uA at tt, ss_cold, ss_hot and ff_hot, as before, and its final bias voltages
agree within 0.01 mV. VCM is within 1% of its value 72, 116, 110 and 59 ns after EN (433 ns at
tt before). With the kicks, powerdown read 0.0013, 0.0005, 0.0032 and 0.109 uA, supply
1.513 mA at tt, and stability the same phase margins as before (DM worst 74.8, 77.8, 77.5 and
75.1 deg, CM worst 59.8, 61.8, 61.1 and 57.5 deg). The core's bench at tt
(``signoff sim signoff/kazeli_biquad.toml core --corner tt``) read resp_1m_db 0.346 dB. The
model bench at tt read dr_db 72.964 dB and match_1m_db 0.0468 dB with and without the kicks.

After the kicks, the start-up is set by the OTAs' output common mode in reset, which their CMFB
slews to VCM. A diagnostic deck that held all four bias lines at their final values for the
first 60 ns still read 167 ns at tt and 241 ns at ss_cold. At ss_cold the VCN follower lets go
of VCN before VBP can feed it, and VBN overshoots by 11% (doc/failures.md).

The wake-up bench was then run with the reset count N_RST at 4, 3, 2 and 1, each in a copy of
the tree with rtl/kazeli_seq.sv changed and ``make seq`` (``signoff sim signoff/kazeli.toml
wakeup --corner X``, extracted, kicks in place). READY rose 600, 500, 400 and 300 ns after EN.
The table gives t_wake_us and gain_dc.

.. list-table::
   :header-rows: 1

   * - N_RST
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 4
     - 2.1 / 0.98897
     - 2.2 / 0.99303
     - 2.2 / 0.98737
     - 2.1 / 0.98672
   * - 3
     - 2.0 / 0.98900
     - 2.1 / 0.99306
     - 2.1 / 0.98740
     - 2.0 / 0.98676
   * - 2
     - 2.0 / 0.98901
     - 2.0 / 0.99306
     - 2.0 / 0.98741
     - 1.9 / 0.98677
   * - 1
     - 1.8 / 0.98901
     - 1.9 / 0.99306
     - 1.8 / 0.98741
     - 1.8 / 0.98676

Each step of the count moves the response by one sample and leaves gain_dc within 5e-5, so the
integrators leave reset in the same state. After the release, the filter's own step response
takes 15 samples, and its 15th sample lies between -0.96% and -1.03% of the settled value in
every run (-0.997% at tt and -1.015% at ss_cold with N_RST = 4). The tenth of a microsecond between tt
and the slow corners comes from that sample, not from the bias. N_RST = 2 meets the 2 us
stretch row at every corner and releases the integrators 400 ns after EN, 74 ns after the
slowest mismatch sample of the bias start-up (326 ns at ss_cold) and 284 ns or more after VCM
is within 1%. N_RST = 1 gives 1.8 to 1.9 us, but its release at 300 ns comes before the bias
lines and the OTAs' common mode have settled at ss_cold, so it is not taken.

2.18 R30: the sequencer at power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

EN is the macro's reset: it must be low while VDDD ramps and for at least one CLK period after
(datasheet, section 2). The reset bench (benches/seq/kazeli_seq_reset_tb.sv) gained a case with
the clock running from time zero and EN low for two edges, checked every half cycle on the RTL
and on the gate-level netlist (into the figures of rows seq_bench and seq_reset), and a case with
EN high from time zero, printed apart as unknowns_en_high_rtl and unknowns_en_high_gate, which
gate nothing. benches/seq_power.sp runs the sequencer as kit transistors with VDDD ramped from
0 V over 10 us and the clock following it: one copy with EN low until 130 ns after the ramp
(row seq_power, wrong_outputs, every corner in CI), one with EN tied to VDDD (printed).

With the first sequencer (six flops, a counter), ``signoff sim signoff/kazeli.toml seq_power
--corner X`` gave wrong_outputs 0 at the four corners, CLK_EN 170 ns and READY 570 ns after EN.
With EN tied high READY rose during the ramp, at VDDD of 0.60 to 1.04 V, and a forced Icarus
start with READY high and the count short stayed there for 20 edges: READY high while the
integrators were held reset. The sequencer is now a shift chain from CLK_EN to READY with
INT_RST as READY inverted (2.19), which takes any start to the ready state within N_RST + 2
edges with EN high; EN low is still needed for a reset of the integrators at power-up. In the
CI run of section 3 (N_RST = 2) seq_power read wrong_outputs 0 at the four corners, CLK_EN 170
ns and READY 370 ns after EN; the copy with EN tied high raised READY during the ramp at VDDD of
0.74 to 1.03 V (0.56 V at ff_hot). The reset bench's EN-high case
(``benches/seq/seq_bench.sh``) reads 7 unknown outputs on the RTL and on the gate level, every
output known from the fourth edge on.

2.19 R33: the cuts of CI's cost, each measured alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each cut was run against the design without it, side by side on the same machine, with its
effect on the figures given below and whether it was taken. Times are ngspice's processor time
(``/usr/bin/time``) or a run folder's first to last file.

- The drawn core as simulated. Magic extracts each finger as a device: 402 MOS in the core
  against 154 in its schematic. ``make extract`` writes Magic's C-only extraction (``signoff
  extract`` of layout/extract.toml, which names nets after the schematic) with every device's
  parallel fingers merged into one device of nf fingers (layout/merge_fingers.py, 158 devices),
  every one of its 1233 wiring capacitors kept; the configurations give it as ``extracted``,
  which signoff holds to the schematic (netgen: circuits match uniquely) and to Magic's
  capacitance. Every whole-filter bench at tt (``signoff sim signoff/kazeli.toml tone response
  supply powerdown wakeup stability startup model --corner tt --samples 0 -j 4``) with the
  extraction as drawn and as merged, both sets at once: 1795 s against 1245 s of processor time
  (tone 319 against 220 s, response 321 against 204 s, model 380 against 284 s). Every figure
  agreed within 1e-5 of its unit except thd_db -71.768 against -71.885 dBc, thd_adc_db -65.579
  against -65.606 dBc, ipd_ua 0.0013 against 0.0011 uA and t_start_ns 387.9 against 405.6 ns
  (each far inside its limit); dr_db 72.964 dB and match_1m_db 0.0468 dB in both. The core
  bench at tt read resp_1m_db 0.3456 dB and the same overshoots (ov_v1_rst_pct 2.1202) in
  92 s. A run of the same tone deck with every wiring capacitor removed took the same time
  (50.9 against 51.3 s over 3 us): the fingers, not the capacitors, cost the time. The kit's
  threshold mismatch term is AGAUSS(0,1,1)/sqrt(l*w*mult) with w the device's whole width, so
  a merged device has the spread of its fingers averaged, as the schematic's devices of nf
  fingers have; its fixed-seed draws differ, since the list of instances changed (offset 3
  sigma about the mean -19.3 to +19.0 mV in the CI of section 3, against -22.3 to +23.2 mV).
  Taken.
- The sequencer. A 3 us tone run at tt took 30.8 s with the sequencer's 231 kit transistors
  replaced by sources (a profile, not a design) against about 51 s: the logic was 40% of every
  whole-filter run. rtl/kazeli_seq.sv is now a shift chain (the same sequence, checked by the
  sequencer's benches) with INT_RST as READY inverted: 177 transistors at N_RST = 4 and 121 at
  N_RST = 2. The tone deck at tt with 177 against 231 took 199 against 213 s side by side, with
  thd_db -71.831 against -71.885 dBc, gain_db -0.090262 against -0.090245 dB and offset_mv
  1.0254 against 1.0267; the wakeup bench read the same t_wake_us and gain_dc. Taken.
- The faults' reruns. A [[fault]] reruns its row at the row's corners. The VCN fault is aimed at
  the project row dr_ss_hot (model.dr_db at ss_hot, where the fault costs most: 57.63 against
  70.51 dB in 2.15) and the K1 fault at dc_gain_tt; the locked dr and the project row dc_gain
  keep every corner in the spec check. That is one model bench and one wake-up run in place of
  four each. With the K1 patch and ``make extract`` in a copy of the tree, the wakeup bench at
  tt read gain_dc -0.983. Taken.
- The tone and response runs' start. The windows still start 40 samples after READY (R8);
  READY comes 0.2 us earlier with N_RST = 2 (2.17), so the tone and response runs end at
  9.7 us instead of 9.9 us and the model's two-tone run at 7.6 us instead of 7.8 us. Taken.
- The core bench's held states at a 2 ns step ceiling instead of 0.5 ns: 85 against 92 s at
  tt, with ov_v1_p1_pct 1.399 against 0.336, ov_v1_p2_pct 1.376 against 0.321 and
  ov_v1_rst_pct 2.352 against 2.120: the overshoot of a 1 ns current step is misread. Not taken.
- ngspice's device bypass (``option bypass=1``) in the tone deck: 135 against 164 s at tt, with
  thd_db -62.91 against -71.88 dBc and gain_db -0.0847 against -0.0902 dB. Not taken.
- The model bench's OTA swing curve (benches/model/ota_dc.sp, 72 s a corner) needs gmin
  stepping at every point of its DC sweep (1800 iterations a point), whatever the step (1 mV
  or 10 mV). itl2 = 200 (113 s), rshunt = 1e12 and gmin = 1e-10 (57 s each) gave nothing; a
  servo gain of 50 or 5 in place of 5000 took 37 and 33 s, sampling the curve at other output
  levels. Not taken: CI fits without it, and the model's figures were not rerun with it.

2.20 R27: the OTA's headroom at 1.62 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_hot an operating point of the OTA bench with the outputs at VCM +/- 0.35 V showed every
device of the output stack at its knee: the PMOS cascode M8 with 0.175 V across it against a
Vdsat of 0.19 V (the folding node at 1.33 V), the NMOS cascode M11 with 0.133 V against
0.178 V, and the NMOS sinks held at 0.34 V by VCN, 0.15 V above their Vdsat. The four devices'
Vdsat added to 0.74 V of the 1.62 V supply. Trials on copies of the OTA and bias netlists
(the OTA bench at four corners) gave the following, each against a_035_db 47.8 dB at ss_hot:

- PMOS cascodes doubled alone: 47.6 dB. The folding nodes fell with the cascodes' Vsg.
- VCN lower alone (its diode 1.5 to 3 um): 46.4 to 48.9 dB, and A0 down to 55.6 dB, because
  VCN also biases the reference cascode MB2 (doc/failures.md).
- PMOS cascodes 96/0.5 with VCP raised and VCN lowered: 55 dB; the NMOS cascodes then limited.
- Every output-stack device at about half its current density (PMOS unit 18/0.75, cascodes
  144/0.5 and 96/1), MB2 at the NMOS cascodes' density: 63.3 dB. Taken.
- The same with the bias unit back at 10 uA: 64.8 dB, but the whole filter's THD at ss_hot
  stayed at -62.6 dBc against -69.6 dBc at 13.3 uA (tone bench at ss_hot, the biquad's
  extraction with the new device sizes on the old wiring, six mismatch samples -63.6 to
  -61.1 against -72.5 to -64.9 dBc). Not taken; the current comes down with part 2's layout
  fix of C1.

The wider stack put about three times the capacitance on the folding nodes, and the reset
state's margin as a follower (benches/ota_pm.sp, state c) fell from 68.8 to 58.1 deg at
ff_hot; the compensation capacitors went from 0.4 to 0.65 pF (63.2 deg). The CMFB mirror's
cascodes moved to 14/1 with the lower VCN. ``signoff sim benches/blocks.toml ota_ol
--corner tt,ss_cold,ss_hot,ff_hot --at cm_shift=-0.045,0,0.045`` (the OTA's common-mode
reference moved alone by cm_shift, R36) gave the figures below on the final schematic, against
the design before (first row of each corner, cm_shift 0).

.. list-table::
   :header-rows: 1

   * - Corner
     - a0_db
     - a_035_db
     - a_045_db
     - a_035_db, cm_shift -45 / +45 mV
     - idd_ua
   * - tt, before
     - 69.07
     - 64.74
     - 54.28
     -
     - 442.0
   * - tt
     - 70.48
     - 68.87
     - 66.29
     - 68.96 / 68.46
     - 450.9
   * - ss_cold, before
     - 67.09
     - 62.17
     - 48.31
     -
     - 434.2
   * - ss_cold
     - 69.38
     - 67.21
     - 62.53
     - 67.21 / 66.65
     - 442.9
   * - ss_hot, before
     - 66.24
     - 47.81
     - 35.59
     -
     - 443.6
   * - ss_hot
     - 68.72
     - 63.29
     - 47.19
     - 61.81 / 60.75
     - 452.7
   * - ff_hot, before
     - 69.40
     - 66.19
     - 59.87
     -
     - 445.7
   * - ff_hot
     - 70.87
     - 69.56
     - 67.96
     - 69.68 / 69.27
     - 454.3

Under 30 fixed-seed mismatch samples of the same bench (rows of benches/blocks.toml) a_035_db
read 61.63 to 63.79 dB at ss_hot and 66.41 to 67.74 dB at ss_cold. ``ota_pm`` on the final
schematic gave DM margins of 84.5 deg or more in states a and b and 63.2 to 67.7 deg in state
c, CM margins of 63.7 deg or more; the stability bench's locked rows are in the README.
(Schematic OTA.)

2.21 R29: the drawn input pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

layout/kazeli_ota.tcl draws M1 and M2 as eight drain-sharing pairs B A A B A B B A of 7.5 um
fingers (nf 8 in the schematic) about one centroid, TAIL strapped in the middle, FP and FN on
mirrored straps of equal length, and a dummy finger at each end. The dummies' gates and both
diffusions are on TAIL, not their gates on VSS as the finding proposed: with its gate on VSS a
dummy is a TAIL-to-TAIL device that signoff's LVS keeps, and LVS failed with three input-pair
devices against two. Wholly on TAIL it is dropped, and it loads neither folding node. The
extraction gives FP 84.03 fF and FN 83.72 fF (43.11 and 46.24 fF before, when FN also carried
the dummies' 21.75 um2 of junction; both grew with the wider output stack), and the four
virtual grounds 348.6 to 376.0 fF (350.5 to 377.9 fF before). The OTA's outline went from
77.0 x 47.6 to 77.0 x 52.3 um; the core's stayed 451.3 x 182.2 um.

The tone bench at tt (``signoff sim signoff/kazeli.toml tone --corner tt --samples 0``) read
offset_mv 1.026 before (commit 1052ead) and 1.048 after, so the extraction's systematic offset
is not the pair's. The extraction shows asymmetries in the array and its buses instead: G1A
couples to P2E 1.6 fF more than G1B and to P1E 1.2 fF less (about 1 mV of differential kick
on CI), G2A to G1B 32.6 fF more than G2B to G1A, and YP and YN differ by 8.2 fF to INT_RST.
They are left to part 2's work on the coupling (C1) and entered as C3 in section 1.

The core bench's held-state overshoots (``signoff sim signoff/kazeli_biquad.toml core
--corner tt,ss_cold,ss_hot,ff_hot``, extracted, in percent, tt / ss_cold / ss_hot / ff_hot)
moved as below. The same bench on the schematic core moved the reset figure from 6.85 / 12.57
/ 8.47 / 5.94 to 12.0 / 16.4 / 11.9 / 11.9, so the rise comes from the wider output stack
(its folding-node pole), not from the drawing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before (1052ead)
     - After
   * - ov_v1_rst_pct
     - 2.12 / 11.79 / 4.99 / 1.18
     - 5.35 / 13.45 / 6.66 / 4.46
   * - ov_v1_p1_pct
     - 0.336 / 0.186 / 0.197 / 0.288
     - 1.162 / 0.728 / 0.485 / 1.256
   * - ov_v1_p2_pct
     - 0.321 / 0.175 / 0.192 / 0.280
     - 1.153 / 0.713 / 0.479 / 1.255
   * - ov_y, worst state
     - 0.0013 / 0 / 0.0004 / 0.0026
     - 0.0008 / 0.216 / 0.0005 / 0.0020

The reset loop of integrator 1 at ss_cold (C2) now rings at 13.45%, about 54 deg for a
second-order loop: it stays open in signoff/pending for part 2, which judges every loop on the
extraction. These figures were taken with the CMFB before its R36 resizing (2.22).

2.22 R36 and R13: common modes and THD under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block benches first (``signoff sim benches/blocks.toml ota_ol vcm_dc --corner
tt,ss_cold,ss_hot,ff_hot``, rows vcm_mismatch and cmfb_mismatch of benches/blocks.toml, 30
fixed-seed samples, schematic). The OTA's output common mode against an ideal VCM read a sigma
of 24.8 mV at ss_hot before the CMFB's resizing, which a sensitivity sum over the devices' kit
mismatch terms put at 24.1 mV, most of it the feeds M26/M27 and the tails, whose current errors
are divided by the DDA's 32 uS. The resized CMFB (native pairs 30/0.9, tails 7/1, degeneration
45 um, about 75 uS) reads 10.7, 12.6, 10.9 and 9.3 mV at tt, ss_cold, ss_hot and ff_hot; with
degeneration 40 um and the mirror 6/3 it read 9.3 mV at ss_hot, but the stability bench's CM
margin fell to 49.8 deg at ff_hot (53.7 deg as built). VCM's divider alone read 3.1 to 3.4 mV
before and 1.5 to 1.8 mV with four times the area (res_high_po_0p69, 94 um). The block's
current is 19.9 uA at tt and 24.5 uA at ff_hot (1.98 V), as before; it settles to 1% 30 to
64 ns after BIAS_EN, and draws 0.7 nA at ff_hot in power-down.

``make mismatch-hot`` and ``make mismatch-cold`` then ran 30 fixed-seed samples of the tone
bench at ss_hot and at ss_cold with the extracted core (benches/mismatch_hot.toml and
benches/mismatch_cold.toml; every sample's figures are in build/mismatch_hot/spec/values.csv
and build/mismatch_cold/spec/values.csv). The table below gives the mean, sigma and range of
each figure; the common modes are the means over the tone window about VDDA/2.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot: mean, sigma
     - ss_hot: range
     - ss_cold: mean, sigma
     - ss_cold: range
   * - thd_db (dBc)
     - -70.13, 0.31
     - -70.84 to -69.43
     - -67.90, 1.02
     - -69.79 to -66.23
   * - gain_db (dB)
     - -0.082, 0.003
     - -0.087 to -0.073
     - -0.042, 0.003
     - -0.048 to -0.033
   * - vcm_mv
     - 0.2, 6.0
     - -10.4 to +14.0
     - -9.5, 6.1
     - -20.0 to +4.5
   * - cm_sec1_mv (first-order section)
     - -2.0, 17.8
     - -33.6 to +51.9
     - -9.0, 19.8
     - -44.2 to +51.5
   * - cm_bq1_mv (integrator 1)
     - 0.6, 10.5
     - -16.2 to +21.4
     - -4.6, 12.0
     - -23.0 to +19.1
   * - cm_bq2_mv (output)
     - -0.1, 14.0
     - -28.6 to +22.6
     - -6.2, 15.7
     - -39.3 to +19.6

Every one of the 60 samples is at or below -66.2 dBc, against the -60 dBc limit and the -61 dBc
aim (before: 5 of 30 above -60 dBc at ss_hot, worst -56.42). The worst THD is sample 10 at
ss_hot (-69.43 dBc; VCM -3.4, sec1 -16.3, integrator 1 -5.5, output -7.4 mV) and sample 3 at
ss_cold (-66.23 dBc; VCM +2.4, sec1 +15.3, integrator 1 +16.9, output +19.6 mV). The largest
common modes are sample 28 (sec1 +51.9 mV at ss_hot, +51.5 mV at ss_cold, VCM +14.0 mV at
ss_hot; THD -70.29 and -66.33 dBc), sample 23 at ss_hot (integrator 1 +21.4 mV, -70.00 dBc),
sample 17 at ss_cold (integrator 1 -23.0 mV, -67.36 dBc) and sample 7 at ss_cold (output
-39.3 mV, -69.49 dBc). THD no longer follows the common modes.

R36's budget of 15 mV is met by integrator 1 (10.5 and 12.0 mV at ss_hot and ss_cold) and by
the output at ss_hot (14.0 mV), and missed by the output at ss_cold (15.7 mV), by the
first-order section (17.8 and 19.8 mV) and by VCM inside the filter (6.0 and 6.1 mV against
5 mV). VCM follows the section's
common mode (about 0.27 of it, sample by sample): the section's switched capacitors carry its
CMFB error into the divider's 22 kohm, and VCM's shift moves the section's reference in turn.
A trial with the divider at half its resistance (47 um strips, 40 uA at tt) in a copy of the
tree, six samples at ss_hot (``signoff sim benches/mismatch_hot.toml tone --corner ss_hot
--samples 6``), moved the section's common modes by a factor of about 0.85 and VCM's mean by
+3 mV, with THD -70.50 to -70.10 dBc: not taken, since the THD has 9 dB of margin and the current
is to come down in part 2. The miss stays in signoff/pending (cm_budget).

2.23 R28, C1 and C2: the robust core, part 2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Stability on the extraction (R28). Each virtual ground of the drawn core is now two ports,
the network side G1A to G2B (switches, top plates, top bus) and the gate side I1A to I2B (the
OTA's input pin and 2.25 um of wire), cut 1 um above the pin; each CMFB's sense gates are
ports S1P to S2N. kazeli_top and the benches join them. benches/stability.sp holds the phase
lines at DC in P1, P2 and reset and breaks each loop between the two sides of a virtual ground
(DM) and between an output and its sense port (CM), on the extraction that signoff supplies.
The first-order section is not drawn and stays on its schematic network. The figures below
are the worst state of each row, from ``signoff sim signoff/kazeli.toml stability --corner
tt,ss_cold,ss_hot,ff_hot --samples 0`` on commit 5f41f66 (11.4 uA units, gmin 1e-10 S; the
CI run of 3.4 gives the same):

.. list-table::
   :header-rows: 1

   * - Row (deg)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - pm_bq1: P1 / P2 / reset
     - 90.1 / 91.5 / 70.6
     - 104.0 / 97.4 / 71.7
     - 94.4 / 94.9 / 71.6
     - 88.7 / 90.7 / 71.1
   * - pm_bq2: P1 / P2 / reset
     - 82.3 / 94.0 / 71.3
     - 84.1 / 106.7 / 72.3
     - 83.6 / 98.1 / 72.3
     - 82.6 / 92.6 / 71.8
   * - cmpm_bq1 (worst, P1)
     - 67.9
     - 67.8
     - 68.6
     - 65.9
   * - cmpm_bq2 (worst, P2)
     - 55.6
     - 58.7
     - 57.5
     - 52.1
   * - pm_sec1 / cmpm_sec1 (schematic network)
     - 84.1 / 56.1
     - 86.3 / 59.1
     - 84.5 / 57.8
     - 83.4 / 53.3

Every loop has at least 70.6 deg DM and 52.1 deg CM. The extraction is not the weaker case:
the same bench on the schematic core (``--schematic``, 13.3 uA units) read pm_bq1 65.0, 69.1,
68.7 and 64.5 deg, because the drawn core's 330 fF on each virtual ground lowers the loops'
crossovers (162 MHz in reset at ss_cold). The old stand-in (schematic network with 30 to 35 fF
of estimated load, CI of 8c6af87) read 66.1 deg worst. Before the layout change of C1, the
extraction, in a copy whose input-pair gates were renamed to the gate side, read pm_bq1 69.9,
71.4 and 71.1 deg at tt, ss_cold and ss_hot (13.3 uA units); its ff_hot run found no
operating point in P1 and P2 (doc/failures.md).

C2 is not a margin. The loop of integrator 1 in reset at ss_cold has 72.2 deg with a
sensitivity peak of 0.86 dB (loop gain written from the bench's probe, 13.3 uA units, with
1 Gohm from each node to ground, the bench's first convergence aid), while
the core bench's 5 uA step into V1 overshoots 13%. The step reads V1's closed-loop output
impedance: the virtual ground follows V1 through the reset switch's resistance, and that
impedance, from an AC current into V1 in the same state, peaks 1.1 dB above its value at 1 MHz
near 126 MHz. A second-order loop of 72 deg would overshoot about 1% for a step at its
input. Integrator 2 in the same state, with the bench ADC's 1 pF on Y, overshoots 0.07%.
reset_loop_extracted has left signoff/pending.

Coupling (C1). layout/kazeli_biquad.tcl now orders the top bus G1B, gap, G1A, gap, VSS, gap,
G2B, gap, G2A, with only integrator 1's K1BT beside the G lines and K3's lines away from K1's
and K4's; the input wires beside the OTAs follow the same order with a VSS wire between the
integrators; integrator 2's switch rows sit above integrator 1's, and the OTAs 24 um higher.
The G verticals shrank from about 191, 199, 133 and 141 um to 140, 149, 70 and 78 um. The
merged extraction before (commit 03f1a0d) and after (5f41f66), each virtual ground's two sides
summed and the capacitor between them left out, in fF:

.. list-table::
   :header-rows: 1

   * - Net
     - Total
     - to G1A
     - to G1B
     - to G2A
     - to G2B
     - to other integrator's top plates
   * - G1A
     - 362.5 / 333.6
     - 
     - 26.1 / 32.6
     - 39.7 / 3.3
     - 0.3 / 1.0
     - 62.3 / 60.8 (K3AT, K5AT, K6AT)
   * - G1B
     - 357.1 / 332.1
     - 26.1 / 32.6
     - 
     - 32.9 / 0.1
     - 30.5 / 3.1
     - 58.7 / 58.5 (K3BT, K5BT, K6BT)
   * - G2A
     - 375.6 / 330.9
     - 39.7 / 3.3
     - 32.9 / 0.1
     - 
     - 9.0 / 18.5
     - 18.0 / 14.1 (K1AT, K4AT)
   * - G2B
     - 349.3 / 326.2
     - 0.3 / 1.0
     - 30.5 / 3.1
     - 9.0 / 18.5
     - 
     - 13.8 / 14.3 (K1BT, K4BT)

The coupling between the integrators fell from 30 to 40 fF to 3.3 fF or less: about 1 fF
from eight or nine metal 4 crossings of metal 3 lines, the rest array coupling over several
um. Each pair's own coupling rose (G1A-G1B 26.1 to 32.6 fF, G2A-G2B 9.0 to 18.5 fF), but each
net's total plus its pair coupling, the differential load, still fell (G1A 388.6 to 366.2,
G2A 384.6 to 349.4 fF). The coupling to the other integrator's top plates is unchanged: it
lies between neighbouring top-plate tracks inside the array, whose order follows the sites
table, and only a new arrangement of the array would move it. The core grew from 451.3 x
182.2 to 459.3 x 186.2 um. At 13.3 uA units the tone bench read THD -70.18 and -67.74 dBc at
ss_hot and ss_cold against -70.28 and -67.82 before, so the coupling was not what cost THD at
ss_hot in 2.10: the settling of P2 on the wiring's load to VSS was.

Current. With the drawn loops judged and the coupling down, the bias unit was scanned through
the reference diode MB1 (the reference cascode MB2 at the NMOS cascodes' density with it;
the cascode bias diodes fed by one unit track by themselves). Runs with ``signoff sim`` at
each width, extracted core of 03f1a0d, ``--samples 0``:

.. list-table::
   :header-rows: 1

   * - MB1 / MB2 (um)
     - Unit (uA)
     - idd at tt (mA)
     - THD ss_hot / ss_cold (dBc)
     - a_035_db ss_hot (dB)
     - Worst DM / CM margin, ss_cold and ss_hot (deg)
   * - 3 / 11
     - 13.3
     - 1.541
     - -70.28 / -67.82
     - 63.3
     - 69.6 / 58.0
   * - 3.25 / 11.92
     - 12.3
     - 1.426
     - -69.32 / -68.13
     - 
     - 
   * - 3.5 / 12.83
     - 11.4
     - 1.329
     - -67.26 / -67.95
     - 64.7
     - 69.2 / 56.6
   * - 3.6 / 13.2
     - 11.1
     - 1.294
     - -66.20 / -67.84
     - 64.9
     - 69.2 / 56.3
   * - 3.75 / 13.75
     - 10.7
     - 1.245
     - -64.55 / -67.13
     - 65.1
     - 69.1 / 56.0

(Phase margins of this scan are from the schematic stand-in of that commit.) THD at ss_hot
sets the limit: the OTA's gain at the swing rises as the current falls, but integrator 2's
settling residual in P2 at ss_hot doubles at 11.4 uA and triples at 10.7 uA. MB1 is 3.5 um:
1.329 mA at tt, 0.21 mA less, with ss_hot within 0.7 dB of ss_cold. Below it ss_hot falls
faster (1.1 dB for the next 0.3 uA, 2.7 dB for the next 0.7 uA). The 30-sample runs on this design are in 2.24.

2.24 R13 and R36 on the final design of part 2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make mismatch-hot`` and ``make mismatch-cold`` on commit 5f41f66 (11.4 uA units, shielded
core; 30 fixed-seed samples each, extracted core, run on six cores beside the CI run of 3.4).
Common modes are about VDDA/2 in mV; the figures of 2.22 (13.3 uA units, 6fc7d04) follow
each slash:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot: mean, sigma
     - ss_hot: range
     - ss_cold: mean, sigma
     - ss_cold: range
   * - thd_db (dBc)
     - -66.93, 0.83
     - -68.65 to -65.16
     - -67.64, 1.41
     - -70.07 to -65.03
   * - gain_db (dB)
     - -0.107, 0.005
     - -0.119 to -0.098
     - -0.060, 0.006
     - -0.071 to -0.048
   * - vcm_mv
     - 1.8, 6.4 / 6.0
     - -13.4 to +15.8
     - -8.4, 6.2 / 6.1
     - -22.7 to +5.6
   * - cm_sec1_mv (first-order section)
     - -0.3, 17.4 / 17.8
     - -34.4 to +50.2
     - -7.8, 19.2 / 19.8
     - -44.5 to +48.9
   * - cm_bq1_mv (integrator 1)
     - 1.5, 13.2 / 10.5
     - -29.2 to +27.4
     - -4.0, 14.7 / 12.0
     - -36.8 to +24.5
   * - cm_bq2_mv (output)
     - 4.0, 14.7 / 14.0
     - -18.8 to +34.3
     - -1.5, 16.3 / 15.7
     - -27.9 to +33.3

Every one of the 60 samples is at or below -65.03 dBc (-66.2 dBc before, at 0.21 mA more).
The worst is sample 10 at both corners (-65.16 dBc at ss_hot, -65.03 at ss_cold; at ss_cold
its common modes are VCM -14.9, sec1 -25.0, integrator 1 -17.6 and output -21.6 mV). The
largest common modes, sample 28's section (+50.2 and +48.9 mV) and sample 20's integrator 1
at ss_cold (-36.8 mV), read -67.14, -65.50 and -69.20 dBc. With less current the CMFB's gain
is lower and the OTAs' output common modes spread a little more: integrator 1 still meets
R36's 15 mV (13.2 and 14.7 mV), the output meets it at ss_hot (14.7 mV) and misses it at
ss_cold (16.3 mV), and the section (17.4 and 19.2 mV) and VCM (6.4 and 6.2 mV against 5) miss
it as before; they stay in signoff/pending (cm_budget).

3. CI budget
------------

3.1 Processor time, before and after the economy step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One CI must stay within 5,500 processor-seconds (the user time of the whole ``.ci/run``), end
within 60 minutes on 2 cores and within about 20 minutes on 8. Before the step, a clean clone of
d2d574c (empty HOME, 8 cores) ended SIGNOFF PASS in 1923 s and 11,036 processor-seconds; the
same clone under ``taskset -c 0,1`` took 9,322 s. After it, ``git clone /work/main /tmp/ci8 &&
cd /tmp/ci8 && HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run`` on d3cdc31 (2026-12-25, 8
cores) ended exit 0 in 751 s (12.5 minutes) and 4,292 processor-seconds: SIGNOFF PASS on
signoff/kazeli.toml (30 of 30 spec items, 3 of 3 faults) and SIGNOFF OPEN on
signoff/kazeli_biquad.toml on its pending row alone. The table gives each check's runs and the
sum of their run times (each run's folder from its first file to its last; a run is one
ngspice thread). Before, these are the figures measured on the d2d574c clone; after, those of
the d3cdc31 clone. The sum exceeds the processor time where more runs than cores share the
machine: the two configurations run side by side.

.. list-table::
   :header-rows: 1

   * - Check
     - Runs before
     - Seconds before
     - Runs after
     - Seconds after
   * - tone (4 corners, 6 mismatch samples at tt)
     - 10
     - 3851
     - 10
     - 1589
   * - response (4 corners, response_late at ss_hot)
     - 5
     - 2184
     - 5
     - 938
   * - model (block runs and one two-tone run, 4 corners)
     - 40
     - 1614
     - 40
     - 799
   * - core bench (signoff/kazeli_biquad.toml, 4 corners)
     - 4
     - 1468
     - 4
     - 693
   * - VCN fault (model bench)
     - 40
     - 1300
     - 10
     - 195
   * - wakeup (4 corners)
     - 4
     - 722
     - 4
     - 272
   * - K1 fault (make extract, wakeup)
     - 4
     - 544
     - 1
     - 89
   * - supply (tt)
     - 1
     - 269
     - 1
     - 119
   * - startup (4 corners, 6 mismatch samples at tt)
     - 10
     - 265
     - 10
     - 103
   * - powerdown, stability (4 corners each)
     - 8
     - 240
     - 8
     - 105
   * - seq_power (4 corners; new with R30)
     -
     -
     - 4
     - 23
   * - seq_bench, seq_flow, the sequencer and layout faults
     -
     - not given
     - 4
     - 64
   * - processor time of the whole run (user)
     -
     - 11,036
     -
     - 4,292
   * - wall time, 8 cores
     -
     - 1923
     -
     - 751

Section 2.19 gives each cut alone. On 2 cores, ``git clone /work/main /tmp/ci2 && cd /tmp/ci2
&& HOME=$(mktemp -d) /usr/bin/time -v taskset -c 0,1 bash .ci/run`` on 40b68e7 (the same tree
with the sequencer bench's reset runs tallied by one function) ended exit 0 in 2304 s (38.4
minutes) and 4,409 processor-seconds, with the same verdicts (spec check 2091 s, faults 190 s)
and a spec/values.csv identical to that of the 8-core run. That leaves 21 minutes of the 60
that the economy step allows and 2,600 of 7,000 processor-seconds for the second corner. The
final tree, bdf1808 (comments, a pending reason and documents changed since), ran the same way
on 8 cores (``git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) /usr/bin/time bash
.ci/run``): exit 0 in 767 s and 4,267 processor-seconds, with the same verdicts.

3.2 Earlier runs
~~~~~~~~~~~~~~~~

CI must end within about 25 minutes on 8 cores and within 120 minutes on 2. The first cut, every
block schematic, took 1694 s on a clean clone (spec 1228 s, the K1 fault on the 31.5 us response
bench 458 s). Once the core is extracted, the simulations are measured first: with eight runs
sharing the 8 cores, the whole filter with the extracted core took 42 s a simulated microsecond
at tt (tone, 426 s for 10.2 us) and 37 s/us in the three-tone response run; the same run with
the schematic core's devices as drawn and no wiring capacitance took 34 s/us at ss_hot. The
drawn core has 402 transistors against 154 in its schematic, since every finger is extracted as
a device, and 1233 wiring capacitors. The core bench alone (3.5 us held at a 0.5 ns step ceiling
and a 10.4 us clocked run) took 251 s.

The table gives the runs of one CI, in simulated microseconds of the whole filter, and their
processor time at 42 s/us.

.. list-table::
   :header-rows: 1

   * - Check
     - Runs
     - Whole-filter us
     - Processor time, s
   * - tone (4 corners, 6 mismatch samples at tt)
     - 10
     - 99
     - 4160
   * - response (4 corners, response_late at ss_hot)
     - 5
     - 49.5
     - 2080
   * - supply and wakeup (4 corners each)
     - 8
     - 46
     - 1930
   * - startup (4 corners, 6 samples), powerdown, stability
     - 18
     - clock held or AC
     - about 600
   * - K1 fault (make layout, extraction, wakeup at 4 corners)
     - 4
     - 18
     - 760
   * - core configuration (DRC, LVS, extraction, core bench at 4 corners, layout fault)
     - 4
     - core alone
     - about 1600
   * - total
     -
     -
     - about 11100

That is about 23 minutes on 8 cores if the runs fill them and about 95 minutes on 2. Six more
tone runs for R13 at ss_hot would add 2520 s (about 5 minutes on 8 cores, 21 on 2), so R13 runs
outside CI (2.9). The cuts made to reach this budget: KLU in every transient deck, the three
response tones in one run (2.11, from 22.2 to 9.9 us a run), tone and response runs ending at
9.9 us with the time step bounded at 2 ns (tone.sp gives the effect on THD), response_late at
ss_hot only, the wake-up run ending at 4.4 us (from 6.2), the core's held states of 1 us each,
the K1 fault aimed at the wake-up run, and the two configurations run side by side.

``git clone . /tmp/ci && cd /tmp/ci && HOME=$(mktemp -d) bash .ci/run`` on 2026-12-24 (8
cores) took 1742 s with the tone run bounded at 1 ns and ending at 10.2 us: SIGNOFF OPEN on
both configurations, the spec check of signoff/kazeli.toml 1511 s, its faults check 215 s, and
signoff/kazeli_biquad.toml alongside (spec 506 s, DRC 38 s, LVS 9 s, extraction 8 s, faults
12 s). The spec check's runs, each timed from its start to its end with about nine runs
sharing the 8 cores, took 11071 s in all; the ten tone runs were 57% of it and the five
response runs 28%. A tone run bounded at 2 ns took 18% less time at ss_hot and moved thd_db by
-0.064 dB (ss_hot) and +0.081 dB (tt), and the tone and response windows end by 9.8 us, so
both benches now end at 9.9 us with a 2 ns bound.

The same command on the tree with that cut took 1392 s (23.2 minutes): SIGNOFF OPEN on both
configurations, the spec check 1205 s (its runs 9107 s in all, the longest 622 s), the faults
check 170 s, and signoff/kazeli_biquad.toml alongside (spec 442 s, DRC 35 s, LVS 10 s,
extraction 10 s, faults 13 s). The README's figures are from this run. The 2-core time was not
run; from the processor time it is estimated at about 90 minutes.

With the model bench and the DR fault, ``git clone /work/main /tmp/ci3 && cd /tmp/ci3 &&
HOME=$(mktemp -d) bash .ci/run`` on 2026-12-24 (commit fa30dc8, 8 cores) took 3885 s (64.8
minutes): SIGNOFF PASS on signoff/kazeli.toml (27 of 27 spec items, 3 of 3 faults) and SIGNOFF
OPEN on signoff/kazeli_biquad.toml (the tool: row of signoff/pending), exit 0. Set-up, build and
tests took about 5 minutes, the spec check of signoff/kazeli.toml 2586 s and its faults check
1265 s; signoff/kazeli_biquad.toml ran alongside (spec 924 s). The runs, each timed from its
first file to its last, took in all:

.. list-table::
   :header-rows: 1

   * - Check
     - Runs
     - Seconds in all
   * - tone (4 corners, 6 mismatch samples at tt)
     - 10
     - 8476
   * - response (4 corners, response_late at ss_hot)
     - 5
     - 5034
   * - model (4 corners)
     - 4
     - 3130
   * - wakeup, supply, powerdown, startup, stability, seq_bench, seq_flow
     - 26
     - 3309
   * - faults: K1 (wakeup at 4 corners), DR (model at 4 corners), sequencer
     - 9
     - 3633
   * - core configuration: core bench at 4 corners
     - 4
     - 3479

The 25-minute aim is missed by 40 minutes. What the logs show:

- Runs took longer than on the machine of the 1392 s run. The core configuration's spec
  check, whose decks did not change, took 924 s against 442 s. A tone run at tt took 1145 s in
  this CI, where about twelve simulations shared the 8 cores while the core configuration ran,
  and the mismatch samples 626 to 687 s later in the run; the same deck took 388 to 435 s here
  afterwards, alone or with up to seven others. The cause of the spread was not found: the
  host's own load cannot be seen from here.
- The model bench and the DR fault add eight whole-filter runs of 7.8 us and their block runs
  (3130 s, and 2484 s of the faults row). signoff ran each fault's corners two at a time, so the DR
  fault set the faults check at two model benches end to end (1265 s).

Tried, each on a copy of this run's tt decks (``ngspice -b`` in /tmp, not kept):

- Time step bound 5 ns instead of 2 ns in the tone run: 360 s against 388 s (eight runs
  sharing the cores), thd_db -71.38 against -71.85 dBc; in the model's two-tone run 309 s, with
  resp_1m_db within 0.002 dB; 10 ns was slower (348 s). The bound is not what limits the step:
  a 9.9 us tone run takes about 19900 time points against the 4950 that 2 ns enforces.
- Gear integration instead of trapezoidal in the tone run: 520 s against 393 s, 29500 time
  points, thd_db -71.27 dBc.
- A shorter tone window start is excluded by R8 (at least 40 samples after READY).

Neither cut is taken. From the whole-filter microseconds of one CI (253 us at about 40 s/us,
the tone deck's speed measured afterwards) and the other runs at that speed, one CI is about
13500 s of processor time, about 113 minutes on 2 cores if both stay busy: under the 120-minute
limit with little margin, and over it if the runs are as slow as in this CI. The 2-core time was
not run. The item stands in signoff/pending (ci_time).

The same command on ab36df0 (the model bench reading the extraction through
model.netlist.logical_lines; every figure of spec/values.csv identical to fa30dc8's) took 2265 s
(37.8 minutes) on the same machine: SIGNOFF PASS on signoff/kazeli.toml, SIGNOFF OPEN on
signoff/kazeli_biquad.toml, exit 0; the spec check 1293 s (its runs 9769 s in all: tone 4238,
response 2504, model 1521), the faults check 953 s (DR fault 1806 s, K1 fault 754 s in all),
and the core configuration's spec check 410 s (runs 1545 s). Its runs took about half the time
of fa30dc8's, with the same decks: the machine's speed varied by a factor of two between the two
runs. Both miss the 25-minute aim. Its runs total about 13900 s, about 116 minutes on 2 cores at
that speed if both stay busy.

3.3 The robust core, part 1
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wider output stack, the resized CMFB and VCM, the tone bench's common modes and the new
fault row were measured on clean clones with an empty HOME, ``git clone /work/main /tmp/ci &&
cd /tmp/ci && HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run``:

- 6fc7d04 under ``taskset -c 0,1``: exit 2 in 2,682 s (44.7 minutes), 5,091 s user and 52 s
  system. signoff/kazeli.toml passed 30 of 30 spec items and failed its faults check on the
  VCN fault (2.15); signoff/kazeli_biquad.toml ended SIGNOFF OPEN on its pending row. The other
  six cores ran ``make mismatch-hot`` and ``make mismatch-cold`` at the same time.
- 8c6af87 on 8 cores (the same design with the VCP fault and its row thd_ss_hot): exit 0 in
  869 s, 5,143 s user and 54 s system. SIGNOFF PASS on signoff/kazeli.toml (31 of 31 spec
  items, 3 of 3 faults) and SIGNOFF OPEN on signoff/kazeli_biquad.toml on its pending row
  alone. Every figure in its spec/values.csv equals the 6fc7d04 run's; the new row reads
  -70.28 dBc.

Against d3cdc31 (4,292 processor-seconds on 8 cores), one CI costs about 900 processor-seconds
more, within the 5,500 of the budget with about 300 to spare. The 8c6af87 run was not repeated
on 2 cores; its fault rerun is one tone run at ss_hot in place of one model bench run.

3.4 The robust core, part 2
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Commit 5f41f66 (split ports, stability on the extraction, shielded virtual grounds, 11.4 uA
bias unit) on a clean clone with an empty HOME, on 2 cores: ``git clone /work/main /tmp/ci &&
cd /tmp/ci && HOME=$(mktemp -d) taskset -c 0,1 /usr/bin/time -v bash .ci/run``. Exit 0 in
2,605 s (43.4 minutes), 5,041 s user and 48 s system, 5,088 processor-seconds. SIGNOFF PASS on
signoff/kazeli.toml (31 of 31 spec items, 3 of 3 faults; spec check 2,451 s, faults 115 s) and
SIGNOFF OPEN on signoff/kazeli_biquad.toml on its pending row alone. ``make mismatch-hot`` and
``make mismatch-cold`` ran on the other six cores at the same time (2.24). A clean clone of
7070a03 (the same design; comments, documents and the reason text of signoff/pending changed)
on 8 cores, ``HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run``: exit 0 in 728 s, 4,345 s user
and 45 s system (4,390 processor-seconds), the same verdicts, and a spec/values.csv equal to
the 2-core run's. The two runs' processor time differs by 14% on the same work.

The stability bench now simulates the extracted core: 18 operating points and AC sweeps a
corner, about 30 s a corner on one core and 60 s at ff_hot, against about 15 s on the
schematic network. With the smaller bias current the other benches cost about the same, and
one CI costs 109 processor-seconds less than 8c6af87's (5,197), within the 5,500 of the budget.
