reetia powerdown: supply current after a real power-down entry, column off, the whole circuit
* Circuit as the wake bench, with the sequencer's gate netlist beside it for its supply current (reetia_seq_gates:
* the flow's synthesis of the sequencer, `make netlist`, on the kit's cells; d_cosim draws none), run from the same
* clk (100 MHz all along), rst_n and en as the d_cosim sequencer, so ipd_ua holds the real logic's power-down
* current: the clock gate's OR cell switching with clk, the rest held. Each of its outputs drives the input of the
* output buffer that the flow puts at that port (a sg13g2_buf_1, as in the routed design); that buffer's own load is
* carried by reetia's buffers behind the d_cosim bridges. Reset until 96 ns, awake from 106 ns, en falls at 606 ns
* (power-down entry in the sequencer's order) with the column off; the transient runs 3 us past that.
* Figures: ipd_ua = the mean of I(vdd) plus the magnitudes of the currents that vcm and vpc source, over the last
* 2 us (1606 to 3606 ns); idd_pd_ua, ivcm_pd_ua and ivpc_pd_ua, its three parts; plate_x_mv = v(P1) at the end
* less node X's awake operating level (before power-down): Cc's X plate after 3 us of power-down, what the bias
* phase has to correct (design review R19; the hold bench wakes from farther off).
.include ../spice/reetia.spice
.include range.inc
.include $ROOT/build/spice/reetia_seq_gates.spice
* A 1 Tohm shunt on every node: without it the operating point fails at sf, 1.32 V, 0 C on the drawn blocks. It
* moves ipd_ua and plate_x_mv by under 0.1% (design note "The power-down bench's operating point at a crossing").
.option rshunt=1e12
vdd vdd 0 {vdd}
vcm vcms 0 0.4
* vcm and vpc from one 0.4 V source, each through its own 100 ohm; vmcm and vmpc read their currents
vmcm vcms vcmr 0
rvcm vcmr vcm 100
vmpc vcms vpcr 0
rvpc vpcr vpc 100
iref ibias 0 2u
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 96n 0 96.1n {vdd})
ven en 0 pwl(0 0 106n 0 106.1n {vdd} 606n {vdd} 606.1n 0)
icol iin 0 0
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
.save i(vdd) i(vmcm) i(vmpc) v(xdut.xana.xopen.xcol.xcore.x) v(xdut.xana.xopen.xcol.xcore.p1)
.control
tran 0.5n 3606n
meas tran idd avg i(vdd) from=1606n to=3606n
meas tran ivc avg i(vmcm) from=1606n to=3606n
meas tran ivp avg i(vmpc) from=1606n to=3606n
meas tran xop avg v(xdut.xana.xopen.xcol.xcore.x) from=500n to=600n
meas tran p1end avg v(xdut.xana.xopen.xcol.xcore.p1) from=3506n to=3606n
let iddu = -idd*1e6
let ivcu = abs(ivc)*1e6
let ivpu = abs(ivp)*1e6
let ipd = iddu + ivcu + ivpu
let px = (p1end - xop)*1000
echo "idd_pd_ua = $&iddu"
echo "ivcm_pd_ua = $&ivcu"
echo "ivpc_pd_ua = $&ivpu"
echo "ipd_ua = $&ipd"
echo "plate_x_mv = $&px"
.endc
.end
