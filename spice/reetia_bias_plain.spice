* reetia_bias_plain: reetia_bias with the usual power-down, for the comparison bench (not part of the IP).
* Ports: vdd vss ibias vbp en
*   The diode MB0, RB and the decoupling CBP are reetia_bias's (reasons beside them there).  While en is low a PMOS
*   pulls the gate line vbp to vdd ("bias gates pulled to the rail"): every source on it is off.  The 2 uA reference
*   still flows, through RB and the pull-up.  At enable the diode alone brings vbp back down.
.subckt reetia_bias_plain vdd vss ibias vbp en
XMB0 ibias ibias vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1
XRB  ibias vbp vss rppd w=1u l=19u b=0
XCBP vbp vdd cap_cmim w=57.6u l=57.6u
* the pull-up: on while en is low; 2 um / 0.13 um (a few kohm: vbp within some 10 mV of vdd at 2 uA)
XPU  vbp en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends reetia_bias_plain
