reetia wake_short: the wake-up alone, from the power-down operating point, on the column step
* Circuit as the wake bench. Two runs, one deck (alterparam and reset between them):
*   awake  rst_n up at 16 ns, en up at 26 ns, column off, to 400 ns: out's idle level (300 to 400 ns), written to
*          wake_awake.txt
*   wake   from the operating point with rst_n and en low, the power-down that every node has settled in; rst_n up
*          at 16 ns, en and the column step at 26 ns, to 926 ns (a 900 ns window): wake_short.txt
* It gives the wake bench's wake_ns and ready_margin_ns at a quarter of its time: the wake bench's 3 us power-down
* leaves out and iin within 6 mV of this one's levels, and the two agree within 0.11 ns at typ, slow_hot and fast_hot
* (design note "The wake bench's length"). The wake bench keeps what the entry into power-down and its length show.
* Figures (post script benches/post_wake_short.py): wake_ns, ready_margin_ns.
.include ../spice/reetia.spice
.include range.inc
.param tcol=10u
vdd vdd 0 {vdd}
vcm vcms 0 0.4
rvcm vcms vcm 100
rvpc vcms vpc 100
iref ibias 0 2u
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 16n 0 16.1n {vdd})
ven en 0 pwl(0 0 26n 0 26.1n {vdd})
icol iin 0 pwl(0 0 {tcol} 0 {tcol+0.1n} {ifs})
ccol iin 0 1p
rcol iin 0 200k
cl out 0 1p
xdut vdd 0 iin out vcm vpc ibias clk rst_n en ready range0 range1 reetia
.save v(out) v(en) v(ready)
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 400n
wrdata wake_awake.txt v(out)
alterparam tcol = 26n
reset
tran 0.5n 926n
wrdata wake_short.txt v(out) v(en) v(ready)
.endc
.end
