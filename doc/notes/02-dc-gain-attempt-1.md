# Open-loop DC gain: attempt 1 misses 60 dB (plain sizing of the plan)

**What failed.** The dc_gain row (at least 60 dB at every corner) on the first cut: `signoff sim
signoff/reetia.toml openloop --corner typ` gave a0_idle_db = 57.7 and a0_read_db = 56.3 (pair 85/0.5 um, mirror
8.5/2 um, M6 60/0.3 um, M5 280/0.3 um). The architecture's design target was at least 66 dB.

**Cause.** The kit's lv NMOS has a low Early voltage at the drain voltages this circuit gives it. DC sweeps (ngspice,
mos_tt, W = 10 um): V_A = 1.5 to 2 V at L = 0.3 um and V_DS = 0.4 V, only 3 to 6 V at L = 2 to 4 um; the lv PMOS gets
about 6 to 7 V per um of L. Stage 1's gain gm1/(gds2 + gds4) is capped by the mirror M4, whose V_DS is V_GS3
(0.43 V), at about 32 to 36 dB; stage 2's gm6/(gds5 + gds6) by M6 at out = 0.44 V (idle), about 23 dB, while the
specification's rule p2 >= 3 GBW keeps M6 short (its gate is most of C1). The plan's "most of A0 from stage 1 with
long L in M2 and M4" assumed an NMOS V_A the kit does not have at V_DS = V_GS.

**Fix.** Not yet. Attempts 2 and 3 (sizing over lengths and inversion levels, then the least intrusive gain boost of
the same topology) are recorded in the next notes. The row stays pending with its figure.
