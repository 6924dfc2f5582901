# The range switches: at the output, sized at fast_hot

**What failed.** The plan puts each range's selection in two switches at the amplifier's output: a loop switch from
the output q to the branch's node o_k, inside the loop, and a load switch from o_k to the pin out. It asks the loop
switch to stay under about 80 ohm at every output level and corner. A transmission gate of 40 um NMOS and 80 um PMOS
at L = 0.13 um, with the branch's own Rf carrying the current from 0.42 to 0.90 V (the switch bench, `signoff sim
signoff/reetia.toml switch --corner C`):

| corner | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| largest over the levels (ohm) | 106 | 863 | 272 | 40 |
| at the read level, 0.89 V (ohm) | 45 | 54 | 54 | 36 |

At 1.08 V both devices are near threshold around 0.55 V, so 80 ohm there takes some eight times the width, whose
junctions would load q with about a picofarad. Two ways round it were simulated (`signoff sim signoff/reetia.toml
loop --schematic`, `settle` and `gain` at the four corners, the default range):

- Switching at the input instead: a force switch from iin to each branch's lower node and a sense switch from that
  node to the amplifier's input. The loop switch is gone and the phase margin at fast_hot held (61.8 deg, against
  62.2 deg before the ranges), but the column node then sits I R_F below vcm: 8.6 mV at 20 uA at slow_hot with a
  10 um force switch. Through the column's 200 kohm that is a transimpedance error of R_F / R_col, 0.2%. With 50 um
  force switches the drop was 2.0 mV, and the phase margin at fast_hot fell to 59.8 deg.
- The plan's output switches at 40/80 um: 59.4 deg at fast_hot (all three branches), 60.6 deg with the selected
  branch alone. At 16/32 um it fell to 59.2 deg, so the switch's resistance costs more than its junctions.

**Cause.** A switch between the amplifier and the network adds a pole with o_k's load and its junctions on q; one at
the input adds its drop to the column's node, where the loop does not correct it.

**Fix.** The output switches (spice/reetia_fb.spice), sized where the phase margin binds: at fast_hot the loop switch
is at most 40 ohm. At the slow corners it reaches 0.86 kohm in mid-swing; its pole there stays above 120 MHz, where
those corners have 14 deg or more to spare, and at the read level it is 54 ohm (drop 1.3 mV at 24.5 uA).
Rz goes from 160 to 200 um to win back what the switches cost: 61.9 deg at fast_hot on the schematic, for
p2_over_gbw 2.10 at typ against 2.23. The plan's 80 ohm at every level stays unmet and is on the pending list.
