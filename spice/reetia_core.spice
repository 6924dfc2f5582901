* reetia_core: two-stage Miller OTA with every hold switch and its driver.
* Ports: vdd vss inp inn out vbp vpx bias_en cc_en
*   inp: the non-inverting input, tied to the bench's vcm (0.4 V) one level up; also the park voltage of Cc's out
*        plate and the precharge voltage of out and inn.
*   inn: the inverting input (the column node iin).  vbp: PMOS bias gate line.  vpx: park voltage of Cc's X plate.
*   bias_en, cc_en: logic levels (0 / vdd) from the sequencer.
*
* Sizing (hand, from the Miller relations; typical, 1.2 V, 27 C; gm/ID and uA per square from a DC sweep of the
* kit's lv devices at the lengths used):
*   GBW = gm1 / (2 pi Cc) = 0.65 mS / (2 pi 0.6 pF) = 172 MHz               (budget >= 150 MHz, R1)
*   p2  = gm6 Cc / (C1 C2 + Cc (C1 + C2)), C1 ~ 0.3 pF at X, C2 ~ 1.6 pF at out (CL, the Cf path, M5 and switch
*         drains): 8.4 mS x 0.6 pF / 1.62 pF^2 = 3.1 Grad/s = 0.5 GHz, about 3 GBW  (R2)
*   loop crossover ~ beta_hf GBW = Cf / (Cf + Cin) x 172 MHz = 0.27 x 172 = 47 MHz, well under p2
*   A0  = gm1 / (gds2 + gds4) x gm6 / (gds5 + gds6 + G_load): stage 1 about 40 dB, stage 2 about 40 dB   (R4)
*   slew = I_tail / Cc = 78 uA / 0.6 pF = 130 V/us                            (R3)
*
* Phases (architecture, section Power-down and wake-up):
*   power-down  bias_en=0 cc_en=0: tail and M5 drain switches open; X clamped to vss (M6 off); Cc's X plate P1 at
*               vpx, out plate P2 at inp (vcm); out and inn float.
*   bias phase  bias_en=1 cc_en=0: tail and M5 on; X and P1 shorted to M3's diode node Y; out and inn precharged
*               to inp; P2 still at inp.
*   Cc released bias_en=1 cc_en=1: Cc connected between X (through Rz) and out; every park and precharge open.
* Cc's switches conduct only while bias_en AND cc_en (R8): the gating is here, not in the sequencer.
* Leakage (ff, 100 C, simulated): an off lv NMOS leaks about 0.4 nA per square at L = 0.13 um but 6 nA at 0.3 um
* and 24 nA at 1 um (the halo raises V_T at minimum length); an off lv PMOS about 0.5 nA per square at 0.13 um.
* So every switch and every driver is at minimum length.

.subckt reetia_core vdd vss inp inn out vbp vpx bias_en cc_en

* ---- first stage ----
* M7 tail: 78 uA = 39 x the 2 uA bias diode (W 0.8 um, L 0.3 um): W = 39 x 0.8 = 31.2 um.
XM7  tsw vbp vdd vdd sg13_lv_pmos w=31.2u l=0.3u ng=4
* ST tail drain switch, on while bias_en: 78 uA through <= 20 mV needs <= 250 ohm; 12 um / 0.13 um.
XST  cs  be_b tsw vdd sg13_lv_pmos w=12u l=0.13u ng=2
* M1/M2 PMOS pair, bulk to the common source; 39 uA each at gm/ID about 17: gm1 = 0.65 mS.
*   0.2 uA per square at L = 0.3 um: W/L = 200, W = 60 um; W L = 18 um2 >= 12 (R3):
*   sigma(dVT) = 1.41 x 2.2 mV um / sqrt(18 um2) = 0.73 mV.
*   The inverting input inn drives M1 on the diode side (inn up: I1 down, I4 down, X up, out down); M2 on the X
*   side takes inp.
XM1  y   inn cs cs sg13_lv_pmos w=85u l=0.5u ng=8
XM2  x   inp cs cs sg13_lv_pmos w=85u l=0.5u ng=8
* M3/M4 NMOS mirror load at gm/ID 9 to 10 (6 uA per square at L = 1.2 um): W/L = 6.5, 7.8 / 1.2 um, W L = 9.4 um2.
*   gm3 = 0.37 mS ~ 0.55 gm1, so the mirror adds 1.41 x 3.9 / sqrt(9.4) x 0.55 = 1.0 mV to the offset sigma;
*   mirror pole gm3 / (Cgs3 + Cgs4 + C_Y) = 0.37 mS / 0.22 pF = 270 MHz (R3: >= 250 MHz).
XM3  y   y   vss vss sg13_lv_nmos w=8.5u l=2u ng=2
XM4  x   y   vss vss sg13_lv_nmos w=8.5u l=2u ng=2

* ---- second stage ----
* M5 PMOS source: 0.70 mA = 350 x the bias diode: W = 350 x 0.8 = 280 um, L = 0.3 um; V_SD,sat about 0.15 V at
*   this low inversion, so the read level 0.89 V still fits at 1.08 V with the switch (R4).
XM5  d5  vbp vdd vdd sg13_lv_pmos w=280u l=0.3u ng=28
* S5 M5's drain switch, PMOS alone (R4): 0.70 mA through <= 10 mV needs <= 14 ohm, W/L = 1500. In power-down it
*   holds up to vdd: at L = 0.13 um the lv PMOS leaks 0.5 nA a square at ff, 100 C (1 uA here), at 0.2 um half
*   that, so 300 um / 0.2 um.
XS5  out be_b d5 vdd sg13_lv_pmos w=300u l=0.2u ng=30
* M6 NMOS common source. Its V_GS must equal V_GS3 at I5, so that X holds at V_GS3 with no systematic offset and,
*   with X shorted to Y in the bias phase, M6 sinks I5 and no more (R9). At L = 0.3 um (for a small C1) that is
*   gm/ID about 12, 2.7 uA per square: W/L = 260, W = 78 um; gm6 = 8.4 mS.
XM6  out x   vss vss sg13_lv_nmos w=60u l=0.3u ng=6

* ---- Miller compensation: X - Rz - SX - P1 =Cc= P2 - SO - out ----
* Rz rsil puts the zero on p2: Rz + R_switches = (1/gm6)(1 + (C1 + C2)/Cc) ~ 120 x 4.2 = 500 ohm; the two switches
*   give about 250 ohm, so Rz = 250 ohm = 35 squares of 7.16 ohm: 1 um x 35 um. p3 = 1/(500 ohm x C1) > 1 GHz.
XRZ  x   rz  vss rsil w=1u l=35u b=0
* Cc cap_cmim 0.6 pF: 1.51 fF/um2, 19.95 x 19.95 um.  P1 (X plate) is PLUS, P2 (out plate) MINUS.
XCC  p1  p2  cap_cmim w=19.95u l=19.95u
* SX X-side switch, NMOS (X at about 0.42 V): 6 um / 0.13 um, about 100 ohm. In power-down it holds vpx
*   across it; at 46 squares it leaks about 20 nA at ff, 100 C, a tenth of the replica's 0.2 uA.
XSX  rz  cc_on p1 vss sg13_lv_nmos w=6u l=0.13u ng=1
* SO out-side switch, transmission gate (out moves 0.4 to 0.9 V; an NMOS alone has 0.19 V of drive at 1.08 V).
XSON out cc_on   p2 vss sg13_lv_nmos w=6u  l=0.13u ng=1
XSOP out cc_on_b p2 vdd sg13_lv_pmos w=12u l=0.13u ng=2

* ---- parks and precharges ----
* P1 to vpx whenever Cc is not connected: the replica only holds what is there, so a small switch.
XPP1 p1  cc_on_b vpx vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* Bias phase: X and P1 to M3's diode node Y (strong: I_tail through 1/gm3, R8).
XXY  x   pre y   vss sg13_lv_nmos w=4u l=0.13u ng=1
XPY1 p1  pre y   vss sg13_lv_nmos w=2u l=0.13u ng=1
* P2 to vcm (inp) whenever Cc is not connected.
XPP2 p2  cc_on_b inp vss sg13_lv_nmos w=1u l=0.13u ng=1
* Power-down: X to vss, so M6 is off.
XCLX x   be_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* Bias phase: out to vcm, low ohmic: the M5/M6 mismatch current (a few % of 0.7 mA) through <= 5 mV: 20 um.
XPO  out pre inp vss sg13_lv_nmos w=20u l=0.13u ng=4
* Bias phase: inn to vcm; it carries the column's 20 uA (<= 5 mV: <= 250 ohm): 6 um.
XPI  inn pre inp vss sg13_lv_nmos w=6u l=0.13u ng=1

* ---- drivers (minimum length: low leakage at ff, 100 C) ----
* be_b = !bias_en drives ST and S5 (about 0.5 pF of gate): a strong inverter.
XIB1N be_b bias_en vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XIB1P be_b bias_en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
* cc_on_b = !(bias_en & cc_en): NAND2; cc_on = !cc_on_b.
XNC1 cc_on_b bias_en nc1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XNC2 nc1     cc_en   vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XPC1 cc_on_b bias_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XPC2 cc_on_b cc_en   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIC1N cc_on cc_on_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XIC1P cc_on cc_on_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* pre = bias_en & !cc_en: cc_b = !cc_en; pre_b = NAND(bias_en, cc_b); pre = !pre_b (drives about 30 um of NMOS).
XIE1N cc_b cc_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIE1P cc_b cc_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XNP1 pre_b bias_en np1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XNP2 np1   cc_b    vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XPP3 pre_b bias_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XPP4 pre_b cc_b    vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIP1N pre pre_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XIP1P pre pre_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
.ends reetia_core
