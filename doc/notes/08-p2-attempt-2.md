# p2 over GBW: attempt 2, a smaller pair and a lower gm1/Cc, reaches 3 and loses the settling

**Where the poles were.** The core of commit b8acb97 read p2_over_gbw = 1.45 at typical (`signoff sim
signoff/reetia.toml openloop --corner typ`: unity gain 184.5 MHz and -135 deg at 267.5 MHz at the read point; 222.7
and 339.2 MHz at idle). Scratch runs at typical on copies of the openloop deck (`ngspice -b` in build/scratch, not
committed) placed each pole three ways: an AC current into one node at a time with the input quiet (the node's
conductance and capacitance, 50 to 400 MHz); a rational fit (vector fitting) of -v(out)/v(inn) from 10 MHz to
5 GHz; and the same fit with 30 to 200 fF added at one node, to see which pole moves.

| pole or zero (typical, read point; idle in brackets) | node | frequency |
|---|---|---|
| dominant | X, Miller | about 40 kHz (A0 70.4 dB) |
| zero of Rz (left half plane) | Cc, Rz, SX | 108 MHz (111); 151 MHz by hand |
| mirror | Y, 0.40 mS over 0.29 pF, with the pair's common source | 215 to 223 MHz (216 to 222) |
| common source of the pair | cs, 1.46 mS over 0.75 pF (bulk on cs: the pair's whole gate) | 312 MHz as a node; shows as a shift of the mirror pole and of the doublet zero |
| output stage, p2 with 1/(Rz C1) | X (C1 0.26 pF) and out (C2 2.2 pF at the read level) | complex pair 370 MHz, Q 0.70 (452 MHz, Q 0.91) |
| cascode gate vcn | 0.12 mS over 0.11 pF, 162 MHz as a node | no pole of its own; out drives it through M6C's gate-drain overlap |
| doublet zero of the first stage | Y and cs | 1.2 GHz, Q 0.67 |
| right-half-plane zero | feed-forward, moved by no node tried | 1.36 GHz (1.44) |

The read point is the weaker because S5 is in triode there and puts M5's drain (0.6 pF) on out; at idle S5 is
nearly saturated and hides it. The Rz zero lifts the unity gain from gm1 / (2 pi Cc) = 135 MHz to 184.5 MHz, and the
-135 deg point falls where the mirror (218 MHz) and the output pair (370 MHz) together take 45 deg beyond the
zero's lead: the non-dominant poles sit at 1.2 to 2 times the unity gain, as review R14 says.

**What failed.** Attempt 2 lowered gm1 / Cc and the first stage's node capacitance: pair 120 -> 40 um (L 0.6 um),
mirror lower parts 9 / 1 -> 4.5 / 0.5 um (a lighter Y), Rz 180 -> 150 um, Cc kept at 0.87 pF. p2_over_gbw reached
3.01 at typical, but the settling row, the offset row and the systematic offset row failed.

| corner | a0_db | gbw_mhz | p2_over_gbw | pm_deg | gm_db | settle_ns | wake_ns | vos_mv (no seed) |
|---|---|---|---|---|---|---|---|---|
| typ | 69.54 | 108.4 | 3.015 | 70.93 | 21.39 | **82.04** | 78.31 | -0.35 |
| slow_cold | 64.91 | 195.9 | 0.772 | 81.28 | 10.95 | 76.28 | 93.89 | -0.08 |
| slow_hot | 60.59 | 90.5 | 1.243 | 75.10 | 16.66 | **101.33** | 96.43 | **-0.69** |
| fast_hot | 69.62 | 94.6 | 2.978 | 62.77 | 26.17 | 75.58 | 90.45 | **-1.01** |

Offset sigma 2.70 mV over 40 seeds at typical (limit 2); noise 313.1 uV; supply 0.846 mA. Commands:
`signoff sim signoff/reetia.toml openloop loop settle offset --corner typ,slow_cold,slow_hot,fast_hot --samples 0 -j 2`,
`signoff sim signoff/reetia.toml offset --corner typ --samples 40 -j 2`,
`signoff sim signoff/reetia.toml wake --corner typ,slow_cold,slow_hot,fast_hot --samples 0 -j 2`,
`signoff sim signoff/reetia.toml noise supply --corner typ -j 2`.

**Cause.** Settling: the read step rings (2 to 3% overshoot near 44 ns, a second lobe near 88 ns). The closed loop's
pole pair has a decay rate of about (fp / 2)(1 + fu beta0 / fz), fp = 1/(2 pi Rf (Cf + Cin)) = 4.8 MHz and fz =
1/(2 pi Rf Cf) = 17.7 MHz, so it slows with gm1 / Cc; at slow_hot the second lobe left the 0.1% band and the last
exit moved from 73 to 101 ns. Offset: the 2.25 um2 lower mirror parts at L = 0.5 um match far worse than 9 / 1 um.
Systematic offset: the 40 um pair (W/L 67 instead of 200) leaves weak inversion, stage 1's gain falls, and the
25 to 30 mV by which X and Y part over the corners (R9) refers to the input as up to 1 mV.

**Fix.** Hold gm1 / Cc for the settling by cutting Cc with gm1, and keep the faster mirror: attempt 3.
