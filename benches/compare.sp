reetia compare: the wake-up with and without the hold block, side by side (the datasheet's main curve)
* Circuits: reetia (as in the wake bench: the drawn core, the hold block, the sequencer through d_cosim) and
* reetia_plain (the same amplifier, bias and feedback network with the usual power-down: Cc left connected and
* discharged, the bias gates pulled to the rail, no parks; spice/reetia_plain.spice), each with its own column
* (current sink 0 / 20 uA, 1 pF, 200 kohm), CL = 1 pF, vcm and vpc 0.4 V through 100 ohm and 2 uA reference.  The plain
* circuit's one enable is the sequencer's bias_en, so both wake at the same clock edge.
* Phases (the wake bench's): reset until 95 ns; awake from 106 ns; read from 406 ns; power-down from 806 ns for
* 3 us, the clock stopped from 900 to 3705 ns; en and the column step together at 3806 ns; run to 6806 ns (3 us, for
* the plain circuit's recovery).
* Each column is the wake bench's current sink with a compliance: its current fades as the node nears 0 V, as a
* transistor sink's does (I tanh(v / 50 mV)).  The circuit with the hold block holds its column node at vcm, where
* the factor is 1 to within 1e-6; the plain one, with no amplifier yet to hold it, would let an ideal sink pull the
* node and out to -0.5 V, where only the junctions stop them.
* Figures (post script benches/post_compare.py, the project's settling measurement): wake_hold_ns, wake_plain_ns
* and wake_ratio = wake_plain_ns / wake_hold_ns.
.include ../spice/reetia.spice
.include range.inc
.include ../spice/reetia_plain.spice
vdd vdd 0 {vdd}
vclk clk clkb pulse(0 {vdd} 5n 50p 50p 4.95n 10n 90)
vclkb clkb 0 pulse(0 {vdd} 3705n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 96n 0 96.1n {vdd})
ven en 0 pwl(0 0 106n 0 106.1n {vdd} 806n {vdd} 806.1n 0 3806n 0 3806.1n {vdd})
* with the hold block
vcm vcms 0 0.4
rvcm vcms vcm 100
rvpc vcms vpc 100
iref ibias 0 2u
vci ci 0 pwl(0 0 406n 0 406.1n 20u 806n 20u 806.1n 0 3806n 0 3806.1n 20u)
bcol iin 0 i = v(ci)*tanh(max(v(iin), 0)/0.05)
ccol iin 0 1p
rcol iin 0 200k
cl out 0 1p
xdut vdd 0 iin out vcm vpc ibias clk rst_n en ready range0 range1 reetia
* with the usual power-down, enabled by the sequencer's bias_en
vcm2 vcms2 0 0.4
rvcm2 vcms2 vcm2 100
iref2 ibias2 0 2u
bcol2 iin2 0 i = v(ci)*tanh(max(v(iin2), 0)/0.05)
ccol2 iin2 0 1p
rcol2 iin2 0 200k
cl2 out2 0 1p
xplain vdd 0 iin2 out2 vcm2 ibias2 xdut.bias_en reetia_plain
.save v(out) v(out2) v(iin2) v(en) v(xplain.vbp)
.control
tran 0.5n 6806n
set wr_singlescale
set wr_vecnames
wrdata compare.txt v(out) v(out2) v(iin2) v(en) v(xplain.vbp)
.endc
.end
