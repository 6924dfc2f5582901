reetia wake: wake-up from power-down on the 20 uA column step, the whole circuit with its sequencer
* Circuit: reetia (analog blocks as transistors, the sequencer through d_cosim),
* the column (current sink 0 / 20 uA, 1 pF, 200 kohm) on iin, CL = 1 pF, vcm and vpc from one 0.4 V source through
* 100 ohm each (the stated source impedance of the common-mode reference, design review R13), the 2 uA reference,
* a 100 MHz clock (rising edges at 5 ns + k 10 ns). Every change of en or the column comes 1 ns after a rising edge.
* Phases: reset until 95 ns; awake from 106 ns (idle); read (column 20 uA) from 406 ns; power-down from 806 ns
* (en low, column off) for 3 us; en and the column step together at 3806 ns; run to 4706 ns (a 900 ns window).
* The clock stops after its edge at 895 ns and runs again from 3705 ns, both inside the power-down, where the
* sequencer's clock gate is closed and its registers see no edge either way (design note "The wake bench's length").
* Figures (post script benches/post_wake.py, on the project's settling measurement): wake_ns, ready_margin_ns,
* out_err_pct, out_pre_mv, vbs_kick_mv, vbs_settle_ns, and the charge and peak current of vcm and vpc at power-down
* entry and at the wake (the script says what each is). From the
* deck: vbp_kick_mv (largest excursion of the reference line vbp within 200 ns of en, R5, R12), iin_min_v (the
* column node's lowest level after en: it must not sag, R7), idle_v and read_v.
.include ../spice/reetia.spice
.include range.inc
vdd vdd 0 {vdd}
vcm vcms 0 0.4
* vcm and vpc from one 0.4 V source, each through its own 100 ohm; vmcm and vmpc read their currents
vmcm vcms vcmr 0
rvcm vcmr vcm 100
vmpc vcms vpcr 0
rvpc vpcr vpc 100
iref ibias 0 2u
* clock: 90 cycles from 5 ns, then again from 3705 ns (two sources in series)
vclk clk clkb pulse(0 {vdd} 5n 50p 50p 4.95n 10n 90)
vclkb clkb 0 pulse(0 {vdd} 3705n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 96n 0 96.1n {vdd})
ven en 0 pwl(0 0 106n 0 106.1n {vdd} 806n {vdd} 806.1n 0 3806n 0 3806.1n {vdd})
icol iin 0 pwl(0 0 406n 0 406.1n {ifs} 806n {ifs} 806.1n 0 3806n 0 3806.1n {ifs})
ccol iin 0 1p
rcol iin 0 200k
cl out 0 1p
xdut vdd 0 iin out vcm vpc ibias clk rst_n en ready range0 range1 reetia
* save only what the figures use (a run with every node is slow and large)
.save v(out) v(xdut.xana.q) v(en) v(ready) v(iin) v(xdut.xana.xopen.vbp) v(xdut.bias_en) v(xdut.cc_en) i(vmcm) i(vmpc) v(xdut.xana.xopen.xcol.xcore.vbs)
.control
tran 0.5n 4706n
meas tran idle_v avg v(out) from=300n to=400n
meas tran read_v avg v(out) from=700n to=800n
meas tran vbp0 avg v(xdut.xana.xopen.vbp) from=3750n to=3800n
meas tran vbplo min v(xdut.xana.xopen.vbp) from=3806n to=4006n
meas tran vbphi max v(xdut.xana.xopen.vbp) from=3806n to=4006n
meas tran iin_min_v min v(iin) from=3806n to=4706n
let kick = 1000*(vbp0 - vbplo)
let kup = 1000*(vbphi - vbp0)
if kup > kick
  let kick = kup
end
echo "vbp_kick_mv = $&kick"
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(out) v(xdut.xana.q) v(en) v(ready) v(iin) v(xdut.xana.xopen.vbp) v(xdut.bias_en) v(xdut.cc_en) i(vmcm) i(vmpc) v(xdut.xana.xopen.xcol.xcore.vbs)
.endc
.end
