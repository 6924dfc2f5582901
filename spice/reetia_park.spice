* reetia_park: the replica that sets vpx, the park voltage of Cc's X plate P1 and of the core's two output-stage
* replica nodes (vxa, vxr) in power-down.
* Ports: vdd, vss, vbp, vpx.
*   Awake, node X sits where M6 sinks I5: 0.40 V at typical (0.31 to 0.47 V over the corners).  The replica makes a
*   voltage near it at 0.2 uA (the architecture's budget); the bias phase re-parks P1 on the core's strong replica
*   (R8, R13), so this one need only be near.
*   MR7: a unit of the vbp current sources (L = 0.5 um, 0.4 uA per square), 0.2 uA = 0.5 squares: W = 0.25 um
*   (0.18 to 0.29 uA over the corners: the narrow device runs a little denser).
*   MR3: NMOS diode, 0.15 um wide; a longer L raises its current density and its V_GS, and L = 5 um puts vpx on
*   X at typical (0.399 V against 0.402 V awake; 0.462 against 0.469 at slow_cold, 0.440 against 0.409 at slow_hot,
*   0.342 against 0.306 at fast_hot; `op` of reetia_analog on the circuits of commit 357140e, where M6 became
*   125 um).  In power-down vpx also carries the leakage of the switches that park on it: at fast_hot Cc's X plate
*   ends 17.5 mV under X's awake level (the powerdown bench's plate_x_mv in the run of record, commit b7980ad).
.subckt reetia_park vdd vss vbp vpx
XMR7 vpx vbp vdd vdd sg13_lv_pmos w=0.25u l=0.5u ng=1
XMR3 vpx vpx vss vss sg13_lv_nmos w=0.15u l=5u ng=1
.ends reetia_park
