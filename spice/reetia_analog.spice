* reetia_analog: the analog blocks of reetia wired together (a level above the leaf cells, not a cell).
* Pins: vdd vss iin out vcm vpc ibias bias_en cc_en range0 range1
*   iin: the column node and the OTA's inverting input; vcm: the 0.4 V input common mode, to M2's gate alone;
*   vpc: the precharge and park voltage (vcm's level, a pin of its own: design review R28);
*   ibias: the 2.0 uA reference, sunk by the bench at all times; bias_en, cc_en: logic levels from the sequencer;
*   range0, range1: the feedback range, static levels changed only in power-down (the datasheet's ranges).
*
* reetia_analog_open is the same circuit with its loop brought out at two places, for the benches that open it
* (openloop, loop): inn is the core's inverting input (iin, the feedback network's node, in the closed circuit), q
* the core's output and qf the network's input, its loop switches' side (q in the closed circuit); out is the pin,
* behind the network's load switches. reetia_analog ties them. Both carry the wire
* loads below, so every bench sees the same wiring.
*
* Wire loads (design review R11): an estimate of each net between blocks, each a
* stated length on the floorplan below times the kit's metal capacitance to substrate. From the kit's Magic
* extraction rules (the SG13G2 extraction technology): Metal1 35 aF/um2 and 39.6 aF/um of fringe a side, Metal2
* 18.2 aF/um2 and 34.8 aF/um. A 0.5 um signal wire on Metal1 or Metal2 is 0.08 to 0.10 fF/um; with a neighbour at
* the least spacing on one side (sidewall 29 to 41 aF/um) about 0.12 fF/um, the figure used here. A 2 um supply-
* current strap on Metal2 (out, d5) is 0.036 + 0.070 + 0.041 = 0.15 fF/um.
* Floorplan assumed: the drawn core (112.5 x 76 um, layout/reetia_core.py) with the bias cell (its 58 um vbp decap)
* and the park at its left, the feedback network at its right edge beside the out and iin pins, and the
* sequencer's outputs reaching the drivers along the core's bottom edge.
* The core is drawn (layout/reetia_core.py): its inner nets carry no estimate here, since the benches of the whole
* circuit simulate its extraction (signoff/reetia.toml), which has those wires; the configuration of the loop on the
* schematic (signoff/reetia_schematic.toml) simulates the core's SPICE netlist with the nets between blocks loaded.
* The nets between blocks keep their estimates, since they are wired at this level.
.include reetia_core.spice
.include reetia_bias.spice
.include reetia_park.spice
.include reetia_fb.spice

.subckt reetia_analog_open vdd vss iin inn q qf out vcm vpc ibias bias_en cc_en range0 range1
xbias vdd vss ibias vbp reetia_bias
xpark vdd vss vbp vpx reetia_park
xcore vdd vss vcm inn q vpc vbp vpx bias_en cc_en cca reetia_core
xfb   vdd vss iin qf out range0 range1 cca reetia_fb

* ---- nets between blocks (length on the floorplan, 0.12 fF/um unless named) ----
* vbp: the bias cell to the core's chain input MU, its start-up unit and vbs's hold switch (middle), and the park,
* 100 um
cw_vbp    vbp     vss 12f
* vpx: park to Cc's X-plate park switch, 60 um
cw_vpx    vpx     vss 7f
* iin: pin to the network and on to M1's gate, 80 um (the core's end of it is inn, tied to iin in the closed loop)
cw_iin    iin     vss 10f
* q: the core's output to the network's loop switches, 60 um at 0.15 fF/um
cw_q      q       vss 9f
* out: the network's load switches to the pin, 30 um
cw_out    out     vss 4f
* vcm: pin to M2's gate, 60 um
cw_vcm    vcm     vss 7f
* vpc: pin to the parks and precharges of out, inn and Cc's out plate, 100 um
cw_vpc    vpc     vss 12f
* ibias: pin to the bias diode, 30 um
cw_ibias  ibias   vss 4f
* bias_en, cc_en: from the sequencer's outputs to the drivers along the core's bottom edge, 100 um each
cw_ben    bias_en vss 12f
cw_cen    cc_en   vss 12f
* cca: the network's decoder to the core's Cc segment, 60 um; range0, range1: pins to the decoder, 30 um
cw_cca    cca     vss 7f
cw_rng0   range0  vss 4f
cw_rng1   range1  vss 4f

* ---- what the core's extraction leaves out (design review R22) ----
* The pair's n-well, tied to cs, against the substrate: the drawn well, 27.86 x 10.62 um (296 um2 and 77 um of edge,
* layout/reetia_core.py), 41 fF, the kit's n-well diode ddnwpsub at cs = 0.9 V (12.5 fF of area, 28 fF of edge), as a
* capacitor: the diode itself voided operating points (design note "The pair's well diode and the operating point").
* An estimate: the extraction holds capacitance alone, and the schematic no well. It reaches the core's inner node
* cs by its flattened name, here and on the extracted core alike.
cnwell xcore.cs vss 41f

.ends reetia_analog_open

.subckt reetia_analog vdd vss iin out vcm vpc ibias bias_en cc_en range0 range1
xopen vdd vss iin iin q q out vcm vpc ibias bias_en cc_en range0 range1 reetia_analog_open
.ends reetia_analog
