Kazeli: cases of the second review of the plan
==============================================

Cases found by reading the plan and the specification that held for the plan, each with the
run that showed it and what the design does now. Figures are from the schematic netlists.

1. The ADC's track window had no latest closing time
----------------------------------------------------

The plan's interface window let the ADC's track switch close at any time from 5 ns after CLK
falls, and the bench closed it at exactly 5 ns, the easiest end. A track that closes late
leaves integrator 2 too little of P2 to recover from the 1 pF kick before K4 and K6 sample Y,
and the residual acts as extra damping.

Run: ``signoff sim benches/review.toml response_window --corner ss_hot --at tdtrk=5n,15n``
and ``--at tdtrk=42n`` (benches/response.sp with the track start moved). At ss_hot the 1 MHz
response read -2.232 dB with the track closing at 5 ns, -2.240 dB at 15 ns and -2.894 dB at
42 ns, outside the -2.85 dB limit; at 42 ns the same run's gain at 200 kHz also fell, to
-0.447 dB (-0.106 dB at 5 ns).

Now: the interface window closes the track 5 to 15 ns after CLK falls (README, Interface;
spice/kazeli_top.spice). 15 ns leaves about 30 ns, over 5 time constants of integrator 2 at
ss_hot, and 10 ns of room for the ADC's own timing spread inside the window. The project's row
response_late (signoff/kazeli.toml) runs the response at the late end at every corner, beside
the locked rows at the early end.
