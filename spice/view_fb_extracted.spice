* The feedback network from its extraction
* For the configurations that simulate reetia_fb's extraction, which holds the drawn switches' couplings: the level
* above (reetia_analog.spice) adds none. `signoff sim --schematic` on such a configuration simulates the netlist
* without them, unless the corner sets fb_schematic = 1 (as `make crossings` does with --schematic).
.param fb_schematic = 0
