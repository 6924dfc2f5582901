* reetia_bias: the PMOS bias mirror's diode and the vbp line.
* Ports: vdd, vss, ibias (the bench's 2.0 uA reference is sunk from this pin at all times), vbp.
*   Every PMOS current source on vbp (MB0 here, M7, M5 and the cascode bias unit MCB in the core, the replica in the
*   park) has L = 0.5 um and runs at the same current density, 0.4 uA per square (gm/ID about 16 at typical, 13.5
*   at slow_hot), so the mirror ratios are the width ratios: M7 = 40 x MB0 (80 uA), M5 = 300 x MB0 (0.60 mA),
*   MCB = 8 x MB0 (16 uA).  L = 0.5 um and this density give M5 a V_SD,sat of 0.165 V at slow_hot, under the
*   0.18 V left at the read level (R4).
*   MB0: 2.0 uA / 0.4 uA per square = 5 squares: W = 2.5 um, L = 0.5 um.
*   CBP: R5 (design review): closing M5's drain switch and the 0.44 V read step kick vbp through Cgd5 (mostly
*   its overlap, which grows with M5's 750 um). An error current dI5 at the output moves the input by
*   dI5 / (gm6 A1); a 3 to 10 mV kick keeps that well inside the 0.4 mV band. 5 pF of cap_cmim (57.6 x 57.6 um) on
*   vbp, beside Cgs5 (about 2.2 pF), divides the kick; the settle bench still prints vbp_kick_mv = 9.1 to 10.9 over
*   the corners, so R5's fix is still to come (budget:vbp_kick on the pending list). Its cost is the power-up time:
*   2 uA pulls 7.5 pF by 0.5 V in about 1.9 us; the powerup bench's vbp_settle_ns is 2635 at typical and 2793 at
*   slow_hot, the slowest, which sets the least rst_n low time after vdd rises (3 us).
*   (Figures from the whole signoff run of 2026-12-25 on the circuits of commit 43b536d.)
.subckt reetia_bias vdd vss ibias vbp
XMB0 ibias ibias vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1
*   RB: 5 kohm rppd (1 x 19 um) from the diode (the pin) to the gate line: the pin's wiring and the reference's
*   source stay off vbp, and with CBP it filters their noise; it adds 5 k to the diode's 1/gm of 30 k.
XRB  ibias vbp vss rppd w=1u l=19u b=0
XCBP vbp vdd cap_cmim w=57.6u l=57.6u
.ends reetia_bias
