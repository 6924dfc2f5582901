* reetia_fb: the transimpedance feedback network, Rf = 20 kohm rppd in parallel with Cf = 0.45 pF cap_cmim.
* Ports: inn (the OTA's inverting input and the column node iin), out, vss (the resistor's substrate terminal).
*   Rf sets the transimpedance: out - vcm = I_col Rf (1 - e_g). rppd is 260 ohm/sq: a 1 um wide, 77.6 um long
*   body gives 20.0 kohm at typical with its heads (simulated: l = 76 um gives 19.6 kohm, 257 ohm/um).
*   Cf puts the feedback zero at 1/(2 pi Rf Cf) = 17.7 MHz, under the loop's crossover (the plan's two-pole model
*   put it near 45 MHz and the phase margin at 66 to 71 deg, design review R1; the loop bench gives 29 to 38 MHz
*   over the corners); 0.45 pF drawn, 0.40 to 0.50 pF over bcs and wcs.
*   cap_cmim is 1.51 fF/um2 (simulated: 20 x 20 um gives 0.603 pF), so 17.27 x 17.27 um = 0.45 pF.
.subckt reetia_fb inn out vss
XRF  out inn vss rppd w=1u l=77.6u b=0
XCF  out inn cap_cmim w=17.27u l=17.27u
.ends reetia_fb
