reetia settle: 0.1% settling of a 0-to-20 uA column step, awake and ready, the whole circuit
* Circuit as the wake bench. Reset until 95 ns, en from 106 ns; the column steps 0 -> 20 uA at 1006 ns, long after
* ready; run to 1906 ns (a 900 ns window).
* Figures: settle_ns (post script: from the step to the last exit from the 0.1% band, band from the idle level of
* 900 to 1000 ns), vbp_kick_mv (largest excursion of vbp within 200 ns of the step, R5).
.include ../spice/reetia.spice
vdd vdd 0 {vdd}
vcm vcm 0 0.4
iref ibias 0 2u
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 96n 0 96.1n {vdd})
ven en 0 pwl(0 0 106n 0 106.1n {vdd})
icol iin 0 pwl(0 0 1006n 0 1006.1n 20u)
ccol iin 0 1p
rcol iin 0 200k
cl out 0 1p
xdut vdd 0 iin out vcm ibias clk rst_n en ready reetia
* save only what the figures use (a run with every node is slow and large)
.save v(out) v(iin) v(xdut.xana.xopen.vbp)
.control
tran 0.5n 1906n
meas tran vbp0 avg v(xdut.xana.xopen.vbp) from=950n to=1000n
meas tran vbplo min v(xdut.xana.xopen.vbp) from=1006n to=1206n
meas tran vbphi max v(xdut.xana.xopen.vbp) from=1006n to=1206n
let kick = 1000*(vbp0 - vbplo)
let kup = 1000*(vbphi - vbp0)
if kup > kick
  let kick = kup
end
echo "vbp_kick_mv = $&kick"
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(out) v(iin) v(xdut.xana.xopen.vbp)
.endc
.end
