* reetia_pair: two columns on one bias block and park
* Pins: vdd vss iin0 out0 iin1 out1 vcm vpc ibias clk rst_n en0 en1 ready0 ready1 range00 range10 range01 range11
*   each column k has its own column node iink, output outk, en enk, ready readyk and range pins range0k, range1k;
*   vcm, vpc, ibias, clk and rst_n are shared, as in the array (the architecture, four-column array).
* Floorplan: column 0 where reetia_analog has it (x 69.0 to 242.7 um), column 1 abutting on its right (242.7 to
* 416.4 um). The shared lines vbp, vpx, vcm and vpc run on along column 1: 174 um more at 0.12 fF/um each.
.include reetia_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt reetia_pair vdd vss iin0 out0 iin1 out1 vcm vpc ibias clk rst_n en0 en1 ready0 ready1
+ range00 range10 range01 range11
xbias vdd vss ibias vbp reetia_bias
xpark vdd vss vbp vpx reetia_park
xcol0 vdd vss iin0 out0 vcm vpc vbp vpx bias_en0 cc_en0 range00 range10 reetia_column
xcol1 vdd vss iin1 out1 vcm vpc vbp vpx bias_en1 cc_en1 range01 range11 reetia_column

* shared lines
* vbp, vpx: the park's right edge to column 0's tracks (39 and 43 um), then 174 um on to column 1's
cw_vbp    vbp     vss 26f
cw_vpx    vpx     vss 26f
* vcm, vpc: a line along both columns, 174 um (each column's tap is in reetia_column)
cw_vcm    vcm     vss 21f
cw_vpc    vpc     vss 21f
* ibias: pin to the bias diode, 5 um
cw_ibias  ibias   vss 1f

* both sequencers in one d_cosim instance (ngspice 45 runs one a deck); bridges as in reetia
aseq_in [clk rst_n en0 en1] [d_clk d_rst_n d_en0 d_en1] reetia_pair_adc
.model reetia_pair_adc adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
aseq [d_en1 d_en0 d_rst_n d_clk] [d_ready1 d_ready0 d_cc_en1 d_cc_en0 d_bias_en1 d_bias_en0] reetia_pair_seq
.model reetia_pair_seq d_cosim (simulation="$ROOT/build/cosim/reetia_seq2_cosim.so" delay=100p)
aseq_out [d_bias_en0 d_cc_en0 d_ready0 d_bias_en1 d_cc_en1 d_ready1]
+ [bias_en0_q cc_en0_q ready0_q bias_en1_q cc_en1_q ready1_q] reetia_pair_dac
.model reetia_pair_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* each output through the kit buffer that the flow puts on a port (design review R16)
xob_bias0 bias_en0 bias_en0_q vdd vss sg13g2_buf_1
xob_cc0   cc_en0   cc_en0_q   vdd vss sg13g2_buf_1
xob_rdy0  ready0   ready0_q   vdd vss sg13g2_buf_1
xob_bias1 bias_en1 bias_en1_q vdd vss sg13g2_buf_1
xob_cc1   cc_en1   cc_en1_q   vdd vss sg13g2_buf_1
xob_rdy1  ready1   ready1_q   vdd vss sg13g2_buf_1
.ends reetia_pair
