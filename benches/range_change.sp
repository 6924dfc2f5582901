reetia range_change: a change of range in power-down, then a wake on the new range, and back
* Circuit as the wake bench. Every change comes 1 ns after a rising clock edge (edges at 5 ns + k 10 ns).
* Schedule (ns): reset until 96; awake in 20 kohm from 106 (idle level from 500 to 600); power-down at 606; the
* range to 40 kohm at 706; awake with the column off from 906 (40 kohm's idle level from 1400 to 1500); power-down
* at 1506; en and the 9 uA column at 1806 (measured); power-down at 2756; the range back to 20 kohm at 2856; en and
* the 20 uA column at 3056 (measured); power-down at 4006.
* Figures (post script benches/post_range_change.py): wake_40k, margin_40k, wake_back, margin_back (ns),
* and the worse of each pair, worst_wake_ns and worst_ready_margin_ns.
.include ../spice/reetia.spice
vdd vdd 0 {vdd}
vcm vcms 0 0.4
rvcm vcms vcm 100
rvpc vcms vpc 100
iref ibias 0 2u
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 96n 0 96.1n {vdd})
ven en 0 pwl(0 0 106n 0 106.1n {vdd} 606n {vdd} 606.1n 0 906n 0 906.1n {vdd} 1506n {vdd} 1506.1n 0
+ 1806n 0 1806.1n {vdd} 2756n {vdd} 2756.1n 0 3056n 0 3056.1n {vdd} 4006n {vdd} 4006.1n 0)
* the range: 40 kohm from 706 to 2856 ns, in power-down at both changes
vrng0 range0 0 0
vrng1 range1 0 pwl(0 0 706n 0 706.1n {vdd} 2856n {vdd} 2856.1n 0)
* the column: 9 uA with the 40 kohm wake, 20 uA with the wake back in 20 kohm, off otherwise
icol iin 0 pwl(0 0 1806n 0 1806.1n 9u 2756n 9u 2756.1n 0 3056n 0 3056.1n 20u 4006n 20u 4006.1n 0)
ccol iin 0 1p
rcol iin 0 200k
cl out 0 1p
xdut vdd 0 iin out vcm vpc ibias clk rst_n en ready range0 range1 reetia
* save only what the figures use
.save v(out) v(en) v(ready)
.control
tran 0.5n 4056n
set wr_singlescale
set wr_vecnames
wrdata range_change.txt v(out) v(en) v(ready)
.endc
.end
