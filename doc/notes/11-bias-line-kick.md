# The bias line's kick at release

**What failed.** The architecture's budget for the mirror's gate line (vbp within 3 mV, settled in 20 ns; design
review R5) was never met. In the whole signoff run of commit 43b536d the wake bench printed a kick of 28 to 47 mV
at release and the settle bench 9 to 11 mV on the read step; vbp took some 600 ns to come back, and out's error
100 ns after en was still 0.084% of the step at typical (the band is 0.1%; design review R12). The same slow
recovery made the supply bench read high: at its idle window (about 200 ns after en) M5 still carried 0.73 mA
against 0.58 mA at its operating point (a scratch probe of I(M5) in the supply bench at typical, and `op`).

**Cause.** The tail, M5 and the cascode bias are switched at their drains. When the switches close, M5's drain
falls from vdd onto out's precharge (0.7 to 0.9 V) and the read step lifts it by 0.4 V; the charge through Cgd of
a 750 um device lands on vbp, whose only restoring element is the 2 uA bias diode (about 30 kohm against 7.5 pF).

**Tried and dropped.**
- Kick-cancelling capacitors driven from bias_en (30 to 170 fF onto vbp and onto a separate M5 gate line): the
  capacitors loaded bias_en's buffer and slowed its edge to 1 ns, the cancelling charge came before the drains
  moved, and the peaks only changed sign (vbp +5 mV; wake at typical 87 ns instead of 72). A capacitor driven from
  be_b's complement came 0.3 ns late and overcancelled.
- A separate gate line for M5 alone, with a diode fed by an NMOS mirror (x20) of one 2 uA unit: the mirror's gate
  (1.2 pF on a 2 uA diode) took tens of nanoseconds to start at each release, and with unequal finger widths the
  ratio came out 63% high (11% once the fingers were equal, from DIBL).
- M5's gate line with a diode whose switch sat in its drain: the 4 um switch dropped up to 0.14 V and halved the
  diode's pull.

**Fix.** Every switched source (M7, M5, MCB) and the bias-phase replica's slice of M5 hang on a line of their own,
vbs, with its own diode MBS (80 um, about 58 uA, switched at its source). MBS's current comes from vbp through a
chain that does not loop back to vbs: 15 units of vbp into a cascoded replica finger of the output stage, mirrored
x2 into MBS; every device runs at the density of the one it copies, so vbs sits within -2.9 to +0.5 mV of vbp.
In power-down vbs is held on vbp; the chain, vcn and vbs's hold switch follow a copy of bias_en whose fall is
delayed by 25 to 55 ns, so that MBS absorbs the entry kick before vbs meets vbp (tied at once, vbs lifted vbp by
43 mV). vbp then carries only the chain's input, a 2 uA start-up unit and the park.

The first netlist of this chain had a second operating point: with MCB on vbs, vcn at 0 turns off the replica's
cascodes, MNS sinks nothing, vbs rises and MCB stops, which holds vcn at 0. The openloop bench's operating point at
slow_cold found it (ngspice: "timestep too small", then no operating point). The start-up unit MST (one unit of
vbp into vcn while awake) removes that state; every bench's operating point has converged at every corner since.

Figures of the four corners' benches on the circuits of commit 357140e (the sources' line with the core of
design notes "p2 over GBW"; `signoff sim signoff/reetia.toml BENCH --corner CORNER`, typ / slow_cold / slow_hot /
fast_hot): vbp_kick_mv 2.03 / 1.42 / 1.57 / 2.79 at release and under 0.03 on the read step; vbs's own kick 69 /
60 / 64 / 81 mV, back within 3 mV of its level 29 to 39 ns after bias_en rises (the read step, which follows at
cc_en, kicks it again by 4 to 6 mV); out_err_pct 0.009 / 0.024 / 0.073 / 0.028; settling 55.0 / 69.4 / 71.4 /
64.5 ns; wake-up 74.2 / 89.4 / 90.7 / 83.4 ns; supply at typical 0.804 mA. The figures of record are those of the
whole signoff run named in the README.
