# Power-down entry ran the precharge on vcm

**What failed.** At power-down entry vcm carried about 0.4 mA for a clock cycle (peak 0.60 mA, 3.6 pC at typ in the
wake bench, en falling at 1206 ns), and at wake it gave 2.1 mA within a nanosecond of bias_en (design review R18).
vcm was also the pair's non-inverting input, so in a four-column array a neighbour's wake would move every reading
column's input by up to 0.2 V through a shared 100 ohm (R28).

**Cause.** The precharge, pre = bias_en and not cc_en, was true in the cycle between cc_en's fall and bias_en's: the
sequencer dropped cc_en first, so out and inn were tied to vcm while the amplifier still ran. That same precharge
kept the loop compensated in that cycle (R27): stopping it alone would leave the amplifier without Cc for 10 to
20 ns. And out, inn and Cc's out plate were precharged from the pin that also fed M2's gate.

**Fix.** Entry takes rst_n's path: the edge that samples en low drops cc_en, bias_en and ready together (the
sequencer, its bench's model, the gate netlist), so the precharge never runs on the way down; an en low for one
cycle re-runs the whole sequence. The precharges and parks moved to a pin of their own, vpc (the core's netlist and
its layout, a Metal4 line), and vcm feeds M2's gate alone. In the wake bench at typ (`signoff sim
signoff/reetia.toml wake --corner typ`, the extracted core, the circuits of commit a589bbf):
vcm gives 0.044 pC at entry and takes 0.083 pC over the bias phase; vpc takes 0.029 pC at entry with 0.029 mA at
most. The wake still draws 2.27 mA from vpc for about a nanosecond, now on a pin that no reading column's input
shares (rows vpc_peak_wake and vpc_swing_wake; the datasheet, section "What vpc draws").
