reetia settle: 0.1% settling of a 0-to-20 uA column step, awake and ready, the whole circuit
* Circuit as the wake bench (vcm and vpc 0.4 V, each through 100 ohm). Reset until 95 ns, en from 106 ns; the column
* steps 0 -> 20 uA at 1006 ns, long after ready; run to 1906 ns (a 900 ns window).
* Figures: settle_ns (post script: from the step to the last exit from the 0.1% band, band from the idle level of
* 900 to 1000 ns), vbp_kick_mv (largest excursion of the reference line vbp within 200 ns of the step, R5),
* vbs_kick_mv (the same of the sources' line vbs, the gates of the tail, M5 and the cascode bias: the read step
* kicks it through M5's drain).
.include ../spice/reetia.spice
.include range.inc
vdd vdd 0 {vdd}
vcm vcms 0 0.4
rvcm vcms vcm 100
rvpc vcms vpc 100
iref ibias 0 2u
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 96n 0 96.1n {vdd})
ven en 0 pwl(0 0 106n 0 106.1n {vdd})
icol iin 0 pwl(0 0 1006n 0 1006.1n {ifs})
ccol iin 0 1p
rcol iin 0 200k
cl out 0 1p
xdut vdd 0 iin out vcm vpc ibias clk rst_n en ready range0 range1 reetia
* save only what the figures use (a run with every node is slow and large)
.save v(out) v(iin) v(xdut.xana.xopen.vbp) v(xdut.xana.xopen.xcol.xcore.vbs)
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
meas tran vbs0 avg v(xdut.xana.xopen.xcol.xcore.vbs) from=950n to=1000n
meas tran vbslo min v(xdut.xana.xopen.xcol.xcore.vbs) from=1006n to=1206n
meas tran vbshi max v(xdut.xana.xopen.xcol.xcore.vbs) from=1006n to=1206n
let skick = 1000*(vbs0 - vbslo)
let sup = 1000*(vbshi - vbs0)
if sup > skick
  let skick = sup
end
echo "vbs_kick_mv = $&skick"
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(out) v(iin) v(xdut.xana.xopen.vbp)
.endc
.end
