* The feedback network from its netlist
* For the configurations that simulate reetia_fb from spice/reetia_fb.spice: the level above (reetia_analog.spice)
* adds the drawn switches' couplings, which the netlist lacks.
.param fb_schematic = 1
