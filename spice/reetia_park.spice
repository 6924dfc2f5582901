* reetia_park: the replica that sets vpx, the park voltage of Cc's X plate in power-down.
* Ports: vdd, vss, vbp, vpx.
*   Node X of the OTA sits at V_GS3, the gate-source voltage of the mirror's diode M3 (a split-length device,
*   9 / 1 um under 36 / 0.5 um) at 38 uA: 0.41 V at typical.  The replica makes that voltage at 0.2 uA (the budget of
*   the architecture's table); the bias phase re-parks the plate on Y itself (R8), so the replica need only be near.
*   MR7: a unit of the vbp current sources (L = 0.5 um, 0.4 uA per square), 0.2 uA = 0.5 squares: W = 0.25 um
*   (simulated 0.22 uA at typical, 0.29 uA at ff, 100 C: the narrow device runs a little denser).
*   MR3: NMOS diode, 0.15 um wide; a longer L raises its current density and its V_GS, and L = 6.5 um puts vpx on
*   V_GS3 at typical by simulation (0.42 V; 0.48 V against X = 0.49 V at slow_cold, 0.37 V against 0.33 V at
*   fast_hot).
.subckt reetia_park vdd vss vbp vpx
XMR7 vpx vbp vdd vdd sg13_lv_pmos w=0.25u l=0.5u ng=1
XMR3 vpx vpx vss vss sg13_lv_nmos w=0.15u l=6.5u ng=1
.ends reetia_park
