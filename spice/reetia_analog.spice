* reetia_analog: the analog blocks of reetia wired together (a level above the leaf cells, not a cell).
* Pins: vdd vss iin out vcm ibias bias_en cc_en
*   iin: the column node and the OTA's inverting input; vcm: the bench's 0.4 V input common mode;
*   ibias: the 2.0 uA reference, sunk by the bench at all times; bias_en, cc_en: logic levels from the sequencer.
.include reetia_core.spice
.include reetia_bias.spice
.include reetia_park.spice
.include reetia_fb.spice
.subckt reetia_analog vdd vss iin out vcm ibias bias_en cc_en
xbias vdd vss ibias vbp reetia_bias
xpark vdd vss vbp vpx reetia_park
xcore vdd vss vcm iin out vbp vpx bias_en cc_en reetia_core
xfb   iin out vss reetia_fb
.ends reetia_analog
