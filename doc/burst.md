# The read-out error over long duty-cycled bursts

The model (reetia/model.py) over many bursts of reads at each corner, from the parameters that the model bench
fitted to its block runs at that corner (signoff/reetia.toml, bench model; the drawn core's extraction, the other
cells' netlists). Not in CI: `make burst` runs it and writes build/burst/report.md.

**Run.** `make burst` on commit b1afa65, 2026-12-25: `signoff sim signoff/reetia.toml model --corner C -j 1 --out
build/burst/C` for C = typ, slow_cold, slow_hot, fast_hot, then `python3 -m reetia.burst` on the four
model_params.json. Every bench run and the burst exited 0; none failed.

**The burst** (reetia/burst.py). en rises just after a clock edge (100 MHz); bias_en at the next edge, cc_en one
cycle later (20 ns), where Cc is released with out and iin at vcm and the first read's column current already on;
ready 10 cycles later (120 ns after en), where the first read is sampled; then a read every 80 ns (8 cycles, the
settling row's limit), the column stepping to the next read's current right after each sample; 64 reads a burst,
a burst every 20 us (awake 5.16 us: duty cycle 26%; each burst wakes from the held state, so the time off changes
nothing in the model). 160 bursts, 10240 reads a corner, fixed seed 20261225: each read's current uniform on 0 to
20 uA; each burst an instance with its own input offset, normal about the bench's systematic offset with the offset
row's sigma, 1.42 mV (the run of record's at typical, used at every corner: the row is at typical only); each read a
noise sample, normal with the model's output noise from 1 kHz to 1 GHz.

**The error** of a read is the sampled out less the ideal vcm (1 + Rf/Rcol) + I_col Rf (the corner's own Rf), in %
of full scale, 20 uA Rf; 0.1% of full scale is 0.4 mV at typical. Causes: gain, the loop's static error
1/(1 + A0 beta0) on the whole output level (idle level included); offset, the instance's input offset times
(1 + Rf/Rcol); settling, the solved out at the sample less its DC level (the wake-up for the first read of a burst);
noise, the noise sample; total, their sum.

| corner | cause | mean | sigma | worst | past 0.1% | first reads' worst |
|---|---|---|---|---|---|---|
| typ | gain | -0.0526 | 0.0095 | -0.0690 | 0.0% | -0.0690 |
| typ | offset | +0.0749 | 0.3856 | +0.9696 | 82.5% | +0.9696 |
| typ | settling | -0.0000 | 0.0063 | -0.0155 | 0.0% | +0.0000 |
| typ | noise | +0.0003 | 0.0757 | +0.2903 | 19.0% | +0.2090 |
| typ | total | +0.0226 | 0.3943 | +1.1638 | 81.3% | +1.0736 |
| slow_cold | gain | -0.0837 | 0.0160 | -0.1114 | 20.6% | -0.1111 |
| slow_cold | offset | +0.0810 | 0.3823 | -1.0702 | 81.9% | -1.0702 |
| slow_cold | settling | -0.0000 | 0.0048 | -0.0116 | 0.0% | -0.0031 |
| slow_cold | noise | -0.0004 | 0.0650 | -0.2330 | 12.3% | +0.1885 |
| slow_cold | total | -0.0031 | 0.3890 | -1.2804 | 80.2% | -1.1795 |
| slow_hot | gain | -0.1416 | 0.0271 | -0.1887 | 94.0% | -0.1886 |
| slow_hot | offset | -0.0078 | 0.3471 | +1.0690 | 78.8% | +1.0690 |
| slow_hot | settling | -0.0001 | 0.0048 | -0.0183 | 0.0% | -0.0183 |
| slow_hot | noise | +0.0010 | 0.0693 | +0.2703 | 14.9% | +0.2139 |
| slow_hot | total | -0.1486 | 0.3553 | -1.2038 | 78.7% | -1.0267 |
| fast_hot | gain | -0.0565 | 0.0096 | -0.0730 | 0.0% | -0.0730 |
| fast_hot | offset | -0.1629 | 0.4728 | -1.3177 | 89.4% | -1.3177 |
| fast_hot | settling | +0.0000 | 0.0013 | +0.0033 | 0.0% | +0.0017 |
| fast_hot | noise | -0.0000 | 0.0973 | -0.3645 | 30.9% | -0.2391 |
| fast_hot | total | -0.2194 | 0.4825 | -1.6295 | 87.7% | -1.5296 |

The model's parameters at each corner (the bench's figures; noise_uv is the model's output noise from 1 kHz to 1 GHz;
model and tran settle are the model's read step and the transistors', awake, measured alike):

| corner | a0_db | gbw_mhz | p2_mhz | p2_zeta | z_mhz | slew_v_per_us | vos_mv | en_white_nv | en_1f_corner_khz | gain_error_pct | noise_uv | model_settle_ns | tran_settle_ns |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 70.49 | 106.9 | 369 | 0.459 | 848 | 92.8 | 0.130 | 11.94 | 487 | 0.0329 | 304 | 58.19 | 57.79 |
| slow_cold | 66.04 | 98.1 | 305 | 0.312 | 419 | 131.3 | 0.370 | 11.52 | 517 | 0.0553 | 286 | 68.41 | 72.40 |
| slow_hot | 61.40 | 79.3 | 269 | 0.389 | 377 | 97.5 | -0.092 | 14.31 | 444 | 0.0945 | 309 | 73.62 | 74.89 |
| fast_hot | 70.32 | 106.9 | 343 | 0.639 | 815 | 85.4 | -0.459 | 13.59 | 418 | 0.0333 | 352 | 65.54 | 65.26 |

**What it says.** With no trim (reetia has none) the input offset leads: 79 to 89% of reads are past 0.1% of full
scale from the offset alone, and the totals follow it (sigma 0.36 to 0.48% of full scale). Noise alone puts 12 to
31% of reads past 0.1% (sigma 0.065 to 0.097%). The static gain error is -0.05% at typical and up to -0.19% at
slow_hot, where A0 is 61.4 dB; 94% of reads there are past 0.1% from it alone. Settling is never the cause: its
worst, a read 80 ns after the step before, is 0.018% of full scale (slow_hot), and the first read of a burst, 100 ns
after Cc's release, is within 0.018% too.

**Not modelled.** The column's own noise and mismatch, the sequencer's timing spread (the model takes en just after
an edge), the offset's spread at corners other than typical, the input-referred density's rise above 10 MHz (the
model's output noise, 304 uV at typical, reads under the noise bench's 330.6 uV of the run of record), and any
drift of the offset during a burst.

**Earlier run.** `make burst` on commit 75d9029 (same date) measured the slew rate from a 0.1 ns step at inn as the
slope from 25% to 75% of out's rise: 69.8 / 106.1 / 71.4 / 78.6 V/us. The edge also emptied the pair's
common-source node, and the upper part of the rise reached the rail at typical; the bench now ramps inn in 5 ns and
measures over the read step's own range. The burst's errors moved by less than 0.001% of full scale.
