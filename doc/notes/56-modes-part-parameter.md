# The modes bench's part in a behavioural source

**What failed.** With the modes bench split into three parts by a deck parameter, part 3's late-step read woke in
79.86 ns with a ready margin of 39.45 ns at typ, where the single deck had given 89.54 and 29.75 ns: the column
stepped with en, not 30 ns after it (`signoff sim signoff/reetia_modes.toml modes --corner typ --at part=1,2,3`).

**Cause.** signoff sets part by a .param line before the deck's own default and again after it. A parameter
derived from part in a .param line reads its last value, but part written inside a behavioural source's expression
reads the value current at that line, the deck's default of 1, so the column's late-step gate was off in part 3. A
small deck with the same lines showed it.

**Fix.** The column's source tests late, a parameter derived from part, not part itself. Part 3's late step then
woke in 89.53 ns with a ready margin of 29.78 ns.
