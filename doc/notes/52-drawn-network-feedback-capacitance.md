# The drawn network's feedback capacitance

**What failed.** With the feedback network drawn and extracted, and Cf kept at its schematic values, the 40 kohm
range settled in 105.7 ns at slow_cold and 100.2 ns at slow_hot, against 80 ns. On the schematic network it had
settled in 76.7 ns. Its phase margin at fast_hot rose from 61.6 to 63.7 deg. The 20 kohm range moved the same way:
79.6 ns at slow_hot (78.2 before) and 64.0 deg at fast_hot (61.8 before). These figures come from
`signoff sim signoff/reetia.toml settle --at rng=2` and `loop`, one corner at a time, with all four blocks extracted.

**Cause.** Each loop switch is 40 + 80 um of interdigitated 5 um fingers, so the extraction gives 15 fF from q to its
branch node o, across the switch. The branch nodes also couple to each other, by 5 to 7 fF. An unselected branch's
node sits on iin through its own Rf and a Cf of 0.44 to 0.95 pF. For q, that node is therefore iin, and the two off
branches add some 30 to 45 fF of capacitance from q to iin, in parallel with the selected Cf. On the 40 kohm
range's 0.347 pF that is about 13% more feedback capacitance. The schematic's switches have no such coupling.

To check the cause, the extracted deck was rerun with the off branches' couplings taken out. The 40 kohm range then
settled in 79.3 ns at slow_cold. A 2 or 4 um NMOS that ties each unselected branch node to iin turns
the coupling into a plain capacitor from q to iin. It gave 100.5 ns and 99.9 ns, so that tie was not built.

**Fix.** Each Cf is now drawn net of that capacitance, and the switches keep their sizes. Settling in these ranges
has ring lobes that cross the 0.1% band, so the sides were swept on the same benches. The first sweeps ran on the
5 um fingers, the 40 kohm one with Cf20 at 17.15 um:

| Cf40 side, um | 13.8 | 14.0 | 14.1 | 14.2 | 14.3 | 14.4 | 14.5 |
|---|---|---|---|---|---|---|---|
| settling at slow_cold, ns | 62.6 | 72.8 | 77.4 | 81.2 | 84.5 | 87.4 | 90.1 |
| settling at slow_hot, ns | 82.2 | 78.6 | 60.2 | 63.7 | 67.7 | 72.2 | 76.8 |
| phase margin at fast_hot, deg | 59.9 | 60.6 | 60.9 | 61.1 | 61.4 | 61.7 | 62.0 |

- **Cf20** is 17.3 um square, 0.452 pF. It was 17.74 um, 0.475 pF. With Cf40 at 14.1 um, the sweep gave:

| Cf20 side, um | 16.9 | 17.0 | 17.15 | 17.3 | 17.45 | 17.6 |
|---|---|---|---|---|---|---|
| settling at typ, ns | 76.0 | 75.4 | 73.9 | 59.5 | 60.0 | 60.6 |
| settling at slow_cold, ns | 71.6 | 72.0 | 72.7 | 73.3 | 73.8 | 74.3 |
| settling at slow_hot, ns | 94.3 | 91.9 | 76.7 | 77.5 | 78.3 | 79.1 |
| settling at fast_hot, ns | 71.3 | 71.4 | 71.5 | 71.6 | 71.6 | 71.5 |
| phase margin at fast_hot, deg | 61.5 | 61.8 | 62.2 | 62.6 | 63.1 | 63.5 |

  Below 17.3 um the typical corner's settling sits on a ring lobe. At 17.15 um the model's settling time was 19% off
  the transistors' at typ, where its row allows 10%.
- **Cf10** is unchanged. It has the most room of the three ranges: 69.5 deg, and 63.9 ns at slow_cold.

The switches were then redrawn with 10 um fingers (8 um in the load switches), since the extraction keeps each
finger as a device and the whole circuit's benches ran 25% slower on the 5 um fingers. The coupling from q to each
branch node fell from 15 to 13.5 fF, and between branch nodes from 5 to 7 fF to 2 to 3 fF. Cf20 kept its 17.3 um.
The 40 kohm range was swept again:

| Cf40 side, um | 14.1 | 14.2 | 14.3 |
|---|---|---|---|
| settling at slow_cold, ns | 67.2 | 72.0 | 76.5 |
| settling at slow_hot, ns | 83.0 | 80.8 | 74.3 |
| phase margin at fast_hot, deg | 60.5 | 60.8 | 61.1 |

- **Cf40** is 14.3 um square, 0.309 pF. It was 15.15 um, 0.347 pF. That is the largest plate that the network's
  floorplan holds beside Cf20.

Both ranges' margins are now about what they were on the schematic network before the drawing. The 40 kohm range's
phase margin at fast_hot is 61.1 deg. The schematic network now carries the switches' coupling as an estimate at the
level above (design note "The schematic network lacked its switches' coupling").
