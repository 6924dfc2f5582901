# Out was not parked at vcm through the bias phase

**What failed.** In the bias phase (bias_en high, cc_en low) out is precharged to vcm and Cc's plates are parked,
so that releasing Cc moves no charge. In the whole signoff run of commit 43b536d vcm carried 150 to 330 uA in the
bias phase and out stood at 0.69 V at its end at slow_cold, 0.29 V from vcm (design review R13); the plan's
balance of M5 and M6 (R9) was not built.

**Cause.** Three, found one after another with the wake bench's new figure out_pre_mv (out less vcm 0.5 ns
before cc_en rises):
- X was held on the mirror's diode Y, while the voltage at which M6 sinks I5 differs from Y by 10 to 60 mV over
  the corners (M6 is not at M4's density, and cannot be without a gate that would sink p2). gm6 x 30 mV is some
  250 uA through out's precharge.
- Out's precharge was an NMOS alone: at slow_cold it has 0.2 V of drive once out is above vcm, and it saturated.
- The column's 20 uA flows through inn's precharge; its drop (14 mV through a 6 um NMOS at slow_cold) is an input
  to the pair, which pulls X away from where it is held. With vcm behind a source impedance this closes a loop
  (out's precharge current lifts vcm, which is M2's gate).

**Tried.** A replica of the output stage fed from vbp (not from the line that M5 hangs on) held X at M6's static
level, but in the first 10 ns after release vbs, and so I5, is still recovering from its kick: out stood 38 to
78 mV off at the corners. Parking X at vpx through power-down, so that it starts near its level, let the mirror's
leakage (a 1 um NMOS at ff, 100 C) pull vpx 78 mV low. A kick-cancelling capacitor on vbs moved out_pre_mv from
+61 to -68 mV at slow_cold.

**Fix.** In the bias phase X and P1 are held at vxr, a cascoded replica of one narrow finger of M6 and M6C fed by a
slice of M5 on the same line vbs: it follows the release kick as M5 does, so M6 follows M5. Out's and inn's
precharges are transmission gates (20 + 40 um and 30 + 30 um). vcm is fed through 100 ohm in every transient bench
(the review asks a stated source impedance). out_pre_mv on the circuits of commit 357140e (`signoff sim
signoff/reetia.toml wake --corner CORNER`, typ / slow_cold / slow_hot / fast_hot): 1.2 / -14.5 / 7.0 / -2.9 mV,
against the project row's +-50 mV. The bias-phase current of vcm averaged over the phase (ivcm_bias_ua, printed) is
2 / 107 / 151 / 19 uA, most of it in the first nanoseconds after release. A planted fault
(tests/faults/replica_on_vbp.patch: the replica's slice of M5 on vbp) gives 70 mV at slow_cold and 55 mV at
slow_hot.
