reetia powerdown: supply current after a real power-down entry, column off, the whole circuit
* Circuit as the wake bench, with the sequencer's stand-in load of kit cells clocked at 100 MHz all along (d_cosim
* draws no current; issue 4 case 1). Reset until 95 ns, awake from 106 ns, en falls at 606 ns (power-down entry in
* the sequencer's order) with the column off; the transient runs 3 us past that.
* Figures: ipd_ua = the mean of I(vdd) plus the magnitude of the current vcm sources, over the last 2 us
* (1606 to 3606 ns); idd_pd_ua and ivcm_pd_ua, its two parts; plate_park_mv = v(P1) - v(vpx) at the end: Cc's X
* plate held at the replica's voltage through 3 us of power-down (issue 4 case 3); plate_x_mv = v(P1) at the end
* less node X's awake operating level (before power-down), what the bias phase has to correct.
.include ../spice/reetia.spice
.include ../spice/reetia_seq_load.spice
vdd vdd 0 {vdd}
vcm vcms 0 0.4
rvcm vcms vcm 100
iref ibias 0 2u
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 96n 0 96.1n {vdd})
ven en 0 pwl(0 0 106n 0 106.1n {vdd} 606n {vdd} 606.1n 0)
icol iin 0 0
ccol iin 0 1p
rcol iin 0 200k
cl out 0 1p
xdut vdd 0 iin out vcm ibias clk rst_n en ready reetia
* the sequencer's supply current in kit cells (d_cosim draws none), fed from vdd and clocked by clk
xseqload vdd 0 clk reetia_seq_load
* save only what the figures use (a run with every node is slow and large)
.save i(vdd) i(vcm) v(xdut.xana.xopen.xcore.x) v(xdut.xana.xopen.xcore.p1) v(xdut.xana.xopen.vpx)
.control
tran 0.5n 3606n
meas tran idd avg i(vdd) from=1606n to=3606n
meas tran ivc avg i(vcm) from=1606n to=3606n
meas tran xop avg v(xdut.xana.xopen.xcore.x) from=500n to=600n
meas tran p1end avg v(xdut.xana.xopen.xcore.p1) from=3506n to=3606n
meas tran vpxend avg v(xdut.xana.xopen.vpx) from=3506n to=3606n
let iddu = -idd*1e6
let ivcu = abs(ivc)*1e6
let ipd = iddu + ivcu
let ppark = (p1end - vpxend)*1000
let px = (p1end - xop)*1000
echo "idd_pd_ua = $&iddu"
echo "ivcm_pd_ua = $&ivcu"
echo "ipd_ua = $&ipd"
echo "plate_park_mv = $&ppark"
echo "plate_x_mv = $&px"
.endc
.end
