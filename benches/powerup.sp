reetia powerup: first wake-up after power-up (vdd ramp, uic), rst_n held low for the datasheet's least time (R6)
* Circuit as the wake bench, started from all nodes at 0 V (uic). vdd ramps to its corner value in 200 ns; rst_n
* stays low until 3000 ns, the least time after vdd has risen that the datasheet asks (the sequencer has no hold-off of
* its own: issue 4 case 2; vbp_settle_ns shows what that time must cover); en and the column step (20 uA) come together
* at 3006 ns, 1 ns after the first rising edge after reset; at 3906 ns the column turns off (en stays high) so that the
* awake idle level is known for the band (3906 to 4406 ns, idle level from the last 100 ns).
* Figures: wake_ns and ready_margin_ns (post script, as the wake bench, with the idle level from 4306 to 4406 ns),
* vbp_settle_ns (from the start of the run, the first sample from which vbp stays within 1 mV of its mean over 2900
* to 3000 ns).
.include ../spice/reetia.spice
vdd vdd 0 pwl(0 0 200n {vdd})
vcm vcms 0 pwl(0 0 200n 0.4)
rvcm vcms vcm 100
rvpc vcms vpc 100
iref ibias 0 2u
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 2996n 0 2996.1n {vdd})
ven en 0 pwl(0 0 3006n 0 3006.1n {vdd})
icol iin 0 pwl(0 0 3006n 0 3006.1n 20u 3906n 20u 3906.1n 0)
ccol iin 0 1p
rcol iin 0 200k
cl out 0 1p
xdut vdd 0 iin out vcm vpc ibias clk rst_n en ready reetia
* save only what the figures use (a run with every node is slow and large)
.save v(out) v(en) v(ready) v(xdut.xana.xopen.vbp)
.control
tran 0.5n 4406n uic
set wr_singlescale
set wr_vecnames
wrdata powerup.txt v(out) v(en) v(ready) v(xdut.xana.xopen.vbp)
.endc
.end
