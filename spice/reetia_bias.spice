* reetia_bias: the PMOS bias mirror's diode and the vbp line.
* Ports: vdd, vss, ibias (the bench's 2.0 uA reference is sunk from this pin at all times), vbp.
*   Every PMOS current source on vbp (MB0 here, M7 and M5 in the core, the replica in the park) has L = 0.3 um and
*   runs at the same current density, 0.75 uA per square (gm/ID about 12 at typical), so the mirror ratios are the
*   width ratios: M7 = 39 x MB0 (78 uA), M5 = 350 x MB0 (0.70 mA).
*   MB0: 2.0 uA / 0.75 uA per square = 2.67 squares: W = 0.8 um, L = 0.3 um.
*   CBP: R5 (design review): closing M5's drain switch and the 0.44 V read step kick vbp through Cgd5 (about
*   80 fF for 280 um of M5). An error current dI5 at the output moves the input by dI5 / (gm6 A1); a 3 to 10 mV kick
*   keeps that well inside the 0.4 mV band. 5 pF of cap_cmim (57.6 x 57.6 um) on vbp, beside Cgs5 (about
*   0.7 pF), gives about 80 fF x 0.44 V / 5.7 pF = 6 mV. Its cost is the power-up time: 2 uA pulls 5.7 pF by
*   0.5 V in about 1.4 us, which sets the least rst_n low time after vdd rises (powerup bench).
.subckt reetia_bias vdd vss ibias vbp
XMB0 ibias ibias vdd vdd sg13_lv_pmos w=0.8u l=0.3u ng=1
*   RB: 5 kohm rppd (1 x 19 um) from the diode (the pin) to the gate line: the pin's wiring and the reference's
*   source stay off vbp, and with CBP it filters their noise; it adds 5 k to the diode's 1/gm of 40 k.
XRB  ibias vbp vss rppd w=1u l=19u b=0
XCBP vbp vdd cap_cmim w=57.6u l=57.6u
.ends reetia_bias
