# Open-loop DC gain: attempt 3, a cascoded second stage, meets 60 dB; p2 over GBW then misses

**What failed.** With the self-cascode mirror of attempt 2, stage 2 at the read level at slow_hot still left the
whole gain under 60 dB.

**Cause.** M6's own drain conductance: with L kept short so that its gate is a small part of C1 (the rule p2 >= 3
GBW), the kit's lv NMOS gives only 20 to 23 dB of gm/gds.

**Fix.** M6 (100 / 0.2 um) gets a cascode M6C (160 / 0.13 um, gm/ID 18), which divides M6's drain conductance by
about 11. Its gate vcn comes from one unit of the vbp sources (MCB, 16 uA) through a switch SCB that opens with the
tail in power-down, into a minimum-length diode MCN, so vcn - V_GS6C tracks M6's V_DS over corners. M5 became
750 / 0.5 um, Cc 0.87 pF, Rz 1 x 180 um of rsil, and the X-side switch SX 18 / 0.13 um (the 6 um switch put the
zero near 100 MHz at slow_cold, where the larger gm1 lifted the loop gain above 0 dB again, 32 deg of phase
margin). The corner runs made while sizing this core gave an open-loop gain of at least 61.3 dB (slow_hot, read level)
and a phase margin of at least 61.8 deg (fast_hot); the figures of record are those of the whole `signoff run`
named in the README.

**Still open.** The project row p2_over_gbw (p2 at least three times the unity-gain frequency) reads 1.46 at typical
from the openloop bench, whose p2 is the -135 deg point of the open-loop phase. With the Rz zero under p2 (the fix
of R1 and R2) the -135 deg point no longer marks p2, and the row and the zero placement pull against each other.
A check run on a copy of the openloop deck at typ with Rz at 40 and 90 um of rsil instead of 180 um put the
-135 deg point at 213 and 265 MHz (270 MHz now) and the unity gain at 114 and 127 MHz (185 MHz now): the zero
lifts the unity-gain figure, and the non-dominant poles (M6 with its cascode, the mirror, 1/(Rz C1)) sit about
twice gm1 / (2 pi Cc) up whatever Rz is. Three needs a smaller C1 at node X or a lower gm1 / Cc, a resize of the
core. The row stays on the pending list with its figure; this is its first recorded attempt.
