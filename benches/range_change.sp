reetia range_change: a change of range in power-down, then a wake on the new range, and back
* Circuit as the wake bench. Every change comes 1 ns after a rising clock edge (edges at 5 ns + k 10 ns).
* Schedule (ns): reset until 96; awake in 20 kohm from 106 (idle level from 300 to 400); power-down at 406; the
* range to 40 kohm at 506; awake with the column off from 706 (40 kohm's idle level from 900 to 1000); power-down
* at 1006; en and the 9 uA column at 1306 (measured); power-down at 2256; the range back to 20 kohm at 2356; en and
* the 20 uA column at 2556 (measured); power-down at 3506.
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
ven en 0 pwl(0 0 106n 0 106.1n {vdd} 406n {vdd} 406.1n 0 706n 0 706.1n {vdd} 1006n {vdd} 1006.1n 0
+ 1306n 0 1306.1n {vdd} 2256n {vdd} 2256.1n 0 2556n 0 2556.1n {vdd} 3506n {vdd} 3506.1n 0)
* the range: 40 kohm from 506 to 2356 ns, in power-down at both changes
vrng0 range0 0 0
vrng1 range1 0 pwl(0 0 506n 0 506.1n {vdd} 2356n {vdd} 2356.1n 0)
* the column: 9 uA with the 40 kohm wake, 20 uA with the wake back in 20 kohm, off otherwise
icol iin 0 pwl(0 0 1306n 0 1306.1n 9u 2256n 9u 2256.1n 0 2556n 0 2556.1n 20u 3506n 20u 3506.1n 0)
ccol iin 0 1p
rcol iin 0 200k
cl out 0 1p
xdut vdd 0 iin out vcm vpc ibias clk rst_n en ready range0 range1 reetia
* save only what the figures use
.save v(out) v(en) v(ready)
.control
tran 0.5n 3556n
set wr_singlescale
set wr_vecnames
wrdata range_change.txt v(out) v(en) v(ready)
.endc
.end
