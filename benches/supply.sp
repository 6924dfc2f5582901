reetia supply: active supply current of the whole circuit, awake, at the idle and read levels
* Circuit: reetia (analog blocks and the sequencer through d_cosim), with the sequencer's gate netlist beside it for
* its supply current; vcm and vpc at 0.4 V, each through 100 ohm as in the wake bench, clock running; reset, then
* en; the column steps 0 -> 20 uA 300 ns later. idd_ma is the higher of the mean vdd current over 100 ns windows at
* idle (awake, 300 to 400 ns) and read (600 to 700 ns), with the magnitudes of what vcm and vpc source in the same
* windows; the 2 uA reference is counted (it flows from vdd through the bias diode).
* The gate netlist (reetia_seq_gates: the flow's synthesis of the sequencer, `make netlist`, on the kit's cells)
* runs from the same clk, rst_n and en as the d_cosim sequencer, which draws no current, so idd_ma holds the real
* logic's current awake: its registers clocked at 100 MHz through the clock gate. Each of its outputs drives the
* input of the output buffer that the flow puts at that port (a sg13g2_buf_1, as in the routed design); that
* buffer's own load, the core's switch drivers, is carried by reetia's buffers behind the d_cosim bridges. The
* routed design's clock tree (three sg13g2_buf_4 and a dummy load on the gated clock) and its input and hold buffers
* are not in the synthesised netlist: some 60 fF more switched at 100 MHz, about 7 uA awake (C V f, an estimate, not
* simulated).
.include ../spice/reetia.spice
.include range.inc
.include $ROOT/build/spice/reetia_seq_gates.spice
vdd vdd 0 {vdd}
vcm vcms 0 0.4
* vcm and vpc from one 0.4 V source, each through its own 100 ohm; vmcm and vmpc read their currents
vmcm vcms vcmr 0
rvcm vcmr vcm 100
vmpc vcms vpcr 0
rvpc vpcr vpc 100
iref ibias 0 2u
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 95n 0 95.1n {vdd})
ven en 0 pwl(0 0 106n 0 106.1n {vdd})
icol iin 0 pwl(0 0 405n 0 406n 20u)
ccol iin 0 1p
rcol iin 0 200k
cl out 0 1p
xdut vdd 0 iin out vcm vpc ibias clk rst_n en ready range0 range1 reetia
* the sequencer's gate netlist, fed from vdd, on the bench's clk, rst_n and en; its outputs into the flow's buffers
xseqgates vdd 0 clk rst_n en g_bias_en g_cc_en g_ready reetia_seq_gates
xgob_bias g_bias_en_o g_bias_en vdd 0 sg13g2_buf_1
xgob_cc   g_cc_en_o   g_cc_en   vdd 0 sg13g2_buf_1
xgob_rdy  g_ready_o   g_ready   vdd 0 sg13g2_buf_1
* save only what the figures use (a run with every node is slow and large)
.save v(out) i(vdd) i(vmcm) i(vmpc)
.control
tran 0.5n 700n
meas tran iidle avg i(vdd) from=300n to=400n
meas tran iread avg i(vdd) from=600n to=700n
meas tran cidle avg i(vmcm) from=300n to=400n
meas tran cread avg i(vmcm) from=600n to=700n
meas tran pidle avg i(vmpc) from=300n to=400n
meas tran pread avg i(vmpc) from=600n to=700n
let ii = -iidle*1000 + abs(cidle)*1000 + abs(pidle)*1000
let ir = -iread*1000 + abs(cread)*1000 + abs(pread)*1000
let idd = ii
if ir > ii
  let idd = ir
end
echo "idd_idle_ma = $&ii"
echo "idd_read_ma = $&ir"
echo "idd_ma = $&idd"
.endc
.end
