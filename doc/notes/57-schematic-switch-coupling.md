# The schematic network lacked its switches' coupling

**What failed.** On the schematic the loop's phase margin fell under 60 deg at ff (bcs) with the low supply, and in
the 40 kohm range at fast_hot too. The extraction of all four drawn blocks held every one. The figures are the
lower of idle and read, in deg:

| corner | 20 kohm, schematic | 40 kohm, schematic | 20 kohm, extracted | 40 kohm, extracted |
|---|---|---|---|---|
| ff, 1.08 V, 100 C | 58.85 | 57.43 | 60.87 | 60.02 |
| ff, 1.08 V, 0 C | 59.94 | 59.12 | 61.94 | 61.58 |
| fast_hot (ff, 1.32 V, 100 C) | 60.14 | 58.57 | 62.17 | 61.08 |

They come from `signoff run` of signoff/reetia_schematic.toml and signoff/reetia_loop.toml (the extraction at the
two crossings; fast_hot from signoff/reetia.toml and reetia_ranges.toml's loop bench), on commit
a7e89c2 (the circuits of dcd9ee9 with those two configurations' rows). No bench had run the schematic at ff with 1.08 V or in the
40 kohm range: the schematic's configuration held the default range at the four corners, and `make crossings` runs
the extraction.

**Cause.** The schematic network's netlist holds devices alone, as LVS needs it. The drawn loop switches couple q to
each branch node by 13.5 fF across the switch, and the branch nodes couple to iin and to each other by 2 to 4 fF. An
off branch's node rests at iin through its Rf and Cf, so the two off branches put some 30 to 45 fF from q to iin
beside the selected Cf. Each Cf is drawn net of that (design note "The drawn network's feedback capacitance"). So
the schematic network had 7 to 10% less feedback capacitance than the drawn one, and 1.5 to 2.6 deg less margin.

**Fix.** The level above, reetia_analog.spice, now adds those couplings (eight capacitors, the extraction's figures
rounded) to the network's inner nodes by their flattened names, where fb_schematic is 1. Each configuration sets it
by including spice/view_fb_schematic.spice (1) or spice/view_fb_extracted.spice (0). Where the network is
extracted, the extraction already holds them, and no element is added (design note "An element of no value moved
the extraction's operating point"). The netlist, the layout and LVS are unchanged, and so is
every figure on the extracted network. On the schematic, the run of record of commit db4146f gives:

| corner | 20 kohm | 40 kohm | 10 kohm |
|---|---|---|---|
| ff, 1.08 V, 100 C | 60.77 | 60.00 | 68.21 |
| ff, 1.08 V, 0 C | 61.81 | 61.49 | 68.52 |
| fast_hot | 62.06 | 61.07 | 69.37 |

These are within 0.1 deg of the extraction. The 40 kohm range at ff, 1.08 V, 100 C is now the loop's thinnest case:
60.00 deg on the schematic and 60.02 deg extracted. No Cf was changed for more margin. Cf40 trades the phase margin
at ff against the settling at slow_cold, 76.5 ns against 80 ns. One step of its side (0.1 um) buys about 0.3 deg
and costs about 4.5 ns there (the sweeps in design note "The drawn network's feedback capacitance").

The schematic's configuration now holds its three ranges' rows at the four corners and at both crossings. A new
configuration, signoff/reetia_loop.toml, holds them on the extraction at the two crossings.
