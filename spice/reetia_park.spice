* reetia_park: the replica that sets vpx, the park voltage of Cc's X plate in power-down.
* Ports: vdd, vss, vbp, vpx.
*   Node X of the OTA sits at V_GS3, the gate-source voltage of the mirror's diode M3 at its current of 39 uA
*   (6 uA per square: M3 is 7.8 / 1.2 um). The replica copies that density at 0.2 uA (the budget of the
*   architecture's table), so vpx = V_GS3 to first order:
*   MR7: a unit of the vbp current sources, 0.2 uA / 0.75 uA per square = 0.27 squares: W = 0.15 um, L = 0.56 um
*   would do at typical; at ff, 100 C it gave 0.34 uA, so L = 0.8 um (0.19 squares).
*   MR3: NMOS diode at M3's density, 0.2 uA / 6 uA per square = 0.033 squares: W = 0.15 um, L = 4.5 um.
*   A longer L has a lower threshold in this kit, so L is trimmed by simulation to put vpx on V_GS3 at typical.
.subckt reetia_park vdd vss vbp vpx
XMR7 vpx vbp vdd vdd sg13_lv_pmos w=0.15u l=0.8u ng=1
XMR3 vpx vpx vss vss sg13_lv_nmos w=0.15u l=4.5u ng=1
.ends reetia_park
