# A planted layout fault that was no fault: the mirror's halves swapped

**What failed.** The first planted layout fault swapped the heights of the upper mirror row's source bars in
layout/reetia_core.py, so that M3U took its source from x4 and M4U from y3. signoff's faults check refused it: once
each pair of bars ran over the whole row, the LVS of the patched copy still matched ("no item of lvs:reetia_core
went from pass to fail"). On the first draw, where the bars stopped short, it was caught only through two fingers
left open, which the patch's description did not say.

**Cause.** M3 and M4 are the same device (9 / 0.75 um, gate y, source vss), and so are M3U and M4U: handing each
upper part the other half's lower part gives the same circuit with y3 and x4 renamed. No check can see it, and the
circuit works as before. A swap inside a matched pair is a fault only when the two sides differ in what they touch.

**Fix.** The planted fault swaps the input pair's drain bars instead (tests/faults/pair_drains_swapped.patch):
M1 (gate inn) onto x and M2 (gate inp) onto y. The inputs are ports and y is the mirror's diode node, so the swap
changes the circuit, and LVS catches it ("nets wired differently: y, x"). The pair's x and y bars now run the same
length over the row, so the slip moves every finger and leaves nothing open.
