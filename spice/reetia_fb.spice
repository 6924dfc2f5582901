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
* carries only the load's current. An unselected branch's o rests at iin's level through its Rf. Each Rf is drawn as
* equal rppd segments in series, one length a range, whose total with every segment's two heads is the single device's.
* Each Cf is drawn net of the drawn network's own feedback capacitance, the off branches' switches coupling q to iin
* (design note "The drawn network's feedback capacitance").
* The switches' fingers are wide (10 um, 8 um in the load switches): the extraction keeps each finger as a device in
* the whole circuit's benches.
* 20 kohm, 20 uA: rppd 4 x 19.195 um in series, 20.006 kohm at typ; Cf 0.452 pF, 17.3 um square at 1.51 fF/um2,
* between the phase margin at fast_hot and the settling at slow_hot (design note "Cf between phase margin and settling")
XRF20A o20   rf20a vss rppd w=1u l=19.195u b=0
XRF20B rf20a rf20b vss rppd w=1u l=19.195u b=0
XRF20C rf20b rf20c vss rppd w=1u l=19.195u b=0
XRF20D rf20c iin   vss rppd w=1u l=19.195u b=0
XCF20 o20 iin cap_cmim w=17.3u l=17.3u
XQ20N q s20  o20 vss sg13_lv_nmos w=40u l=0.13u ng=4
XQ20P q s20b o20 vdd sg13_lv_pmos w=80u l=0.13u ng=8
XO20N out s20  o20 vss sg13_lv_nmos w=8u l=0.13u ng=1
XO20P out s20b o20 vdd sg13_lv_pmos w=16u l=0.13u ng=2
* 10 kohm, 40 uA: rppd 2 x 19.265 um, 10.039 kohm at typ; Cf 0.95 pF, Rf Cf as the 20 kohm's
XRF10A o10   rf10a vss rppd w=1u l=19.265u b=0
XRF10B rf10a iin   vss rppd w=1u l=19.265u b=0
XCF10 o10 iin cap_cmim w=25.08u l=25.08u
XQ10N q s10  o10 vss sg13_lv_nmos w=40u l=0.13u ng=4
XQ10P q s10b o10 vdd sg13_lv_pmos w=80u l=0.13u ng=8
XO10N out s10  o10 vss sg13_lv_nmos w=8u l=0.13u ng=1
XO10P out s10b o10 vdd sg13_lv_pmos w=16u l=0.13u ng=2
* 40 kohm, 9 uA: the read level at or under 0.89 V (R26); rppd 8 x 19.165 um, 39.951 kohm at typ; Cf 0.309 pF from
* its own loop (design note "The 40 kohm range: its Cf and the amplifier's unity gain")
XRF40A o40   rf40a vss rppd w=1u l=19.165u b=0
XRF40B rf40a rf40b vss rppd w=1u l=19.165u b=0
XRF40C rf40b rf40c vss rppd w=1u l=19.165u b=0
XRF40D rf40c rf40d vss rppd w=1u l=19.165u b=0
XRF40E rf40d rf40e vss rppd w=1u l=19.165u b=0
XRF40F rf40e rf40f vss rppd w=1u l=19.165u b=0
XRF40G rf40f rf40g vss rppd w=1u l=19.165u b=0
XRF40H rf40g iin   vss rppd w=1u l=19.165u b=0
XCF40 o40 iin cap_cmim w=14.3u l=14.3u
XQ40N q s40  o40 vss sg13_lv_nmos w=40u l=0.13u ng=4
XQ40P q s40b o40 vdd sg13_lv_pmos w=80u l=0.13u ng=8
XO40N out s40  o40 vss sg13_lv_nmos w=8u l=0.13u ng=1
XO40P out s40b o40 vdd sg13_lv_pmos w=16u l=0.13u ng=2
.ends reetia_fb
