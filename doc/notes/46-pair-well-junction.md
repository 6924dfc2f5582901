# The pair's well junction was in no netlist

**What failed.** The input pair sits in its own n-well tied to the common source cs. The well's junction to the
substrate was in neither the schematic nor the capacitance-only extraction (design review R22), on a node that sets
a non-dominant pole, and M5's saturation margin at the read level (12.4 mV at slow_hot) left out the supply rail's
drop.

**Cause.** The extraction holds wires and devices' terminals, not wells; the schematic draws the PMOS bulks on cs.

**Fix.** The level above (spice/reetia_analog.spice) adds the kit's n-well diode ddnwpsub on the flattened node
xcore.cs, at the drawn well's size (27.86 x 10.62 um: about 41 fF at 0.9 V of reverse bias), in every configuration
that simulates the core. The openloop bench subtracts I5 times 8.2 ohm, the drawn top rail and straps from the core's
vdd label to M5, from M5's margin. Effect (`signoff sim signoff/reetia.toml BENCH --corner C`, the circuits of commit
a589bbf, extracted core): p2_over_gbw 2.23 -> 2.14 at typ, phase margin 62.2 -> 62.0 deg at fast_hot, M5's margin
12.4 -> 8.0 mV at slow_hot (the rail's drop 4.8 mV of it); DC gain unchanged at 61.40 dB at slow_hot. The rows hold;
the margin goals do not (design note "The margin goals: what each costs").

The diode was later replaced by its capacitance at cs = 0.9 V, 41 fF, since it voided operating points (design note
"The pair's well diode and the operating point").
