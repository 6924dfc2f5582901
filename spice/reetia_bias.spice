* reetia_bias: the PMOS bias mirror's diode and the reference line vbp.
* Ports: vdd, vss, ibias (the bench's 2.0 uA reference is sunk from this pin at all times), vbp.
*   Every PMOS current source of reetia has L = 0.5 um and runs at the same density, 0.4 uA per square (gm/ID about
*   16 at typical, 13.5 at slow_hot), so mirror ratios are width ratios.  vbp is the reference: it feeds the core's
*   chain input MU (15 units), its start-up unit MST and the park's replica; the switched sources (the tail, M5, the
*   cascode bias) hang on the core's own line vbs, which a chain from vbp keeps at vbp's level while awake and a
*   switch ties to vbp in power-down (reetia_core, section "the sources' line vbs"; design review R5, R12).
*   MB0: 2.0 uA / 0.4 uA per square = 5 squares: W = 2.5 um, L = 0.5 um.  V_SG 0.44 V at typical (0.34 to 0.50 V
*   over the corners), gm 27 to 34 uS.
*   CBP: 5 pF of cap_cmim (57.6 x 57.6 um) holds vbp against what is still switched on it: MU's drain falls by
*   0.7 V when the chain starts (and rises back when it stops), which moves vbp by 1.4 to 2.8 mV over the corners
*   (the wake bench's vbp_kick_mv, project row at most 3 mV); with RB it also filters the reference's noise.  Its
*   cost is the power-up time: 2 uA pulls CBP and the gates on vbp and vbs (in power-down) by 0.5 V in 2.5 to 2.8 us,
*   and the powerup bench's vbp_settle_ns (vbp within 1 mV) sets the least rst_n low time after vdd rises (3 us).
*   (Figures from the whole signoff run of record, commit b7980ad: vbp_kick_mv 1.42 to 2.79, vbp_settle_ns 2514 to
*   2820 ns over the corners.)
.subckt reetia_bias vdd vss ibias vbp
XMB0 ibias ibias vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1
*   RB: 5 kohm rppd (1 x 19 um) from the diode (the pin) to the gate line: the pin's wiring and the reference's
*   source stay off vbp, and with CBP it filters their noise; it adds 5 k to the diode's 1/gm of 30 to 37 k.
XRB  ibias vbp vss rppd w=1u l=19u b=0
XCBP vbp vdd cap_cmim w=57.6u l=57.6u
.ends reetia_bias
