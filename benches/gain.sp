reetia gain: the static gain error, the transimpedance against an ideal amplifier's with the same Rf
* Circuits: reetia_analog awake (bias_en = cc_en = vdd), with the column (1 pF, 200 kohm, its current sink) on iin;
* beside it the ideal transimpedance amplifier of the same network: a second reetia_fb, at the same corner, round an
* ideal amplifier (a voltage source of gain 1e9 that holds its inn at vcm) with its own column.  One voltage, ctl,
* sets both columns' currents (1 A per V), swept 0 -> 20 uA at DC.
* Figures: zt_kohm = (out at 20 uA - out at 0) / 20 uA, the transimpedance of the 20 uA read step; zt_ideal_kohm, the
* same of the ideal amplifier (Rf itself, at this corner and these levels); gain_error_pct = 100 (1 - zt / zt_ideal),
* the static gain error (the architecture's 1 / (1 + A0 beta0), about 0.11% at A0 = 60 dB), and the read levels.
.include ../spice/reetia_analog.spice
vdd vdd 0 {vdd}
vcm vcms 0 0.4
rvcm vcms vcm 100
rvpc vcms vpc 100
iref ibias 0 2u
vctl ctl 0 0
* reetia, awake
xdut vdd 0 iin out vcm vpc ibias vdd vdd reetia_analog
gcol iin 0 ctl 0 1
ccol iin 0 1p
rcol iin 0 200k
cl out 0 1p
* the ideal amplifier with the same network
xfbi inni outi 0 reetia_fb
eamp outi 0 vcm inni 1e9
gcoli inni 0 ctl 0 1
rcoli inni 0 200k
.control
dc vctl 0 20u 20u
let zt = (out[1] - out[0])/20e-6
let zti = (outi[1] - outi[0])/20e-6
let ge = 100*(1 - zt/zti)
let ztk = zt/1000
let ztik = zti/1000
let idle = out[0]
let read = out[1]
echo "zt_kohm = $&ztk"
echo "zt_ideal_kohm = $&ztik"
echo "gain_error_pct = $&ge"
echo "idle_v = $&idle"
echo "read_v = $&read"
.endc
.end
