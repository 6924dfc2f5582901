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
* loads below, so every bench sees the same wiring. reetia_column (and reetia_column_open) is the core and its
* network alone with their wires, for the levels that put several columns on one bias block and park (reetia_pair).
*
* Wire loads (design review R11): each net between blocks is its length on the floorplan below times the kit's
* metal capacitance to substrate, from the kit's Magic extraction rules (the SG13G2 extraction technology): a 0.5 um
* signal wire on Metal1 to Metal4 with a neighbour at the least spacing is about 0.12 fF/um, a 2 um current strap
* (q, out) 0.15 fF/um. Each block's own wires come from its extraction (signoff/reetia.toml).
* Floorplan, x in um from the left, the blocks' bottom edges on one line (the drawn GDS of layout/):
*   reetia_bias 0 to 61.6, reetia_park 61.6 to 69.0 (rails and the vbp and vpx tracks abut), reetia_core 69.0 to
*   181.5, reetia_fb 181.5 to 242.7; the sequencer under the core's left end, its outputs 20 um below the core; the
*   pins iin and out on the right edge, vcm over the core's pair, vpc, ibias, range0 and range1 beside their blocks.
.include reetia_core.spice
.include reetia_bias.spice
.include reetia_park.spice
.include reetia_fb.spice

.subckt reetia_column_open vdd vss iin inn q qf out vcm vpc vbp vpx bias_en cc_en range0 range1
xcore vdd vss vcm inn q vpc vbp vpx bias_en cc_en cca reetia_core
xfb   vdd vss iin qf out range0 range1 cca reetia_fb

* ---- nets between blocks (length on the floorplan, 0.12 fF/um unless named) ----
* iin: the network's Cf plates at its left edge to M1's gate across the core's top, 108 um (pin at the network)
cw_iin    iin     vss 13f
* q: the core's output bar to the top of the network's q line, 45 um at 0.15 fF/um
cw_q      q       vss 7f
* out: the network's load switches to the pin, 5 um at 0.15 fF/um
cw_out    out     vss 1f
* vcm: pin to M2's gate, 30 um
cw_vcm    vcm     vss 4f
* vpc: pin to the core's vpc line, 40 um
cw_vpc    vpc     vss 5f
* bias_en, cc_en: the sequencer's outputs up into the core's logic channel, 40 and 45 um
cw_ben    bias_en vss 5f
cw_cen    cc_en   vss 5f
* cca: the network's decoder to the core's segment driver across the core, 124 um; range0, range1: pins, 5 um
cw_cca    cca     vss 15f
cw_rng0   range0  vss 1f
cw_rng1   range1  vss 1f

* ---- the network's drawn switches, on its netlist alone ----
* q (qf here) to each branch node across its loop switch, the branch nodes to iin and to each other: the network's
* extraction, rounded. The off branches' nodes rest at iin, so these add 30 to 45 fF from q to iin beside the
* selected Cf, which each Cf is drawn net of (design note "The drawn network's feedback capacitance"). The netlist,
* devices alone, lacks them; the extraction holds them. fb_schematic (spice/view_fb_*.spice, each configuration's
* [spice] include) is 1 for the netlist, 0 for the extraction, where no element may be added (design note "An element
* of no value moved the extraction's operating point").
.if (fb_schematic == 1)
cfb_q20   qf      xfb.o20 13.5f
cfb_q10   qf      xfb.o10 13.5f
cfb_q40   qf      xfb.o40 13.5f
cfb_i20   xfb.o20 iin     1.8f
cfb_i10   xfb.o10 iin     2.8f
cfb_i40   xfb.o40 iin     3.8f
cfb_2010  xfb.o20 xfb.o10 2.3f
cfb_2040  xfb.o20 xfb.o40 3.3f
.endif

* ---- what the core's extraction leaves out (design review R22) ----
* The pair's n-well, tied to cs, against the substrate: the drawn well, 27.86 x 10.62 um (296 um2 and 77 um of edge,
* layout/reetia_core.py), 41 fF, the kit's n-well diode ddnwpsub at cs = 0.9 V (12.5 fF of area, 28 fF of edge), as a
* capacitor: the diode itself voided operating points (design note "The pair's well diode and the operating point").
* An estimate: the extraction holds capacitance alone, and the schematic no well. It reaches the core's inner node
* cs by its flattened name, here and on the extracted core alike.
cnwell xcore.cs vss 41f
.ends reetia_column_open

.subckt reetia_column vdd vss iin out vcm vpc vbp vpx bias_en cc_en range0 range1
xopen vdd vss iin iin q q out vcm vpc vbp vpx bias_en cc_en range0 range1 reetia_column_open
.ends reetia_column

.subckt reetia_analog_open vdd vss iin inn q qf out vcm vpc ibias bias_en cc_en range0 range1
xbias vdd vss ibias vbp reetia_bias
xpark vdd vss vbp vpx reetia_park
xcol  vdd vss iin inn q qf out vcm vpc vbp vpx bias_en cc_en range0 range1 reetia_column_open

* ---- nets from the bias and park to the column (0.12 fF/um) ----
* vbp: park's right edge to the core's vbp track, 39 um
cw_vbp    vbp     vss 5f
* vpx: park's right edge to the core's vpx track, 43 um
cw_vpx    vpx     vss 5f
* ibias: pin to the bias diode, 5 um
cw_ibias  ibias   vss 1f
.ends reetia_analog_open

.subckt reetia_analog vdd vss iin out vcm vpc ibias bias_en cc_en range0 range1
xopen vdd vss iin iin q q out vcm vpc ibias bias_en cc_en range0 range1 reetia_analog_open
.ends reetia_analog
