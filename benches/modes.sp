reetia modes: wake-up after short enables, quick re-enables, back-to-back bursts and a reset in mid-read (R8)
* Circuit as the wake bench. Every change comes 1 ns after a rising clock edge (edges at 5 ns + k 10 ns).
* Schedule (ns): reset until 96; awake 106 to 606 (idle level from 500 to 600); power-down 300 ns; then, for each
* pulse length k = 1, 2, 3, 5 cycles and each gap g = 1, 10, 30 cycles: en (and the column, 20 uA) high for k cycles,
* low for g cycles, then high for 950 ns (a wake-up that is measured), then 300 ns of power-down. Then two full reads
* back to back with one cycle of en low between them (the second gets a full bias phase: R27); then a read with rst_n
* low for two cycles 400 ns into it, en staying high, measured from rst_n's rise; then 300 ns of power-down and a read
* whose column steps 30 ns after en, the latest that the datasheet allows (R21). Events measured (post script): k1g1
* at 926, k1g10 2286, k1g30 3846, k2g1 5126, k2g10 6496, k2g30 8066, k3g1 9356, k3g10 10736, k3g30 12316, k5g1
* 13626, k5g10 15026, k5g30 16626, b2b_first 17876, b2b_second 18836, rst_mid_read 20506, late_step 21766.
* Figures: worst_wake_ns and worst_ready_margin_ns over all events (post script), one wake figure an event, and the
* late step's ready margin late_step_margin_ns.
.include ../spice/reetia.spice
.include range.inc
vdd vdd 0 {vdd}
vcm vcms 0 0.4
rvcm vcms vcm 100
rvpc vcms vpc 100
iref ibias 0 2u
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 96n 0 96.1n {vdd} 20486n {vdd} 20486.1n 0 20506n 0 20506.1n {vdd})
ven en 0 pwl(0 0 106n 0 106.1n {vdd} 606n {vdd} 606.1n 0
+ 906n 0 906.1n {vdd} 916n {vdd} 916.1n 0 926n 0 926.1n {vdd} 1876n {vdd} 1876.1n 0
+ 2176n 0 2176.1n {vdd} 2186n {vdd} 2186.1n 0 2286n 0 2286.1n {vdd} 3236n {vdd} 3236.1n 0
+ 3536n 0 3536.1n {vdd} 3546n {vdd} 3546.1n 0 3846n 0 3846.1n {vdd} 4796n {vdd} 4796.1n 0
+ 5096n 0 5096.1n {vdd} 5116n {vdd} 5116.1n 0 5126n 0 5126.1n {vdd} 6076n {vdd} 6076.1n 0
+ 6376n 0 6376.1n {vdd} 6396n {vdd} 6396.1n 0 6496n 0 6496.1n {vdd} 7446n {vdd} 7446.1n 0
+ 7746n 0 7746.1n {vdd} 7766n {vdd} 7766.1n 0 8066n 0 8066.1n {vdd} 9016n {vdd} 9016.1n 0
+ 9316n 0 9316.1n {vdd} 9346n {vdd} 9346.1n 0 9356n 0 9356.1n {vdd} 10306n {vdd} 10306.1n 0
+ 10606n 0 10606.1n {vdd} 10636n {vdd} 10636.1n 0 10736n 0 10736.1n {vdd} 11686n {vdd} 11686.1n 0
+ 11986n 0 11986.1n {vdd} 12016n {vdd} 12016.1n 0 12316n 0 12316.1n {vdd} 13266n {vdd} 13266.1n 0
+ 13566n 0 13566.1n {vdd} 13616n {vdd} 13616.1n 0 13626n 0 13626.1n {vdd} 14576n {vdd} 14576.1n 0
+ 14876n 0 14876.1n {vdd} 14926n {vdd} 14926.1n 0 15026n 0 15026.1n {vdd} 15976n {vdd} 15976.1n 0
+ 16276n 0 16276.1n {vdd} 16326n {vdd} 16326.1n 0 16626n 0 16626.1n {vdd} 17576n {vdd} 17576.1n 0
+ 17876n 0 17876.1n {vdd} 18826n {vdd} 18826.1n 0 18836n 0 18836.1n {vdd} 19786n {vdd} 19786.1n 0
+ 20086n 0 20086.1n {vdd} 21456n {vdd} 21456.1n 0 21766n 0 21766.1n {vdd} 22716n {vdd} 22716.1n 0)
* the column follows en from 906 ns on (off in power-down, 20 uA when enabled), but for the late step: 30 ns after en
bcol iin 0 i = v(en) > 0.5*{vdd} && time > 900n && (time < 21700n || time > 21796n) ? 20u : 0
ccol iin 0 1p
rcol iin 0 200k
cl out 0 1p
xdut vdd 0 iin out vcm vpc ibias clk rst_n en ready range0 range1 reetia
* save only what the figures use (a run with every node is slow and large)
.save v(out) v(en) v(rst_n) v(ready)
.control
tran 0.5n 22766n
set wr_singlescale
set wr_vecnames
wrdata modes.txt v(out) v(en) v(rst_n) v(ready)
.endc
.end
