reetia supply: active supply current of the whole circuit, awake, at the idle and read levels
* Circuit: reetia (analog blocks and the sequencer through d_cosim, with its stand-in load of kit cells), vcm
* 0.4 V through 100 ohm as in the wake bench, clock
* running; reset, then en; the column steps 0 -> 20 uA 600 ns later. idd_ma is the higher of the mean vdd current
* over 100 ns windows at idle (awake, 400 to 500 ns) and read (1000 to 1100 ns); the 2 uA reference is counted
* (it flows from vdd through the bias diode). The stand-in load holds the sequencer's power-down state (its gated
* clock high), so the switching of its registers while awake is not in idd_ma: 7 flops at some 10 fF of clock load
* each, C V f = 70 fF x 1.2 V x 100 MHz, about 8 uA, under 1% of the figure (an estimate, not simulated).
.include ../spice/reetia.spice
.include ../spice/reetia_seq_load.spice
vdd vdd 0 {vdd}
vcm vcms 0 0.4
rvcm vcms vcm 100
iref ibias 0 2u
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 95n 0 95.1n {vdd})
ven en 0 pwl(0 0 205n 0 205.1n {vdd})
icol iin 0 pwl(0 0 805n 0 806n 20u)
ccol iin 0 1p
rcol iin 0 200k
cl out 0 1p
xdut vdd 0 iin out vcm ibias clk rst_n en ready reetia
* the sequencer's supply current in kit cells (d_cosim draws none), fed from vdd and clocked by clk
xseqload vdd 0 clk reetia_seq_load
* save only what the figures use (a run with every node is slow and large)
.save v(out) i(vdd)
.control
tran 0.5n 1100n
meas tran iidle avg i(vdd) from=400n to=500n
meas tran iread avg i(vdd) from=1000n to=1100n
let ii = -iidle*1000
let ir = -iread*1000
let idd = ii
if ir > ii
  let idd = ir
end
echo "idd_idle_ma = $&ii"
echo "idd_read_ma = $&ir"
echo "idd_ma = $&idd"
.endc
.end
