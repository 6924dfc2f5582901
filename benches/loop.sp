reetia loop: loop gain of the closed transimpedance loop, by Tian's double injection at the OTA's output
* Circuit: core, bias, park, fb with their wire loads (reetia_analog_open) awake, with the column (1 pF, 200 kohm,
* 0 or the range's full scale, benches/range.inc) and CL = 1 pF on the pin (pout); the loop is broken between the
* core's output (q) and the network's loop-switch side (out) by VZ (series voltage injection, AC run 1) and IZ
* (shunt current injection into out, AC run 2). Both are zero at DC, so the
* operating point is the closed loop's. Tv = -v(q)/v(out) from run 1, Ti = -i(VZ)/(1 + i(VZ)) from run 2, and
* T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's general result as Tian et al. use it; checked on a loop with a known
* gain to 1e-6).
* Figures: pm_deg (the lower of idle and read), crossover_mhz (at that point), gm_db (gain margin, the lower).
* The loop gain in dB and degrees against frequency goes to loop_idle.txt and loop_read.txt, in the run's
* folder, for the datasheet's plot.
.include ../spice/reetia_analog.spice
.include range.inc
.param icol=0
vdd vdd 0 {vdd}
* one copy of the loop for each injection, so that both runs are in one AC analysis; each copy has its own 0.4 V
* source for vcm and vpc (through 100 ohm each, as every bench), since a source shared through 100 ohm would carry
* one copy's injection into the other's non-inverting input
.subckt loopcopy vdd range0 range1 vzac=0 izac=0
vcm vcms 0 0.4
rvcm vcms vcm 100
rvpc vcms vpc 100
iref ibias 0 2u
* reetia_analog_open with its wire loads: the core drives q, the network and the load hang on out
xdut vdd 0 iin iin q out pout vcm vpc ibias vdd vdd range0 range1 reetia_analog_open
vz q out dc 0 ac {vzac}
iz 0 out dc 0 ac {izac}
icol iin 0 {icol*ifs}
ccol iin 0 1p
rcol iin 0 200k
cl pout 0 1p
.ends loopcopy
xa vdd range0 range1 loopcopy vzac=1 izac=0
xb vdd range0 range1 loopcopy vzac=0 izac=1
* starting guesses for the operating point (not forced): the cascode bias and the chain's replica node near their
* levels (0.66 to 0.81 V and 0.30 to 0.47 V over the corners); without them the two copies' operating point at
* slow_cold came only from ngspice's transient fallback
.nodeset v(xa.xdut.xcol.xcore.vcn)=0.75 v(xb.xdut.xcol.xcore.vcn)=0.75 v(xa.xdut.xcol.xcore.vxa)=0.42 v(xb.xdut.xcol.xcore.vxa)=0.42
.control
set wr_singlescale
set wr_vecnames
let pmv = vector(2)
let fcv = vector(2)
let gmv = vector(2)
let n = 0
foreach pt 0 1
  alterparam icol=$pt
  reset
  ac dec 100 1e3 1e10
  let tv = -v(xa.q)/v(xa.out)
  let ti = -i(v.xb.vz)/(1 + i(v.xb.vz))
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  if n = 0
    wrdata loop_idle.txt tdb tph
  else
    wrdata loop_read.txt tdb tph
  end
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  meas ac f180 when tph=-180 fall=1
  meas ac g180 find tdb at=f180
  let pmv[n] = 180 + phc
  let fcv[n] = fc/1e6
  let gmv[n] = -g180
  let n = n + 1
end
let pm = vecmin(pmv)
let p0 = pmv[0]
let p1 = pmv[1]
let fci = fcv[1]
if p0 < p1
  let fci = fcv[0]
end
let gmm = vecmin(gmv)
let pmi = pmv[0]
let pmr = pmv[1]
echo "pm_idle_deg = $&pmi"
echo "pm_read_deg = $&pmr"
echo "pm_deg = $&pm"
echo "crossover_mhz = $&fci"
echo "gm_db = $&gmm"
.endc
.end
