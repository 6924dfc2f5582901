reetia gain: the static gain error, the transimpedance against an ideal amplifier's with the same Rf
* Circuits: reetia_analog awake (bias_en = cc_en = vdd), with the column (1 pF, 200 kohm, its current sink) on iin;
* beside it the ideal transimpedance amplifier of the same network: a second reetia_fb, at the same corner, round an
* ideal amplifier (a voltage source of gain 1e9 that holds its column node at vcm and drives the loop switches)
* with its own column.  One voltage, ctl, sets both columns' currents (the range's full scale per volt, from
* benches/range.inc), swept 0 -> 1 V at DC.
* Figures: zt_kohm = (out at full scale - out at 0) / the step, the transimpedance of the read step; zt_ideal_kohm,
* the same of the ideal amplifier (Rf itself, at this corner and these levels); gain_error_pct = 100 (1 - zt /
* zt_ideal), the static gain error (the architecture's 1 / (1 + A0 beta0), about 0.11% at A0 = 60 dB), the read
* levels, and iin_read_mv, the column node less vcm at full scale.
.include ../spice/reetia_analog.spice
.include range.inc
vdd vdd 0 {vdd}
vcm vcms 0 0.4
rvcm vcms vcm 100
rvpc vcms vpc 100
iref ibias 0 2u
vctl ctl 0 0
* reetia, awake
xdut vdd 0 iin out vcm vpc ibias vdd vdd range0 range1 reetia_analog
gcol iin 0 ctl 0 {ifs}
ccol iin 0 1p
rcol iin 0 200k
cl out 0 1p
* the ideal amplifier with the same network
xfbi vdd 0 inni outi outpi range0 range1 ccai reetia_fb
eamp outi 0 vcm inni 1e9
gcoli inni 0 ctl 0 {ifs}
rcoli inni 0 200k
* the column current, read as a voltage
gref 0 icm ctl 0 {ifs}
rref icm 0 1
.control
dc vctl 0 1 1
let di = icm[1] - icm[0]
let zt = (out[1] - out[0])/di
let zti = (outpi[1] - outpi[0])/di
let ge = 100*(1 - zt/zti)
let ztk = zt/1000
let ztik = zti/1000
let idle = out[0]
let read = out[1]
let iinr = 1000*(iin[1] - vcm[1])
echo "zt_kohm = $&ztk"
echo "zt_ideal_kohm = $&ztik"
echo "gain_error_pct = $&ge"
echo "idle_v = $&idle"
echo "read_v = $&read"
echo "iin_read_mv = $&iinr"
.endc
.end
