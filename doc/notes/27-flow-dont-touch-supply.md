# Marking the clock gate's cell dont_touch left its supply pins unconnected

**What failed.** With set_dont_touch on the clock gate's OR cell from the start of the floorplan, the power grid
step warned "[WARNING ODB-0383] u_cg.u_or is marked do not touch and will be skipped in global connections": its
VDD and VSS pins would have stayed off the supply nets.

**Cause.** global_connect (the platform's grid script, and the final report step) skips every instance marked
dont_touch.

**Fix.** flow/dont_touch_cg.tcl (the flow's hook before the floorplan) joins every standard cell's VDD and VSS pins
to the supply nets with the platform's own rules first, then marks the OR cell; the warning at later steps is
harmless, as its pins are already connected.
