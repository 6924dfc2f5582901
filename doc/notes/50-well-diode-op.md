# The pair's well diode and the operating point

**What failed.** Once the feedback ranges were in, loop and settle runs lost their operating point at random
corners and ranges: fast_hot and slow_cold, in 20 and 10 kohm ("Transient op failed, timestep too small"). One loop
run at slow_cold hung in ngspice's transient fallback for over 12 minutes. Each log named the same device: "trouble
with xnwell ... douter", the kit's n-well diode ddnwpsub, which the level above puts on the pair's common source as
the well's junction (design note "The pair's well junction"). gmin 1e-11, rshunt 1e12 and a 1 kohm resistor in
series each cured some runs and failed others.

**Cause.** The kit's substrate diode models carry a 500 kohm series resistance and a 1 nA knee current. On the
floating common source in power-down, and in the loop bench's two copies awake, Newton's steps through this diode
did not converge.

**Fix.** The well is now its capacitance at the operating level, 41 fF on cs (the diode's value at cs = 0.9 V), and
the simulator options are as before. All twelve loop runs (four corners, three ranges) and all twelve settle runs
converge, and the phase margins moved by 0.01 deg at most.

Still open: in the run of record the gain bench's operating point at slow_cold (every range) and the schematic loop
bench's at slow_cold converge only by ngspice's transient fallback, which signoff notes. Their figures agree with
the neighbouring corners and with the runs before the ranges (the gain error at slow_cold 0.033% before and after).
