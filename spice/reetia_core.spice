* reetia_core: two-stage Miller OTA with every hold switch and its driver.
* Ports: vdd vss inp inn out vpc vbp vpx bias_en cc_en cca
*   inp: the non-inverting input, tied to the bench's vcm (0.4 V) one level up; it feeds M2's gate and nothing else.
*   vpc: the precharge and park voltage (vcm's level, from a pin of its own): Cc's out plate is parked on it, and out
*        and inn are precharged to it in the bias phase (design review R28).
*   inn: the inverting input (the column node iin).  vbp: the bias mirror's reference line (reetia_bias); the core's
*        switched sources hang on a line of their own, vbs, kept at vbp's level (section "the sources' line vbs").
*   vpx: park voltage of Cc's X plate and of the core's replica nodes in power-down (reetia_park).
*   bias_en, cc_en: logic levels (0 / vdd) from the sequencer.
*   cca: static level from the network's range decoder, high in 10 and 20 kohm: Cc's segment A joins Cc.
*
* Topology (the specification's): PMOS pair M1/M2, NMOS mirror load M3/M4, common-source NMOS M6 with the PMOS
* current source M5, Miller Cc (cap_cmim) with Rz (rsil).  Two gain boosts that keep it, both needed (design notes
* "Open-loop DC gain: attempt 2" and "attempt 3"):
*   - M3 and M4 are each drawn as a split-length (self-cascode) device: a lower part and a 5.8x wider, shorter
*     upper part on the same gate.  Still one mirror with one gate line and Y as its diode node.
*   - M6 has a cascode M6C; its gate vcn comes from a unit of the vbs sources into a diode, switched with the tail.
*
* Sizing (hand, from the Miller relations; typical, 1.2 V, 27 C; op values from the openloop bench's circuit):
*   A0 = A1 A2, A1 = gm1 / (gds2 + g_mirror), A2 = gm6 / (gds5 + g_M6/M6C + G_load).  The lowest point is the
*   read level at slow_hot (out = 0.89 V at 1.08 V, R4): M5 has 0.18 V across it and gds5 = I5 / (1.6 V) there,
*   so A2 <= (gm/ID)6 x 1.6 V even with an ideal M6; with M6 at gm/ID 14.7 there that is 27 dB (26.2 dB
*   simulated), and stage 1 must give 34 dB.
*     stage 1: A1 = (gm/ID)1 / (1/VA2 + 1/VA_mirror) = 15.1 / (1/6.7 V + 1/10 V) = 60 (36.0 dB simulated; 35.3 dB
*              at slow_hot)
*     stage 2: idle 42 dB, read 35 dB; slow_hot read 26.2 dB             => A0 >= 61.5 dB at every corner and point
*   GBW = gm1 / (2 pi Cc) = 0.555 mS / (2 pi 0.80 pF) = 110 MHz; the Rz zero (below) lifts the openloop bench's
*         unity-gain frequency to 124 MHz at typical (extracted, the README's run of record)
*   p2  = gm6 Cc / (C1 C2 + Cc (C1 + C2)), C1 ~ 0.27 pF at X, C2 ~ 2.2 pF at out at the read level (M5's drain
*         comes onto out through S5, in triode there; about 1.7 pF at idle): 8.9 mS x 0.80 pF / 2.6 pF^2
*         = 2.8 Grad/s = 0.44 GHz.  The openloop bench's -135 deg point is lower, 0.28 GHz at the read point and
*         0.35 GHz at idle (typical): the mirror pole at Y (0.25 GHz) and 1/(Rz C1) sit beside p2, and
*         p2_over_gbw is 2.23 on the extracted core (2.15 on the schematic of attempt 4), not 3 (design notes
*         "p2 over GBW: attempt 2" to "attempt 4": the pole map and what bounds it)
*   Rz: the zero 1/(2 pi Cc (Rz + R_SX - 1/gm6)) sits at 0.18 GHz by hand at typical, above the bench's unity
*         gain and under p2; its lead at the loop's crossover (27 to 34 MHz) holds the phase margin at fast_hot
*         (design note "Cf between phase margin and settling")
*   slew = I_tail / Cc = 73 uA / 0.80 pF = 92 V/us
*
* Phases (architecture, section Power-down and wake-up):
*   power-down  bias_en=0 cc_en=0: tail, M5 and cascode-bias drain switches open; vbs held on vbp; X clamped to vss
*               (M6 off), vcn clamped to vss (M6C and the replicas' cascodes off); Cc's X plate P1 and the replica
*               nodes vxa, vxr at vpx, out plate P2 at vpc; out and inn float.  The chain that keeps vbs
*               and vcn stops 25 to 55 ns after bias_en falls (the delayed enable below).
*   bias phase  bias_en=1 cc_en=0: tail, M5, the cascode bias and the chain on; X and P1 held at vxr, where M6 sinks
*               I5; out and inn precharged to vpc through transmission gates; P2 still at vpc.
*   Cc released bias_en=1 cc_en=1: Cc connected between X (through Rz) and out; every park and precharge open.
* Cc's switches conduct only while bias_en AND cc_en (R8): the gating is here, not in the sequencer.
* Leakage (ff, 100 C, simulated): an off lv NMOS leaks about 0.4 nA per square at L = 0.13 um but 6 nA at 0.3 um
* and 24 nA at 1 um (the halo raises V_T at minimum length); an off lv PMOS about 0.5 nA per square at 0.13 um.
* So every switch and every driver is at minimum length.

.subckt reetia_core vdd vss inp inn out vpc vbp vpx bias_en cc_en cca

* ---- first stage ----
* Every PMOS source (MB0 on vbp; M7, M5, MCB and MU5 on vbs; the chain's MU and MST and the park's replica on vbp)
* has L = 0.5 um and runs at 0.4 uA per square (MB0: 2 uA in 2.5 / 0.5 um), so each current is its width over
* 2.5 um times 2 uA.
* M7 tail: 80 uA = 40 units: W = 100 um (74.5 uA simulated at typical: MB0's V_SD is its V_SG of 0.44 V, M7's is
*   0.33 V).  V_SD,sat 0.13 V; 0.16 V left at slow_cold (1.08 - cs 0.92 - switch), 30 mV over V_SD,sat there.
XM7  tsw vbs vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10
* ST tail drain switch, on while bias_en: 80 uA through <= 20 mV needs <= 250 ohm; 12 um / 0.13 um.
XST  cs  be_b tsw vdd sg13_lv_pmos w=12u l=0.13u ng=2
* M1/M2 PMOS pair, bulk to the common source; 37.3 uA each at gm/ID 15: gm1 = 0.56 mS.
*   L = 0.6 um for VA2 = 6.7 V.  W = 50 um (W/L = 83, 0.44 uA per square): 120 um in weak inversion (gm/ID 19.9,
*   R3's 18 to 22) put 0.75 pF on the common source, whose pole (gm1 + gm2 over it, 0.31 GHz) lay beside the
*   mirror's, and set gm1 / Cc high; at 50 um the common source has 0.40 pF (0.44 GHz) (design note "p2 over GBW:
*   attempt 4").
*   V_SG 0.44 V (0.50 V at slow_cold, where M7 keeps 30 mV over V_SD,sat).  W L = 30 um2 >= 12 (R3):
*   sigma(dVT) = 1.41 x 2.2 mV um / sqrt(30 um2) = 0.57 mV.
*   The inverting input inn drives M1 on the diode side (inn up: I1 down, I4 down, X up, out down); M2 on the X
*   side takes inp.
XM1  y   inn cs cs sg13_lv_pmos w=50u l=0.6u ng=5
XM2  x   inp cs cs sg13_lv_pmos w=50u l=0.6u ng=5
* M3/M4 NMOS mirror load, each a split-length device on one gate: lower part 9 / 0.75 um (in triode, V_DS
*   0.13 V), upper part 52 / 0.6 um (saturated, gm/gds 20).  The upper part holds the lower part's drain still, so
*   the mirror's output conductance is g_lower g_upper / (gm_upper + g_upper + g_lower) = 84 x 41 / 947 uS =
*   3.6 uS: VA_mirror = 10 V, where a single 8.5 / 2 um device gives 4 V at V_DS = V_GS3 (the kit's lv NMOS, DIBL).
*   V_GS3 = 0.39 V at 36.7 uA (gm/ID 11 for the lower part).  Mirror pole at Y: 0.45 mS over 0.29 pF = 250 MHz at
*   typical, 205 MHz at the hot corners (AC current into Y; R3: >= 250 MHz).  The lower part sets the current and
*   the matching: its 6.75 um2 at L = 0.75 um give, with the pair, an offset sigma of 1.46 mV over 40 seeds at
*   typical (limit 2); a 6 / 0.5 um lower part, faster still, gave 2.49 mV (design note "p2 over GBW: attempt 3").
XM3  y3  y   vss vss sg13_lv_nmos w=9u l=0.75u ng=2
XM3U y   y   y3  vss sg13_lv_nmos w=52u l=0.6u ng=4
XM4  x4  y   vss vss sg13_lv_nmos w=9u l=0.75u ng=2
XM4U x   y   x4  vss sg13_lv_nmos w=52u l=0.6u ng=4

* ---- second stage ----
* M5 PMOS source: 0.60 mA = 300 units (0.59 mA simulated at idle, 0.56 mA at the read level): W = 750 um,
*   L = 0.5 um, on the sources' line vbs (below; R5, R12).  At 0.4 uA per square
*   (gm/ID 16 at typical, 13.5 at slow_hot) V_SD,sat is 0.165 V at slow_hot, under the 0.18 V left at the read
*   level (R4: +13 mV), and gds5 = I5 / 1.6 V there (L = 0.3 um at the first cut's density gave I5 / 1.0 V and
*   no margin).
XM5  d5  vbs vdd vdd sg13_lv_pmos w=750u l=0.5u ng=75
* S5 M5's drain switch, PMOS alone (R4): 0.70 mA through <= 10 mV needs <= 14 ohm, W/L = 1500. In power-down it
*   holds up to vdd: at L = 0.13 um the lv PMOS leaks 0.5 nA a square at ff, 100 C (1 uA here), at 0.2 um half
*   that, so 300 um / 0.2 um.  At the read level it drops 11 to 14 mV over the corners (in triode: it puts M5's
*   drain on out); at idle, with out at 0.44 V, its gate drive is only out's level and it drops 97 to 174 mV,
*   which M5's headroom there (vdd - 0.44 V) takes.
XS5  out be_b d5 vdd sg13_lv_pmos w=300u l=0.2u ng=30
* M6 NMOS common source, L = 0.2 um: with the cascode its own gds no longer sets A2, so the short L buys a small
*   C1 (M6's gate with its overlaps 0.19 pF, most of C1).  gm/ID 16.3 at 0.92 uA per square: W/L = 625,
*   W = 125 um; gm6 = 9.4 mS at idle, 8.9 mS at the read level.
*   V_GS6 at I5 = 0.40 V = V_GS3 + 10 mV, so X sits near V_GS3: systematic offset +0.15 mV at typical, -0.39 to
*   +0.38 mV over the corners, where the L = 0.2 um device and the mirror's 0.75 um part shift apart by up to
*   28 mV (R9); W set to centre that spread.
XM6  d6  x   vss vss sg13_lv_nmos w=125u l=0.2u ng=10
* M6C cascode, 160 / 0.13 um at gm/ID 18: gm6c = 10 mS, so M6's drain conductance is divided by about
*   1 + gm6c / gds6c = 11 (A2 from 21 dB to 42 dB at idle).  At idle (out = 0.44 V) it has V_DS 0.20 V against a
*   V_DS,sat of 0.14 V (0.18 / 0.16 V at slow_hot, 0.19 / 0.17 V at fast_hot); at the read level it has 0.6 V.
XM6C out vcn d6  vss sg13_lv_nmos w=160u l=0.13u ng=16
* Cascode bias from the vbs line: MCB, 8 units (15.6 uA at typical), through SCB into the diode MCN at minimum
*   length like M6C, so that vcn - V_GS6C = V_DS6 tracks over corners (0.25 to 0.28 V at idle).  16 uA keeps vcn's
*   node at 1/gm = 9 kohm beside M6C's 60 fF.  SCB follows the chain's delayed enable (chb), as the replicas'
*   cascodes on vcn must outlast bias_en at power-down entry; in power-down XCLN clamps vcn to vss (the chain).
XMCB cbs vbs vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
XSCB vcn chb cbs vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMCN vcn vcn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ---- Miller compensation: X - Rz - SX - P1 =Cc= P2 - SO - out, and segment A beside Cc ----
* Rz rsil 1 x 200 um, 1.4 kohm at typical: its zero under p2 holds the phase margin at fast_hot with the range
*   switches (design notes "p2 over GBW: attempt 4", "The range switches: at the output, sized at fast_hot")
XRZ  x   rz  vss rsil w=1u l=200u b=0
* Cc 0.534 pF at 1.51 fF/um2, alone in 40 kohm; P1 (X plate) PLUS, P2 (out plate) MINUS
XCC  p1  p2  cap_cmim w=18.8u l=18.8u
* SX 18 um: 0.6 kohm at slow_cold keeps the Rz zero
XSX  rz  cc_on p1 vss sg13_lv_nmos w=18u l=0.13u ng=3
* SO transmission gate: out moves 0.4 to 0.9 V
XSON out cc_on   p2 vss sg13_lv_nmos w=4u  l=0.13u ng=1
XSOP out cc_on_b p2 vdd sg13_lv_pmos w=8u l=0.13u ng=2
* segment A, 0.265 pF: Cc 0.80 pF in 10 and 20 kohm (design note "The 40 kohm range: its Cf and the amplifier's
*   unity gain"); its switches and parks as Cc's
XCCA p1a p2a cap_cmim w=13.25u l=13.25u
XSXA rz  cca_on p1a vss sg13_lv_nmos w=6u l=0.13u ng=1
XSONA out cca_on   p2a vss sg13_lv_nmos w=2u  l=0.13u ng=1
XSOPA out cca_on_b p2a vdd sg13_lv_pmos w=4u l=0.13u ng=1
XPP1A p1a cca_on_b vpx vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPY1A p1a pre vxr vss sg13_lv_nmos w=1u l=0.13u ng=1
XPP2A p2a cca_on_b vpc vss sg13_lv_nmos w=1u l=0.13u ng=1
* segment gate: cca_on = cc_on and cca
XNA1 cca_on_b cc_on nna vss sg13_lv_nmos w=2u l=0.13u ng=1
XNA2 nna      cca   vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XPA1 cca_on_b cc_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XPA2 cca_on_b cca   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIA1N cca_on cca_on_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIA1P cca_on cca_on_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* ---- parks and precharges ----
* P1 to vpx whenever Cc is not connected: the park's replica only holds what is there, so a small switch.
XPP1 p1  cc_on_b vpx vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* Bias phase: X and P1 to vxr, the output-stage replica below (R8: re-parked strongly, from 29 uA, not the replica
*   of the park cell; R13: at the voltage where M6 sinks I5).
XXY  x   pre vxr vss sg13_lv_nmos w=4u l=0.13u ng=1
XPY1 p1  pre vxr vss sg13_lv_nmos w=2u l=0.13u ng=1
* P2 to vpc whenever Cc is not connected.
XPP2 p2  cc_on_b vpc vss sg13_lv_nmos w=1u l=0.13u ng=1
* Power-down: X to vss, so M6 is off (parked at vpx instead, X let the mirror's leakage, a 0.75 um NMOS at
*   ff, 100 C, pull vpx 78 mV low: design note "Out was not parked at vcm through the bias phase").
XCLX x   be_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* Bias phase: out to vpc through a transmission gate (the architecture's rule for output-side switches: the NMOS
*   alone has 0.2 V of drive at slow_cold with out above vcm, and let out stand 0.17 to 0.35 V off).  It carries
*   what M5 and M6 still differ by while vbs recovers from the release kick.
XPO  out pre vpc vss sg13_lv_nmos w=20u l=0.13u ng=4
XPOP out pre_b vpc vdd sg13_lv_pmos w=40u l=0.13u ng=8
* Bias phase: inn to vpc; it carries the column's 20 uA, and what it drops is an input to the pair, which pulls X
*   off vxr (14 mV through a 6 um gate at slow_cold gave out 0.23 V off vcm).  30 + 30 um: 2.5 to 5 mV at
*   slow_cold late in the bias phase (wake bench, scratch probe of iin less the vcm pin).
XPI  inn pre vpc vss sg13_lv_nmos w=30u l=0.13u ng=6
XPIP inn pre_b vpc vdd sg13_lv_pmos w=30u l=0.13u ng=6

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
* ---- the sources' line vbs (design review R5, R12) ----
* (Figures in this section and the next: the wake and settle benches of the README's run of record, on the
*  extracted core, and `op` of reetia_analog on the circuits of commit 357140e for the operating points; at the
*  corners, typ / slow_cold / slow_hot / fast_hot.)
* The tail M7, M5 and the cascode bias MCB hang on vbs, not on the reference line vbp.  Their drains fall from vdd
*   when their switches close at release (M5's by 0.7 to 0.9 V onto out's precharge), and the read step lifts M5's
*   drain by 0.4 V; through Cgd that kicked the first cut's vbp by 28 to 47 mV, and its 2 uA diode took some 600 ns
*   to bring it back (design note "The bias line's kick at release").  vbs has a diode of its own, MBS (80 um,
*   58 uA, gm 0.8 to 0.97 mS over the corners) beside the 2.9 pF of gates on the line: the kick (63 to 82 mV
*   at release, printed by the wake bench as vbs_kick_mv; 4 to 6 mV on the read step, settle bench) decays with
*   3 ns, and vbp, which feeds only the chain's input MU, the start-up unit MST and the park, stays within 1.4 to
*   2.9 mV (vbp_kick_mv).  vbs is back within 3 mV of its level 16 to 38 ns after bias_en rises (vbs_settle_ns:
*   the read step that follows cc_en kicks it again).
* MBS's current comes from vbp by a chain with no loop back to vbs: MU (15 units of vbp, 28 uA) into a replica of
*   the output stage (MRC over MR6, one narrow finger of M6C over M6, diode-connected: vxa), mirrored by MNS (two
*   such fingers, with its cascode MNSC) into MBS.  Every device of the chain runs at the density of the device it
*   copies, so vbs sits within -4.2 to +0.3 mV of vbp over the corners (MBS set to 80 um for that by simulation),
*   and I5 and I_tail are 587 and 75 uA at typical, as the first cut had them off vbp.
* The replica finger is 7.75 um against M6's 12.5 um fingers, at the current that M6's width ratio gives it: its
*   narrow-width shift is made up by width (at the same density a narrower finger read 15 to 18 mV high at every
*   corner; 7.75 um reads 2 to 7 mV under X's awake level).
* MNS and MR6 are at L = 0.2 um (a small gate on vxa, which starts the chain in 2 to 3 ns); the cascodes make their
*   drains sit where M6's does (vcn - V_GS at M6C's density), so DIBL does not set the ratio (without them the
*   chain's ratio was 11% off).
XMU   mud  vbp  vdd vdd sg13_lv_pmos w=37.5u l=0.5u ng=4
XSU   vxa  chb  mud vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMRC  vxa  vcn  rd6 vss sg13_lv_nmos w=12.5u l=0.13u ng=1
XMR6  rd6  vxa  vss vss sg13_lv_nmos w=7.75u l=0.2u ng=1
XMNS  nsd  vxa  vss vss sg13_lv_nmos w=15.5u l=0.2u ng=2
XMNSC nsc  vcn  nsd vss sg13_lv_nmos w=25u l=0.13u ng=2
XSNS  vbs  chn2 nsc vss sg13_lv_nmos w=8u l=0.13u ng=1
* MBS's switch is at its source: its drain stays on its gate, so it is a diode whenever it conducts (a drain switch
*   of 4 um dropped up to 0.14 V and halved the diode's pull on vbs).
XMBS  vbs  vbs  bss vdd sg13_lv_pmos w=80u l=0.5u ng=32
XSBS  bss  chb  vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
* Power-down: vbs held on vbp through two PMOS in series, so that it conducts only while bias_en and the delayed
*   enable (below) are both low; the line then keeps its operating voltage, as the hold block keeps the mirror's gate.
XSV   vbs  chn2 sv  vdd sg13_lv_pmos w=4u l=0.13u ng=1
XSVB  sv   bias_en vbp vdd sg13_lv_pmos w=4u l=0.13u ng=1
* vxa parked at vpx in power-down, so the chain starts from its level; vcn clamped to vss, which turns the
*   replica's cascodes (and M6C) fully off (at ff, 100 C an off NMOS with its gate at 0.1 V leaks microamperes).
XPXA  vxa  chb  vpx vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XCLN  vcn  chb  vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* Start-up: one unit of vbp into vcn while awake.  With MCB on vbs the chain has a state with no current (vcn at 0
*   turns off the cascodes, so MNS sinks nothing and vbs rises until MCB is off); the operating point found it at
*   slow_cold before this unit was added.  It adds 2 uA to vcn's 16.
XMST  mst  vbp  vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1
XSST  vcn  chb  mst vdd sg13_lv_pmos w=1u l=0.13u ng=1

* ---- the bias-phase park of X and P1 (design review R9, R13) ----
* In the bias phase X and Cc's X plate P1 are held at vxr, the voltage at which M6 sinks I5: a second replica of the
*   output stage (MRCX over MR6X, as MRC and MR6) fed by MU5, a slice of M5 on vbs (four fingers, 29 uA).  Since it
*   hangs on vbs, it follows the release kick as M5 does, and X with it, so M6 matches M5 through the bias phase
*   and out's precharge carries little (the first cut held X on the mirror's diode Y, 10 to 60 mV from where M6
*   sinks I5: 150 to 330 uA through out's precharge and out 0.29 V from vcm at slow_cold).  Out at the end of the
*   bias phase, out_pre_mv of the wake bench: -42 to -3 mV from vcm over the corners (extracted; at slow_cold
*   the cascode bias vcn is still rising when the phase ends: design note "The bias phase on the drawn core").
*   vxr sits 2.3 to 4.8 mV
*   under X's awake level; parked at vpx in power-down.
XMU5  mu5d vbs  vdd vdd sg13_lv_pmos w=37.5u l=0.5u ng=4
XSU5  vxr  be_b mu5d vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMRCX vxr  vcn  rd6x vss sg13_lv_nmos w=12.5u l=0.13u ng=1
XMR6X rd6x vxr  vss vss sg13_lv_nmos w=7.75u l=0.2u ng=1
XPXR  vxr  be_b vpx vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- the delayed enable of the chain ----
* chn follows bias_en up within 0.1 to 0.3 ns and down 25 to 55 ns late (typ 29, slow_cold 42, slow_hot 55,
*   fast_hot 25 ns, simulated on the cell alone): at power-down entry M5's drain rises back to vdd and kicks vbs
*   up by some 50 mV, and MBS must bring vbs back before the chain stops and vbs is tied to vbp again (tied at
*   once, it lifted vbp by 43 mV).  dl = !bias_en through a weak pull-up (0.15 / 4 um) onto 54 fF; chn = !dl;
*   chb = !chn; chn2 = !chb.  chn2 is the last to fall, so at entry MBS is off before its sink stops and vbs
*   meets vbp only after both.
XDLN  dl   bias_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XDLP  dl   bias_en vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1
XDLC  dl   vss cap_cmim w=6u l=6u
XCHN  chn  dl  vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCHP  chn  dl  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XCBN  chb  chn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCBP  chb  chn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XC2N  chn2 chb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XC2P  chn2 chb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends reetia_core
