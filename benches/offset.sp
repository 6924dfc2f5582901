reetia offset: input offset of the awake amplifier in its loop, column off
* Circuit: reetia_analog with bias_en = cc_en = vdd (awake, Cc connected), the column (1 pF, 200 kohm) with its
* current source off, CL = 1 pF. The loop holds iin at vcm plus the input offset, so vos_mv = v(iin) - v(vcm).
* With mismatch seeds this gives the random offset; with none, the systematic offset.
.include ../spice/reetia_analog.spice
.include range.inc
vdd vdd 0 {vdd}
vcm vcms 0 0.4
rvcm vcms vcm 100
rvpc vcms vpc 100
iref ibias 0 2u
xdut vdd 0 iin out vcm vpc ibias vdd vdd range0 range1 reetia_analog
ccol iin 0 1p
rcol iin 0 200k
cl out 0 1p
.control
op
let vos = (v(iin) - v(vcm))*1000
echo "vos_mv = $&vos"
.endc
.end
