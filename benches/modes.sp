reetia modes: wake-up after short enables, quick re-enables, back-to-back bursts and a reset in mid-read (R8)
* Circuit as the wake bench. Every change comes 1 ns after a rising clock edge (edges at 5 ns + k 10 ns).
* The events run in three parts, one run each (deck parameter part, the configuration's at), so that the three
* runs go side by side. Each part: reset until 96; awake 106 to 406 (idle level from 300 to 400); power-down
* 300 ns; its events from 706 ns. A short-pulse event is, for a pulse length k and a gap g in cycles: en (and the
* column, 20 uA) high for k cycles, low for g cycles, then high for 950 ns (a wake-up that is measured), then 300 ns
* of power-down.
*   part 1  k = 1 and 2, each with g = 1, 10, 30: measured at 726, 2086, 3646, 4926, 6296, 7866
*   part 2  k = 3 and 5, each with g = 1, 10, 30: measured at 746, 2126, 3706, 5016, 6416, 8016
*   part 3  two full reads back to back with one cycle of en low between them (the second gets a full bias phase:
*           R27), measured at 706 and 1666; a read with rst_n low for two cycles 400 ns into it, en staying high,
*           measured from rst_n's rise at 3336; a read whose column steps 30 ns after en, the latest that the
*           datasheet allows (R21), measured at 4596
* Figures: worst_wake_ns and worst_ready_margin_ns over the part's events (post script), one wake figure an event,
* and in part 3 the late step's ready margin late_step_margin_ns.
.include ../spice/reetia.spice
.include range.inc
.param part=1
.param von1={part == 1 ? vdd : 0} von2={part == 2 ? vdd : 0} von3={part == 3 ? vdd : 0} late={part == 3 ? 1 : 0}
.csparam tstop={part == 1 ? 8866n : (part == 2 ? 9016n : 5596n)}
vdd vdd 0 {vdd}
vcm vcms 0 0.4
rvcm vcms vcm 100
rvpc vcms vpc 100
iref ibias 0 2u
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 96n 0 96.1n {vdd} 3316n {vdd} 3316.1n {vdd - von3} 3336n {vdd - von3} 3336.1n {vdd})

* en: one schedule a part in series; the two of the other parts stay at 0 V
ven1 en en2 pwl(0 0 106n 0 106.1n {von1} 406n {von1} 406.1n 0
+ 706n 0 706.1n {von1} 716n {von1} 716.1n 0 726n 0 726.1n {von1} 1676n {von1} 1676.1n 0
+ 1976n 0 1976.1n {von1} 1986n {von1} 1986.1n 0 2086n 0 2086.1n {von1} 3036n {von1} 3036.1n 0
+ 3336n 0 3336.1n {von1} 3346n {von1} 3346.1n 0 3646n 0 3646.1n {von1} 4596n {von1} 4596.1n 0
+ 4896n 0 4896.1n {von1} 4916n {von1} 4916.1n 0 4926n 0 4926.1n {von1} 5876n {von1} 5876.1n 0
+ 6176n 0 6176.1n {von1} 6196n {von1} 6196.1n 0 6296n 0 6296.1n {von1} 7246n {von1} 7246.1n 0
+ 7546n 0 7546.1n {von1} 7566n {von1} 7566.1n 0 7866n 0 7866.1n {von1} 8816n {von1} 8816.1n 0)
ven2 en2 en3 pwl(0 0 106n 0 106.1n {von2} 406n {von2} 406.1n 0
+ 706n 0 706.1n {von2} 736n {von2} 736.1n 0 746n 0 746.1n {von2} 1696n {von2} 1696.1n 0
+ 1996n 0 1996.1n {von2} 2026n {von2} 2026.1n 0 2126n 0 2126.1n {von2} 3076n {von2} 3076.1n 0
+ 3376n 0 3376.1n {von2} 3406n {von2} 3406.1n 0 3706n 0 3706.1n {von2} 4656n {von2} 4656.1n 0
+ 4956n 0 4956.1n {von2} 5006n {von2} 5006.1n 0 5016n 0 5016.1n {von2} 5966n {von2} 5966.1n 0
+ 6266n 0 6266.1n {von2} 6316n {von2} 6316.1n 0 6416n 0 6416.1n {von2} 7366n {von2} 7366.1n 0
+ 7666n 0 7666.1n {von2} 7716n {von2} 7716.1n 0 8016n 0 8016.1n {von2} 8966n {von2} 8966.1n 0)
ven3 en3 0 pwl(0 0 106n 0 106.1n {von3} 406n {von3} 406.1n 0
+ 706n 0 706.1n {von3} 1656n {von3} 1656.1n 0 1666n 0 1666.1n {von3} 2616n {von3} 2616.1n 0
+ 2916n 0 2916.1n {von3} 4286n {von3} 4286.1n 0 4596n 0 4596.1n {von3} 5546n {von3} 5546.1n 0)

* the column follows en from 700 ns on (off in power-down, 20 uA when enabled), but for the late step: 30 ns after en
* (part alone would read its first value in a behavioural source: the parameters derived from it read its last)
bcol iin 0 i = v(en) > 0.5*{vdd} && time > 700n && ({late} == 0 || time < 4530n || time > 4626n) ? 20u : 0
ccol iin 0 1p
rcol iin 0 200k
cl out 0 1p
xdut vdd 0 iin out vcm vpc ibias clk rst_n en ready range0 range1 reetia
* save only what the figures use (a run with every node is slow and large)
.save v(out) v(en) v(rst_n) v(ready)
.control
tran 0.5n $&tstop
set wr_singlescale
set wr_vecnames
wrdata modes.txt v(out) v(en) v(rst_n) v(ready)
.endc
.end
