Design review: cases from the second review of the plan
=======================================================

The second review read the plan and the specification and simulated nothing. Each case below held for the plan;
each entry says, in the project's own words, what the case was, what the simulation showed, and what changed. The
third case of that review did not hold (see the end).

Case 1: the clocked sequencer against the power-down limit
-----------------------------------------------------------

The plan counted only the sequencer's leakage, and only once synthesised, while its clock must run in power-down so
that en can be sampled. With the kit's latch clock gate (sg13g2_slgcp_1) clocked at 100 MHz and the 30 cells of a
quick synthesis held in their power-down state, the sequencer alone drew 1.79 uA at fast_hot (ff, 1.32 V, 100 C),
1.39 uA of it switching inside the clock gate, against the 1.5 uA that the budget leaves it.

Change: the sequencer's clock gate is an OR of clk and not(en | busy), glitch-free because its enable changes only
while clk is high; every register runs behind it. The kit cells that stand in for the sequencer's current
(reetia_seq_load: the gate, 7 flops, 21 gates) sit in the supply and power-down benches with clk running from the
first work item on. Figure: the power-down bench at fast_hot gives ipd_ua = 3.33 uA for the whole circuit
(the whole `signoff run` of 2026-12-25 on the circuits of commit 43b536d), limit 5 uA. Since issue 7 the
sequencer's own synthesised gate netlist (the flow's synthesis, 29 kit cells with the OR gate sg13g2_or2_1 as the
clock gate) stands in those benches in place of reetia_seq_load, driven by the same clk, rst_n and en.

Case 2: a hold-off after every reset against the 200 ns wake-up
----------------------------------------------------------------

A hold-off counter started by every rise of rst_n would have delayed a wake-up right after a short reset by the
time vbp needs after power-up (about half a microsecond or more), though vbp had not moved, and the user had no
signal for its end.

Change: the sequencer has no hold-off; wake-up is always timed from en. rst_n must stay low after vdd has risen
until vbp has settled; the powerup bench releases rst_n at 3 us, the datasheet's least time, and holds vbp within
1 mV of its final value before that (project row powerup_bias_settled). The modes bench measures a reset in
mid-read, timed from rst_n's rise.

Case 3 (did not hold)
---------------------

The case assumed 10 to 40 nA a square of NMOS leakage; at the minimum length used for every switch the kit's lv
NMOS leaks about 0.4 nA a square at ff and 100 C, so the open X-side switch (18 / 0.13 um, widened since for the
phase margin at slow_cold) leaks about 60 nA against the replica's 0.2 uA. The powerdown bench at fast_hot holds
Cc's X plate within 0.10 mV of vpx after 3 us (-0.10 mV; project row plate_hold, within 5 mV), in the whole
`signoff run` of 2026-12-25 on the circuits of commit 43b536d.
