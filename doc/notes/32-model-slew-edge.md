# The model bench's slew rate read the input's edge, not I_tail / Cc

**What failed.** The model bench's first slew run stepped inn 0.3 V down in 0.1 ns and took out's slope from 25% to
75% of its rise: 69.8 V/us at typical, 106.1 at slow_cold, against I_tail / Cc = 75 uA / 0.80 pF = 93 V/us by hand
(`make burst` on commit 75d9029). Out's slope was 160 V/us in the first nanosecond and fell as out neared vdd, where
at typical the rise ended (1.199 V), so the 25% to 75% span lay mostly in the rail's tail.

**Cause.** A 0.1 ns edge at inn pulls the pair's common-source node down by 0.2 V within 0.5 ns (0.845 to 0.641 V
at typical), and its 0.40 pF empties through M1 into the mirror: for about a nanosecond the first stage gives more
than I_tail (out's slope of 160 V/us). And a span set by out's top
measures the output stage leaving saturation, not the first stage's current. The read step moves iin in tens of
nanoseconds, so neither is in it.

**Fix.** inn ramps 0.3 V down in 5 ns and the slope is taken from 0.1 to 0.3 V above out's idle level, the middle of
the read step's 0.4 V: 92.8 V/us at typical (commit b1afa65). The model's step moved by 0.03 ns; the slew limits
none of the read steps (the step without slew, 58.23 ns, is within 0.1 ns of it). At slow_cold it reads 131 V/us,
above I_tail / Cc there; that is not explained yet.
