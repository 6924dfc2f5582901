* reetia_fb: the transimpedance feedback network, Rf = 20 kohm rppd in parallel with Cf = 0.475 pF cap_cmim.
* Ports: inn (the OTA's inverting input and the column node iin), out, vss (the resistor's substrate terminal).
*   Rf sets the transimpedance: out - vcm = I_col Rf (1 - e_g). rppd is 260 ohm/sq: a 1 um wide, 77.6 um long
*   body gives 20.0 kohm at typical with its heads (simulated: l = 76 um gives 19.6 kohm, 257 ohm/um).
*   Cf puts the feedback zero at 1/(2 pi Rf Cf) = 16.8 MHz, under the loop's crossover (the plan's two-pole model
*   put it near 45 MHz and the phase margin at 66 to 71 deg, design review R1; the loop bench gives 27 to 34 MHz
*   over the corners). Cf and Rf spread together over bcs and wcs (Rf Cf about 0.8 to 1.2 times typical): the
*   phase margin is least at fast_hot (bcs, Rf Cf least) and the settling, some 7 Rf Cf, longest at slow_hot (wcs).
*   Cf is set between the two (design note "Cf between phase margin and settling"): 0.45 pF left 0.8 deg over the
*   phase-margin row at fast_hot and 8.6 ns under the settling row at slow_hot; 0.475 pF leaves 2.2 deg and 5.1 ns
*   on the extracted core (the README's run of record).
*   cap_cmim is 1.51 fF/um2 (simulated: 20 x 20 um gives 0.603 pF), so 17.74 x 17.74 um = 0.475 pF.
.subckt reetia_fb inn out vss
XRF  out inn vss rppd w=1u l=77.6u b=0
XCF  out inn cap_cmim w=17.74u l=17.74u
.ends reetia_fb
