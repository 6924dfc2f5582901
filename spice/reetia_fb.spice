* reetia_fb: the feedback network, three ranges
.subckt reetia_fb vdd vss iin q out range0 range1 cca

* ---- range decoder (static; range1 range0: 00 and 11 20 kohm, 01 10 kohm, 10 40 kohm) ----
XI0N r0b range0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI0P r0b range0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI1N r1b range1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI1P r1b range1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* s10 = range0 and not range1
XA1N s10 r0b    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XA2N s10 range1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XA1P s10 r0b    a1  vdd sg13_lv_pmos w=2u l=0.13u ng=1
XA2P a1  range1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* s40 = range1 and not range0
XB1N s40 r1b    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XB2N s40 range0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XB1P s40 r1b    b1  vdd sg13_lv_pmos w=2u l=0.13u ng=1
XB2P b1  range0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* s20 = neither
XC1N s20 s10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XC2N s20 s40 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XC1P s20 s10 c1  vdd sg13_lv_pmos w=2u l=0.13u ng=1
XC2P c1  s40 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* complements for the transmission gates
XD1N s10b s10 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XD1P s10b s10 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XD2N s20b s20 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XD2P s20b s20 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XD4N s40b s40 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XD4P s40b s40 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* the core's Cc segment A: off in 40 kohm
XDAN cca s40 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XDAP cca s40 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* ---- branches: Rf || Cf from iin to the branch node o ----
* Each branch's loop switch joins the amplifier's output q to o inside the loop, so its drop is no gain error; 40 /
* 80 um holds it at or under 40 ohm at fast_hot, where the phase margin binds (0.86 kohm in mid-swing at slow_cold:
* design note "The range switches: at the output, sized at fast_hot"). The load switch joins o to the pin out and
* carries only the load's current. An unselected branch's o rests at iin's level through its Rf.
* 20 kohm, 20 uA: rppd 1 x 77.6 um at 258 ohm/um; Cf 0.475 pF, 17.74 um square at 1.51 fF/um2, between the phase
* margin at fast_hot and the settling at slow_hot (design note "Cf between phase margin and settling")
XRF20 o20 iin vss rppd w=1u l=77.6u b=0
XCF20 o20 iin cap_cmim w=17.74u l=17.74u
XQ20N q s20  o20 vss sg13_lv_nmos w=40u l=0.13u ng=8
XQ20P q s20b o20 vdd sg13_lv_pmos w=80u l=0.13u ng=16
XO20N out s20  o20 vss sg13_lv_nmos w=8u l=0.13u ng=2
XO20P out s20b o20 vdd sg13_lv_pmos w=16u l=0.13u ng=4
* 10 kohm, 40 uA: Rf half the 20 kohm's length; Cf 0.95 pF, Rf Cf as the 20 kohm's
XRF10 o10 iin vss rppd w=1u l=38.8u b=0
XCF10 o10 iin cap_cmim w=25.08u l=25.08u
XQ10N q s10  o10 vss sg13_lv_nmos w=40u l=0.13u ng=8
XQ10P q s10b o10 vdd sg13_lv_pmos w=80u l=0.13u ng=16
XO10N out s10  o10 vss sg13_lv_nmos w=8u l=0.13u ng=2
XO10P out s10b o10 vdd sg13_lv_pmos w=16u l=0.13u ng=4
* 40 kohm, 9 uA: the read level at or under 0.89 V (R26); Cf 0.347 pF from its own loop (design note "The
* 40 kohm range: its Cf and the amplifier's unity gain")
XRF40 o40 iin vss rppd w=1u l=155.2u b=0
XCF40 o40 iin cap_cmim w=15.15u l=15.15u
XQ40N q s40  o40 vss sg13_lv_nmos w=40u l=0.13u ng=8
XQ40P q s40b o40 vdd sg13_lv_pmos w=80u l=0.13u ng=16
XO40N out s40  o40 vss sg13_lv_nmos w=8u l=0.13u ng=2
XO40P out s40b o40 vdd sg13_lv_pmos w=16u l=0.13u ng=4
.ends reetia_fb
