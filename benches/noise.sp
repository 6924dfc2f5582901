reetia noise: output noise of the awake amplifier in its loop, 1 kHz to 1 GHz
* Circuit: reetia_analog with bias_en = cc_en = vdd, the column (1 pF, 200 kohm; its current source is noiseless)
* at the read level (20 uA), CL = 1 pF; the 2 uA reference is an ideal (noiseless) source.
* vout_rms_uv: output noise integrated from 1 kHz to 1 GHz. rf_noise_nv: the open-circuit noise density of a
* lone 20 kohm rppd (reetia_fb's resistor body alone) at 10 kHz, which must read sqrt(4 k T R), 18.2 nV/sqrt(Hz) at
* 27 C, or the resistor model makes no noise and vout_rms_uv reads low. ngspice reports densities in V/sqrt(Hz)
* and the integrated total in V rms (sqrnoise unset). The output density against frequency goes to noise.txt in the
* run's folder, for the datasheet's plot.
.include ../spice/reetia_analog.spice
.include range.inc
vdd vdd 0 {vdd}
vcm vcms 0 dc 0.4 ac 1
rvcm vcms vcm 100
rvpc vcms vpc 100
iref ibias 0 2u
xdut vdd 0 iin out vcm vpc ibias vdd vdd range0 range1 reetia_analog
icol iin 0 20u
ccol iin 0 1p
rcol iin 0 200k
cl out 0 1p
* a lone 20 kohm rppd, fed by a zero current source so that .noise has an input
xrl rn 0 0 rppd w=1u l=77.6u b=0
irl 0 rn dc 0 ac 1
.control
noise v(out) vcm dec 20 1k 1g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
setplot noise2
let vrms = onoise_total*1e6
echo "vout_rms_uv = $&vrms"
noise v(rn) irl dec 1 1k 100k
setplot noise3
let dn = onoise_spectrum[1]*1e9
echo "rf_noise_nv = $&dn"
.endc
.end
