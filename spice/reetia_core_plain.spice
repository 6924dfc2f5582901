* reetia_core_plain: reetia_core's amplifier with the usual power-down and no hold block, for the comparison bench
* (the datasheet's wake-up with and without the hold block). Not part of the IP: a variant with a name of
* its own, since signoff puts a listed cell's own file in place of any subcircuit that bears its name.
* Ports: vdd vss inp inn out vbp en
*   en: logic level (0 / vdd); the comparison bench drives it from the sequencer's bias_en, so both circuits wake at
*       the same clock edge.  vbp: from reetia_bias_plain, which pulls it to vdd while en is low.
* The amplifier's devices are reetia_core's, at its sizes (the reasons are beside them there): the pair, the split-
* length mirror, the tail, M5, M6 with its cascode and cascode bias, Rz and Cc.  What differs is the usual way of
* powering it down (the specification, first section: "Power-down discharges its compensation capacitor and bias gates"):
*   - every PMOS source (tail, M5, the cascode bias) sits on vbp itself, which the bias cell pulls to vdd: all off;
*   - node X and the cascode gate vcn are clamped to vss: M6 and M6C off;
*   - Cc stays connected, X - Rz - Cc - out, and discharges with X at vss and out falling with the column node;
*   - no drain switches, no parks, no precharge, no sources' line of its own.
* At enable vbp is released and the 2 uA diode of the bias cell pulls the gates back down; the amplifier then slews
* out of its discharged state.  Both favour this variant a little: the missing drain switches give M5 and the tail
* 10 to 20 mV more headroom, and it is simulated from this netlist with no inner wiring while reetia_core is extracted.
.subckt reetia_core_plain vdd vss inp inn out vbp en
* first stage (reetia_core: M7, M1, M2, M3/M3U, M4/M4U)
XM7  cs  vbp vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10
XM1  y   inn cs cs sg13_lv_pmos w=50u l=0.6u ng=5
XM2  x   inp cs cs sg13_lv_pmos w=50u l=0.6u ng=5
XM3  y3  y   vss vss sg13_lv_nmos w=9u l=0.75u ng=2
XM3U y   y   y3  vss sg13_lv_nmos w=52u l=0.6u ng=4
XM4  x4  y   vss vss sg13_lv_nmos w=9u l=0.75u ng=2
XM4U x   y   x4  vss sg13_lv_nmos w=52u l=0.6u ng=4
* second stage (reetia_core: M5, M6, M6C; the cascode bias MCB into the diode MCN)
XM5  out vbp vdd vdd sg13_lv_pmos w=750u l=0.5u ng=75
XM6  d6  x   vss vss sg13_lv_nmos w=125u l=0.2u ng=10
XM6C out vcn d6  vss sg13_lv_nmos w=160u l=0.13u ng=16
XMCB vcn vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
XMCN vcn vcn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* Miller compensation, always connected (reetia_core: Rz, Cc; P1 the X plate, PLUS)
XRZ  x   p1  vss rsil w=1u l=160u b=0
XCC  p1  out cap_cmim w=23u l=23u
* the usual power-down: X and vcn to vss while en is low (en_b = !en, a minimum inverter)
XIEN en_b en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIEP en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XCLX x   en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XCLN vcn en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends reetia_core_plain
