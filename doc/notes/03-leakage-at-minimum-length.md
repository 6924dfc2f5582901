# The plan's leakage figure holds for long NMOS, not for minimum-length switches

**What was wrong.** The architecture budgets an off lv NMOS at 10 to 40 nA per square at ff and 100 C, and the
third case of the plan's second review concluded from it that Cc's open X-side switch would leak all of the replica's 0.2 uA.

**Cause.** The kit's lv NMOS has a halo that raises V_T at minimum length. Simulated off-state leakage per square at
ff, 100 C (ngspice, V_GS = 0): 0.42 nA at L = 0.13 um (V_DS = 0.5 V), 2.1 nA at 0.2 um, 5.8 nA at 0.3 um, 24 nA at
1 um. The lv PMOS at 0.13 um leaks about 0.5 nA per square with 0.8 V across it.

**Fix.** Every switch and driver in reetia_core is at L = 0.13 um. The X-side switch (first cut 46 squares, about 20 nA;
widened to 138 squares by the third gain attempt, about 60 nA) leaks with 0.35 V across it a third or less of the
replica's current; the project row plate_hold (powerdown bench, fast_hot) holds
the plate within 5 mV of vpx after 3 us of power-down. Long-L NMOS (the mirror, the replica's diode) are never the
off device of a power-down path.
