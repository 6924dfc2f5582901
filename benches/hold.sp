reetia hold: a wake-up from Cc's X plate parked off X's awake level, both ways (design review R19)
* Circuit as the wake bench. The plate P1 is set by .ic at the operating point of a run that starts powered down
* (rst_n and en low); the park then holds it there but for its slow pull, and the bias phase's re-park must absorb
* what is left. Three runs, one deck (alterparam and reset between them):
*   awake  rst_n up at 16 ns, en up at 26 ns, column off, to 600 ns: X's awake level and out's idle level (500 to
*          600 ns), written to hold_awake.txt
*   lo, hi P1 set 60 mV under / over that X level at the start; rst_n up at 16 ns, en and the 20 uA column step at
*          26 ns, to 926 ns (a 900 ns window): hold_lo.txt, hold_hi.txt
* Figures (post script benches/post_hold.py): hold_offset_mv, the smaller |P1 - X awake| of the two runs as bias_en
* rises (the offset that the wake started from), and hold_wake_ns, hold_ready_margin_ns, the worse of the two.
.include ../spice/reetia.spice
.include range.inc
.param p1ic=0.4 tcol=10u
vdd vdd 0 {vdd}
vcm vcms 0 0.4
rvcm vcms vcm 100
rvpc vcms vpc 100
iref ibias 0 2u
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 16n 0 16.1n {vdd})
ven en 0 pwl(0 0 26n 0 26.1n {vdd})
icol iin 0 pwl(0 0 {tcol} 0 {tcol+0.1n} 20u)
ccol iin 0 1p
rcol iin 0 200k
cl out 0 1p
xdut vdd 0 iin out vcm vpc ibias clk rst_n en ready range0 range1 reetia
.ic v(xdut.xana.xopen.xcol.xcore.p1)={p1ic}
.save v(out) v(en) v(ready) v(xdut.bias_en) v(xdut.xana.xopen.xcol.xcore.p1) v(xdut.xana.xopen.xcol.xcore.x)
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 600n
wrdata hold_awake.txt v(out) v(xdut.xana.xopen.xcol.xcore.x)
meas tran xaw avg v(xdut.xana.xopen.xcol.xcore.x) from=500n to=600n
let plo = xaw - 0.06
let phi = xaw + 0.06
set plov = $&plo
set phiv = $&phi
alterparam p1ic = $plov
alterparam tcol = 26n
reset
tran 0.5n 926n
wrdata hold_lo.txt v(out) v(en) v(ready) v(xdut.bias_en) v(xdut.xana.xopen.xcol.xcore.p1)
alterparam p1ic = $phiv
reset
tran 0.5n 926n
wrdata hold_hi.txt v(out) v(en) v(ready) v(xdut.bias_en) v(xdut.xana.xopen.xcol.xcore.p1)
.endc
.end
