# The 40 kohm range: its Cf and the amplifier's unity gain

**What failed.** With Rf Cf held at 9.5 ns (Cf 0.2375 pF) the 40 kohm range's loop crossed over on its own feedback
zero: 52.5 deg at fast_hot and 94 / 119 ns of settling at typ / slow_hot (`signoff sim signoff/reetia.toml loop` and
`settle --schematic --at rng=2`, Cc 0.80 pF). Three attempts followed, on the same benches:

1. Cf from the range's own loop, Cc kept at 0.80 pF: Cf 0.28 pF gave 57.8 deg; 0.317 pF 61.5 deg but 98.1 ns at
   slow_hot; 0.363 pF 65.6 deg and slower still.
2. The amplifier's unity gain moved down (Cc 1.26 pF in this range): 56 to 60 deg and 154 to 157 ns. The crossover
   fell back onto the zero.
3. The unity gain moved up, as the plan asks: a Cc segment that is off in this range, with Cf from the loop. Over
   Cc 0.53 to 0.58 pF and Cf 0.31 to 0.35 pF the settling jumps by 10 to 20 ns as each lobe of the ring leaves the
   band. Cc 0.534 pF with Cf 0.340 pF gave 61.0 deg at fast_hot and 52.0 / 75.1 / 62.5 / 57.9 ns at typ /
   slow_cold / slow_hot / fast_hot. That is the point taken.

**Cause.** The feedback factor falls to about 0.15, while the zero 1/(2 pi Rf Cf) stays where the settling wants it.
The amplifier's own phase also falls as Cc shrinks, since p2 and the Rz zero both move, so the crossover can rise
only so far.

**Fix.** Cc is split: 0.534 pF (XCC, 18.8 x 18.8 um) always, and segment A, 0.265 pF (XCCA, 13.25 x 13.25 um), with
its own X-side and out-side switches and parks, on in 10 and 20 kohm. Cf40 is 0.340 pF (15 x 15 um). The 10 kohm range
needs no segment of its own: at Cc 0.80 pF it has 68 to 69 deg at fast_hot and settles in 44 to 57 ns. A further
0.1 pF segment there would have saved some 6 ns; it was not built. No range misses 80 ns, so ready keeps one delay
and the sequencer takes no range code.
