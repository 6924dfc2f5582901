reetia bias_phase: the bias phase of a wake-up from power-down, up to Cc's release
* Circuit as the wake bench, started powered down (rst_n and en low at the operating point). rst_n up at 16 ns; en
* and the 20 uA column step at 26 ns; bias_en at the next clock edge, cc_en one cycle later; run to 60 ns.
* Figures (post script benches/post_bias_phase.py): out_pre_mv and out_pre_pin_mv, the wake bench's figures of the
* same names, from this short run (design note "The wake bench's length").
.include ../spice/reetia.spice
.include range.inc
vdd vdd 0 {vdd}
vcm vcms 0 0.4
rvcm vcms vcm 100
rvpc vcms vpc 100
iref ibias 0 2u
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 16n 0 16.1n {vdd})
ven en 0 pwl(0 0 26n 0 26.1n {vdd})
icol iin 0 pwl(0 0 26n 0 26.1n {ifs})
ccol iin 0 1p
rcol iin 0 200k
cl out 0 1p
xdut vdd 0 iin out vcm vpc ibias clk rst_n en ready range0 range1 reetia
.save v(out) v(xdut.xana.q) v(en) v(xdut.cc_en)
.control
tran 0.5n 60n
set wr_singlescale
set wr_vecnames
wrdata bias_phase.txt v(out) v(xdut.xana.q) v(en) v(xdut.cc_en)
.endc
.end
