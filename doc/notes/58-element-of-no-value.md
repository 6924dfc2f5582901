# An element of no value moved the extraction's operating point

**What failed.** In the first form of the fix for design note "The schematic network lacked its switches' coupling",
the level above always added the eight couplings, each one's value scaled by fb_schematic. Where the network is
extracted, that value is 0. The circuit was then the same, but on a clean-clone run of .ci/run on commit 75feeda
two benches gave no figure at slow_cold on the four drawn blocks. These were the settle bench of
signoff/reetia.toml and the range_change bench of signoff/reetia_ranges.toml. Both failed with "Transient op
failed, timestep too small". The same benches had converged in the run of record, on commit a819cfa, and again on
this commit once the fix below was in.

**Cause.** At slow_cold the extraction's operating point has floating inner nets and converges only through dynamic
gmin stepping ("singular matrix" on nets of the network and the core). A capacitor of 0 F adds no current, but it
adds its entries to the sparse matrix and so changes the pivot order. On these two decks gmin stepping then failed.
The same thing happened with true gmin stepping, and then with the transient start.

**Fix.** The eight capacitors stand inside `.if (fb_schematic == 1)` ... `.endif`, so that where the network is
extracted no element is added. The extracted decks are then what they were before the fix. `signoff sim` of both
benches at slow_cold on the extraction converges by dynamic gmin stepping, as before. Settling is 73.78 ns, the
run of record's figure, and range_change_wake is 93.24 ns. On the schematic, where fb_schematic is 1, every
figure is the same as with the scaled values.
