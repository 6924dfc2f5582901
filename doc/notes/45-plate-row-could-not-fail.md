# The plate row read across a closed switch

**What failed.** The row plate_hold judged Cc's X plate P1 against vpx, the park replica's level, after 3 us of
power-down: -0.08 mV at fast_hot. It could not fail (design review R19): P1 and vpx are the two ends of the closed
park switch, which carries almost no current.

**Cause.** The figure that matters is P1 against node X's level while awake, where the plate must meet X at release;
that was printed (plate_x_mv, -17.9 mV at fast_hot) and judged by nothing.

**Fix.** The row plate_x judges P1 against X's awake level (within 50 mV), and the hold bench shows that the bias
phase's re-park absorbs that much: it wakes the circuit with P1 started 60 mV below and above X's awake level and
judges the wake-up and ready (rows hold_offset, hold_wake, hold_ready). At slow_hot (`signoff sim
signoff/reetia.toml hold --corner slow_hot`, the circuits of commit a589bbf): offsets -55.6 and +58.1 mV, wake-up
94.7 ns against 94.4 ns from the parked level, ready 24.6 ns after the output settled.
