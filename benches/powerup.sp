reetia powerup: first wake-up after power-up (vdd ramp, uic), rst_n held low for the datasheet's least time (R6, R20)
* Circuit as the wake bench, started from all nodes at 0 V (uic). vdd ramps to its corner value in 200 ns; rst_n
* stays low until 6000 ns, the least time after vdd starts to rise that the datasheet asks (the sequencer has no
* hold-off of its own; vbp_settle_ns shows what that time must cover); en and the column step (20 uA) come together
* at 6006 ns, 1 ns after the first rising edge after reset; at 6906 ns the column turns off (en stays high) so that the
* awake idle level is known for the band (6906 to 7406 ns, idle level from the last 100 ns); en falls at 7406 ns and
* the run ends 1.5 us into that power-down, where vbp is back at its power-down level, the level it had at rst_n's
* rise (awake, the bias chain loads vbp: 1.3 mV lower at fast_hot).
* The clock runs from 5905 ns, 10 cycles before rst_n rises, to 7495 ns, 8 cycles after en falls: outside that span
* reset or the closed clock gate holds every register, so the clock has nothing to do there.
* Two runs, one deck (alterparam and reset between them):
*   nom   the 2 uA reference present from the start (powerup_nom.txt)
*   late  the reference 10% low (1.8 uA) and starting 0.5 us after vdd is up, at 700 ns (powerup_late.txt)
* Figures (post script benches/post_powerup.py): wake_ns and ready_margin_ns, the worse of the two runs; vbp_settle_ns,
* the later of the two runs' vbp settling times (vbp's last exit from 1 mV about its level at the end of the run, its
* mean over the last 100 ns, in power-down), counted from the start of the run; and each run's own.
.include ../spice/reetia.spice
.include range.inc
.param iref=2u tref=1n
vdd vdd 0 pwl(0 0 200n {vdd})
vcm vcms 0 pwl(0 0 200n 0.4)
rvcm vcms vcm 100
rvpc vcms vpc 100
iref ibias 0 pwl(0 0 {tref} 0 {tref+10n} {iref})
vclk clk 0 pulse(0 {vdd} 5905n 50p 50p 4.95n 10n 160)
vrst rst_n 0 pwl(0 0 5996n 0 5996.1n {vdd})
ven en 0 pwl(0 0 6006n 0 6006.1n {vdd} 7406n {vdd} 7406.1n 0)
icol iin 0 pwl(0 0 6006n 0 6006.1n 20u 6906n 20u 6906.1n 0)
ccol iin 0 1p
rcol iin 0 200k
cl out 0 1p
xdut vdd 0 iin out vcm vpc ibias clk rst_n en ready range0 range1 reetia
* save only what the figures use (a run with every node is slow and large)
.save v(out) v(en) v(ready) v(xdut.xana.xopen.vbp)
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 8906n uic
wrdata powerup_nom.txt v(out) v(en) v(ready) v(xdut.xana.xopen.vbp)
alterparam iref = 1.8u
alterparam tref = 700n
reset
tran 0.5n 8906n uic
wrdata powerup_late.txt v(out) v(en) v(ready) v(xdut.xana.xopen.vbp)
.endc
.end
