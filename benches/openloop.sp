reetia openloop: open-loop gain of the OTA with its feedback network, column and load; loop closed at DC only
* Circuit: core, bias, park and fb with their wire loads (reetia_analog_open), awake (bias_en = cc_en = 1), the
* column (1 pF, 200 kohm) on the network's node fbn, CL = 1 pF on the pin (pout, behind the load switch). The loop
* is closed at DC through LB (1 GH) from fbn to the OTA's inn, and opened above about 1 Hz by CB (1 F) from the AC
* source to inn. Two points: idle (column off) and read (the range's full scale, benches/range.inc).
* Figures: a0_db (the lower of the two points), gbw_mhz (unity-gain frequency, the lower), p2_over_gbw (the
* frequency where the phase reaches -135 deg, over the GBW: the second pole for a two-pole amplifier, the lower),
* m5_margin_mv (V_SD of M5 less its V_DSsat and less the vdd rail's drop at the read point, R4 and R22),
* a0_idle_db, a0_read_db.
.include ../spice/reetia_analog.spice
.include range.inc
.param icol=0
vdd vdd 0 {vdd}
vcm vcms 0 0.4
rvcm vcms vcm 100
rvpc vcms vpc 100
iref ibias 0 2u
ven en 0 {vdd}
* reetia_analog_open with its wire loads: the network's node fbn, the core's inverting input inn, out tied to out
xdut vdd 0 fbn inn out out pout vcm vpc ibias en en range0 range1 reetia_analog_open
* column: current sink, 1 pF and 200 kohm to ground
icol fbn 0 {icol*ifs}
ccol fbn 0 1p
rcol fbn 0 200k
cl pout 0 1p
* loop broken for AC: DC through LB, AC drive through CB
lb fbn inn 1e9
cb inn ac 1
vac ac 0 dc 0 ac 1
* M5's twin, for m5_margin_mv: a copy of XM5 as spice/reetia_core.spice has it (tests/test_benches.py holds the two
* alike), its gate and drain driven by ideal buffers to M5's gate line vbs and drain d5, so it sits at M5's
* operating point and loads nothing. The core itself may be the extracted netlist, whose devices carry the
* extractor's names, not XM5; its nets keep the schematic's names.
etg m5tg 0 xdut.xcol.xcore.vbs 0 1
etd m5tdd 0 xdut.xcol.xcore.d5 0 1
vm5twin m5tdd m5td 0
xm5twin m5td m5tg vdd vdd sg13_lv_pmos w=750u l=0.5u ng=75
* vdd rail to M5's sources, an estimate from the drawn rails (the extraction holds no resistance): 72 um of the top
* rail (Metal1, 1.35 um wide) from the core's vdd label to the M5 rows, 53 squares at the kit's 0.135 ohm/sq (its
* high end), 7.2 ohm, plus the A and B rows' two Metal3 straps (0.8 x 23 um, 0.103 ohm/sq) for two thirds of I5,
* 1.0 ohm more: 8.2 ohm at M5's whole current (rrail)
.control
let rrail = 8.2
let a0v = vector(2)
let fuv = vector(2)
let rv = vector(2)
let m5v = vector(2)
let n = 0
foreach pt 0 1
  alterparam icol=$pt
  reset
  op
  let m5v[n] = (v(vdd) - v(xdut.xcol.xcore.d5) - abs(@n.xm5twin.nsg13_lv_pmos[vdss]) - abs(i(vm5twin))*rrail)*1000
  ac dec 50 1 10e9
  let a = -v(out)
  let adb = db(a)
  let ph = 180/pi*cph(a)
  meas ac a0 find adb at=10
  meas ac fu when adb=0 fall=1
  meas ac f135 when ph=-135 fall=1
  let a0v[n] = a0
  let fuv[n] = fu/1e6
  let rv[n] = f135/fu
  let n = n + 1
end
let a0i = a0v[0]
let a0r = a0v[1]
let a0min = vecmin(a0v)
let gbw = vecmin(fuv)
let rmin = vecmin(rv)
let m5m = m5v[1]
echo "a0_idle_db = $&a0i"
echo "a0_read_db = $&a0r"
echo "a0_db = $&a0min"
echo "gbw_mhz = $&gbw"
echo "p2_over_gbw = $&rmin"
echo "m5_margin_mv = $&m5m"
.endc
.end
