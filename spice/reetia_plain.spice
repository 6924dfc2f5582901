* reetia_plain: the comparison bench's circuit, reetia_analog's amplifier, bias and feedback network with the
* usual power-down and no hold block (a level above the variant cells, not a cell, and not part of the IP).
* Pins: vdd vss iin out vcm ibias en
*   en: the one enable of the usual design (logic level); the comparison bench ties it to the sequencer's bias_en.
* The feedback network is reetia_fb itself; the nets between blocks carry reetia_analog's wire-load estimates (the
* same lengths), so the two circuits differ only in their power-down.  Decks include spice/reetia.spice first (it
* brings reetia_fb and the kit's cells).
.include reetia_core_plain.spice
.include reetia_bias_plain.spice

.subckt reetia_plain vdd vss iin out vcm ibias en
xbias vdd vss ibias vbp en reetia_bias_plain
xcore vdd vss vcm inn out vbp en reetia_core_plain
xfb   vdd vss iin inn out vss vss cca reetia_fb
* nets between blocks (reetia_analog's estimates)
cw_vbp    vbp     vss 12f
cw_iin    iin     vss 10f
cw_out    out     vss 9f
cw_vcm    vcm     vss 12f
cw_ibias  ibias   vss 4f
cw_en     en      vss 12f
.ends reetia_plain
