reetia neighbour: a reading column while its neighbour powers down and wakes, on one bias, park, vcm and vpc
* Circuit: reetia_pair, column 0 the reader and column 1 its neighbour; each with its own column (current sink,
* 1 pF, 200 kohm) and 1 pF load; vcm and vpc from one 0.4 V source through 100 ohm each, shared by both columns
* as in the array (design review R28, R30, R31). Changes of en and the columns come 1 ns after a rising edge.
* Schedule: reset until 96 ns; both columns awake and idle from 106 ns; both read (full scale) from 406 ns; the
* neighbour powers down at 806 ns (en1 low, its column off) and wakes at 1106 ns with its column's step; run to
* 1506 ns. The reader reads throughout.
* Figures: the post script (benches/post_neighbour.py); from the deck, idle_v and read_v of the reader.
.include ../spice/reetia_pair.spice
.include range.inc
vdd vdd 0 {vdd}
vcm vcms 0 0.4
vmcm vcms vcmr 0
rvcm vcmr vcm 100
vmpc vcms vpcr 0
rvpc vpcr vpc 100
iref ibias 0 2u
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 96n 0 96.1n {vdd})

* reader
ven0 en0 0 pwl(0 0 106n 0 106.1n {vdd})
icol0 iin0 0 pwl(0 0 406n 0 406.1n {ifs})
ccol0 iin0 0 1p
rcol0 iin0 0 200k
cl0 out0 0 1p

* neighbour
ven1 en1 0 pwl(0 0 106n 0 106.1n {vdd} 806n {vdd} 806.1n 0 1106n 0 1106.1n {vdd})
icol1 iin1 0 pwl(0 0 406n 0 406.1n {ifs} 806n {ifs} 806.1n 0 1106n 0 1106.1n {ifs})
ccol1 iin1 0 1p
rcol1 iin1 0 200k
cl1 out1 0 1p

xdut vdd 0 iin0 out0 iin1 out1 vcm vpc ibias clk rst_n en0 en1 ready0 ready1 range0 range1 range0 range1
+ reetia_pair
.save v(out0) v(out1) v(clk) v(en0) v(en1) v(ready0) v(ready1) v(xdut.bias_en0) v(xdut.cc_en0) v(xdut.bias_en1)
+ v(xdut.cc_en1) v(vcm) v(vpc) v(xdut.vbp) i(vmcm) i(vmpc)
.control
tran 0.5n 1506n
meas tran idle_v avg v(out0) from=306n to=406n
meas tran read_v avg v(out0) from=706n to=806n
set wr_singlescale
set wr_vecnames
wrdata neighbour.txt v(out0) v(out1) v(clk) v(en0) v(en1) v(ready0) v(ready1) v(xdut.bias_en0) v(xdut.cc_en0) v(xdut.bias_en1) v(xdut.cc_en1) v(vcm) v(vpc) v(xdut.vbp) i(vmcm) i(vmpc)
.endc
.end
