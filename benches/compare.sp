reetia compare: the wake-up with and without the hold block, side by side (the datasheet's main curve)
* Circuits: reetia (as in the wake bench: the drawn core, the hold block, the sequencer through d_cosim) and
* reetia_plain (the same amplifier, bias and feedback network with the usual power-down: Cc left connected and
* discharged, the bias gates pulled to the rail, no parks; spice/reetia_plain.spice), each with its own column
* (current sink 0 / 20 uA, 1 pF, 200 kohm), CL = 1 pF, vcm and vpc 0.4 V through 100 ohm and 2 uA reference.  The plain
* circuit's one enable is the sequencer's bias_en, so both wake at the same clock edge.
* Two runs, one deck, as in the wake_short bench (alterparam and reset between them):
*   awake  rst_n up at 16 ns, en up at 26 ns, columns off, to 400 ns: both outputs' idle levels (300 to 400 ns),
*          written to compare_awake.txt
*   wake   from the operating point with rst_n and en low, the power-down that every node of both circuits has
*          settled in; rst_n up at 16 ns, en and the column step at 26 ns, to 3026 ns (3 us, for the plain circuit's
*          recovery): compare.txt
* Each column is the wake bench's current sink with a compliance: its current fades as the node nears 0 V, as a
* transistor sink's does (I tanh(v / 50 mV)).  The circuit with the hold block holds its column node at vcm, where
* the factor is 1 to within 1e-6; the plain one, with no amplifier yet to hold it, would let an ideal sink pull the
* node and out to -0.5 V, where only the junctions stop them.
* Figures (post script benches/post_compare.py, the project's settling measurement): wake_hold_ns, wake_plain_ns
* and wake_ratio = wake_plain_ns / wake_hold_ns.
.include ../spice/reetia.spice
.include range.inc
.include ../spice/reetia_plain.spice
.param tcol=10u
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 16n 0 16.1n {vdd})
ven en 0 pwl(0 0 26n 0 26.1n {vdd})
* with the hold block
vcm vcms 0 0.4
rvcm vcms vcm 100
rvpc vcms vpc 100
iref ibias 0 2u
vci ci 0 pwl(0 0 {tcol} 0 {tcol+0.1n} 20u)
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
set wr_singlescale
set wr_vecnames
tran 0.5n 400n
wrdata compare_awake.txt v(out) v(out2)
alterparam tcol = 26n
reset
tran 0.5n 3026n
wrdata compare.txt v(out) v(out2) v(iin2) v(en) v(xplain.vbp)
.endc
.end
