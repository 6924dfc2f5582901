reetia wake: wake-up from power-down on the 20 uA column step, the whole circuit with its sequencer
* Circuit: reetia (analog blocks as transistors, the sequencer through d_cosim),
* the column (current sink 0 / 20 uA, 1 pF, 200 kohm) on iin, CL = 1 pF, vcm and vpc from one 0.4 V source through
* 100 ohm each (the stated source impedance of the common-mode reference, design review R13), the 2 uA reference,
* a 100 MHz clock (rising edges at 5 ns + k 10 ns). Every change of en or the column comes 1 ns after a rising edge.
* Phases: reset until 95 ns; awake from 106 ns (idle); read (column 20 uA) from 606 ns; power-down from 1206 ns
* (en low, column off) for 3 us; en and the column step together at 4206 ns; run to 5106 ns (a 900 ns window).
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
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 96n 0 96.1n {vdd})
ven en 0 pwl(0 0 106n 0 106.1n {vdd} 1206n {vdd} 1206.1n 0 4206n 0 4206.1n {vdd})
icol iin 0 pwl(0 0 606n 0 606.1n {ifs} 1206n {ifs} 1206.1n 0 4206n 0 4206.1n {ifs})
ccol iin 0 1p
rcol iin 0 200k
cl out 0 1p
xdut vdd 0 iin out vcm vpc ibias clk rst_n en ready range0 range1 reetia
* save only what the figures use (a run with every node is slow and large)
.save v(out) v(xdut.xana.q) v(en) v(ready) v(iin) v(xdut.xana.xopen.vbp) v(xdut.bias_en) v(xdut.cc_en) i(vmcm) i(vmpc) v(xdut.xana.xopen.xcore.vbs)
.control
tran 0.5n 5106n
meas tran idle_v avg v(out) from=500n to=600n
meas tran read_v avg v(out) from=1100n to=1200n
meas tran vbp0 avg v(xdut.xana.xopen.vbp) from=4150n to=4200n
meas tran vbplo min v(xdut.xana.xopen.vbp) from=4206n to=4406n
meas tran vbphi max v(xdut.xana.xopen.vbp) from=4206n to=4406n
meas tran iin_min_v min v(iin) from=4206n to=5106n
let kick = 1000*(vbp0 - vbplo)
let kup = 1000*(vbphi - vbp0)
if kup > kick
  let kick = kup
end
echo "vbp_kick_mv = $&kick"
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(out) v(xdut.xana.q) v(en) v(ready) v(iin) v(xdut.xana.xopen.vbp) v(xdut.bias_en) v(xdut.cc_en) i(vmcm) i(vmpc) v(xdut.xana.xopen.xcore.vbs)
.endc
.end
