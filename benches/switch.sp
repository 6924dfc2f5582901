reetia switch: the loop switch of the selected range over the output levels
* Circuit: reetia_fb alone, its iin held at vcm's 0.4 V and its loop-switch side q swept from 0.42 to 0.90 V at DC,
* so that the branch's own Rf carries the current; the switch's resistance is (v(q) - v(o)) / i(q).
* Figures: r_loop_max_ohm over the levels, r_loop_read_ohm at 0.89 V (the read level at 1.08 V).
.include ../spice/reetia_fb.spice
.include range.inc
vdd vdd 0 {vdd}
vcm iin 0 0.4
vq q 0 0.42
xfb vdd 0 iin q out range0 range1 cca reetia_fb
* the selected branch's node: o20, o10 or o40
.control
dc vq 0.42 0.9 0.01
let o = v(xfb.o20)
if v(range0)[0] > 0.5
  let o = v(xfb.o10)
end
if v(range1)[0] > 0.5
  let o = v(xfb.o40)
end
let r = (v(q) - o)/(-i(vq))
let rmax = vecmax(r)
meas dc rread find r at=0.89
echo "r_loop_max_ohm = $&rmax"
echo "r_loop_read_ohm = $&rread"
.endc
.end
