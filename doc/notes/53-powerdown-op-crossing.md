# The power-down bench's operating point at a crossing

**What failed.** `make crossings` on the four drawn blocks gave no figure for the powerdown bench at sf, 1.32 V,
0 C. The operating point failed through gmin and source stepping and then the transient start ("timestep too
small", trouble at node vcm), so powerdown_current and plate_x had no value there. The same bench had converged at
every crossing with the core alone drawn. The other eight crossings and the four corners converged.

**Cause.** The bench carries the sequencer's gate netlist beside the analog blocks. On the extracted blocks, at
this crossing, Newton's method found no start from which the gate netlist's latches and the parked analog nodes
converge together. The extraction's extra nodes add floating capacitive islands but no DC path.

**Fix.** The deck adds `.option rshunt=1e12`, a 1 Tohm shunt from every node to ground. With it the operating point
converges by dynamic gmin stepping, and the crossing gives 2.31 uA and a plate_x of 13.5 mV. Three other attempts
failed on the same deck: more gmin and source steps (`gminsteps=200 srcsteps=200 itl1=1000`), the same with the
shunt, and a longer iteration limit (`itl1=2000 itl6=500`). At fast_hot the shunt moves ipd_ua from 3.4721 to
3.4728 uA and plate_x_mv from -24.714 to -24.705 mV (`signoff sim signoff/reetia.toml powerdown --corner
fast_hot`, with and without the option).
