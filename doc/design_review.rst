Kazeli design review
====================

1. Findings and their coverage
------------------------------

The plan was reviewed three times before design work: before the first circuit (R1 to R10,
with a second reading that found case S1), after the first whole filter on transistors (R11
to R16), and for the drawn core and for the model, logic and datasheet (R17 to R26). The table
below gives each finding with its failing case, severity, fix and the test or run that covers
it. "CI" is a row or check of ``signoff run`` that ``.ci/run`` runs at every corner; a recorded
run was made once with the command given, and its figures are in section 2. Figures say
whether they come from the schematic or from the extracted core.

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
     - Recorded run ota_ol at ss_cold (2.3); tone at ss_cold in CI. The model's swing curve
       comes with the model (signoff/pending).
   * - R4
     - Five THD contributors at -70 dBc add to -56 dBc.
     - high
     - Amplitude-sum budget of -61.4 dBc; at least 1 dB of margin on the filter's own output.
     - Rows thd, thd_mismatch and thd_mismatch_hot in CI; the model's contributor printout
       comes with the model (signoff/pending).
   * - R5
     - Settling budget and gm stated at different corners.
     - medium
     - gm >= 1.05 mS at ss_hot; OTA 360 uA.
     - Recorded run settle_p2 (2.4); see R16.
   * - R6
     - A planted phase fault on K3 moves no magnitude.
     - medium
     - The fault swaps the K1 branch's phases.
     - The [[fault]] k1_phase_swap in CI (now aimed at the sign row dc_gain, R18, R23).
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
     - Size it from the measured DR margin plus 2 dB.
     - Comes with the model (signoff/pending, fault_dr).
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
     - See section 2.6.
     - Recorded runs (2.6); response_1m in CI with the extracted core.
   * - R13
     - Mismatch ran only at tt.
     - medium
     - Six fixed-seed samples of the tone bench at ss_hot.
     - Project rows gain_mismatch_hot and thd_mismatch_hot in CI.
   * - R14
     - CI over 30 minutes once the core is extracted.
     - high
     - Faults on short benches, 50-sample tone windows, budget in numbers.
     - Section 3.
   * - R15
     - Corners never cross passives against transistors.
     - medium
     - The specification's four crossings, each block's shortest bench once.
     - Recorded runs (2.7).
   * - R16
     - Integrator 2's P2 residual 0.74% at ss_hot against 0.2%.
     - medium
     - See section 2.4.
     - Recorded runs settle_p2 (2.4).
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
       (settled output over the DC input, with its sign) of the 6.2 us wake-up run. The layout
       fault edits the site table and is rebuilt the same way.
     - The faults check of both configurations in CI.
   * - R19
     - CI's budget does not close.
     - high
     - KLU in transient decks, 10-sample windows at 1 and 3 MHz, response_late at ss_hot only,
       the two configurations side by side.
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
   * - R22 to R26
     - Model, logic and datasheet plan.
     - (open)
     - Not built yet: the model, the sequencer's bench and flow and the datasheet stand in
       signoff/pending.
     - signoff/pending.
