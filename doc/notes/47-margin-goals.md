# The margin goals: what each costs

**What failed.** The project's stretch rows ask more margin than the binding rows, at every corner: DC gain 63 dB,
phase margin 65 deg, settling within 70 ns, M5's margin 40 mV. Four miss, each at its own corner: DC gain 61.40 dB at
slow_hot, phase margin 62.0 deg at fast_hot, settling 72.4 and 74.9 ns at slow_cold and slow_hot, M5's margin 8.0 mV
at slow_hot (`signoff sim signoff/reetia.toml BENCH --corner C`, the circuits of commit a589bbf, extracted core;
the run of record gives them again).

**Cause.** Two pairs pull against each other at opposite corners.
- Phase margin and settling share Rf Cf (design note "Cf between phase margin and settling"): the margin is least
  at fast_hot (bcs, the feedback zero highest), the settling longest at slow_hot (wcs, about 7 Rf Cf). Rf Cf spreads
  1.5 times between them, and one Cf buys one at the other's cost: 0.025 pF more gave 1.3 deg at fast_hot and cost
  2.3 ns at slow_hot. By that table's slope, 65 deg takes about 0.53 pF (some 5 ns more settling, 79 ns at slow_hot),
  and 70 ns about 0.43 pF (about 59.7 deg, under the binding row). Both need a Cf that follows the corner (a
  trimmed or switched Cf), which the specification's fixed network does not give.
- DC gain and M5's margin share M5's headroom at the read level (0.89 V out at 1.08 V): M5 has 0.18 V across it,
  S5 drops 11 to 14 mV, the rail 4.8 mV. A wider S5 (400 against 300 um) gave 0.26 dB and 2.9 mV for 0.7 deg of
  phase margin at fast_hot (same note). 40 mV needs V_DSsat of M5 some 30 mV lower: M5 about 1.5 times wider,
  0.4 pF more on out through S5, which lowers p2 and takes the phase margin at fast_hot under the binding 60 deg by
  the earlier step's measure (estimated, not simulated). 63 dB needs 1.6 dB more: a longer M5 at the same V_DSsat
  (the same cost in C2), or more stage-1 gain, whose longer devices load X and Y and lower the mirror pole that
  already bounds p2 (design note "p2 over GBW: attempt 4").

**Fix.** None taken: no change cheap enough reaches any of the four without missing a binding row. The rail's drop
(4.8 mV) could be roughly halved with a second Metal3 strap from the top rail to the M5 rows, a cheap change but
worth a tenth of the margin goal; it was not drawn. The stretch rows stay printed and unmet; they gate nothing.
