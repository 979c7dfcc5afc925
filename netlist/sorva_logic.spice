.subckt sorva_logic vdd vss trim_clk trim_mode pd ready dec trim0 trim1 trim2 trim3 trim4
+ code0 code1 code2 code3 code4 shift comp_clk comp_en trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_done

* input buffers
Xbuf_trim_clk  trim_clk_b  trim_clk  vdd vss sg13g2_buf_1
Xbuf_trim_mode trim_mode_b trim_mode vdd vss sg13g2_buf_1
Xbuf_pd        pd_b        pd        vdd vss sg13g2_buf_1
Xbuf_ready     ready_b     ready     vdd vss sg13g2_buf_1
Xbuf_dec       dec_b       dec       vdd vss sg13g2_buf_1
Xbuf_trim0     trim0_b     trim0     vdd vss sg13g2_buf_1
Xbuf_trim1     trim1_b     trim1     vdd vss sg13g2_buf_1
Xbuf_trim2     trim2_b     trim2     vdd vss sg13g2_buf_1
Xbuf_trim3     trim3_b     trim3     vdd vss sg13g2_buf_1
Xbuf_trim4     trim4_b     trim4     vdd vss sg13g2_buf_1

* input wire loads, about 20 um from each buffer to the logic
XCw_trim_clk_b  trim_clk_b  vss cparasitic c=2f
XCw_trim_mode_b trim_mode_b vss cparasitic c=2f
XCw_pd_b        pd_b        vss cparasitic c=2f
XCw_ready_b     ready_b     vss cparasitic c=2f
XCw_dec_b       dec_b       vss cparasitic c=2f
XCw_trim0_b     trim0_b     vss cparasitic c=2f
XCw_trim1_b     trim1_b     vss cparasitic c=2f
XCw_trim2_b     trim2_b     vss cparasitic c=2f
XCw_trim3_b     trim3_b     vss cparasitic c=2f
XCw_trim4_b     trim4_b     vss cparasitic c=2f

* logic
Ain [trim_clk_b trim_mode_b pd_b ready_b dec_b trim4_b trim3_b trim2_b trim1_b trim0_b]
+ [trim_clk_d trim_mode_d pd_d ready_d dec_d trim4_d trim3_d trim2_d trim1_d trim0_d] sorva_logic_in
Atrim [trim_clk_d trim_mode_d pd_d ready_d dec_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [code4_d code3_d code2_d code1_d code0_d shift_d comp_clk_d comp_en_d
+ trim_q4_d trim_q3_d trim_q2_d trim_q1_d trim_q0_d trim_done_d] sorva_logic_trim
Aout [code4_d code3_d code2_d code1_d code0_d shift_d comp_clk_d comp_en_d
+ trim_q4_d trim_q3_d trim_q2_d trim_q1_d trim_q0_d trim_done_d]
+ [code4_a code3_a code2_a code1_a code0_a shift_a comp_clk_a comp_en_a
+ trim_q4_a trim_q3_a trim_q2_a trim_q1_a trim_q0_a trim_done_a] sorva_logic_out

* bridge and gate delays
* Set near one kit gate delay instead of the 1 ns defaults. The threshold sits at mid-supply with no
* band, so the buffered inputs never reach the logic as unknown.
* ngspice lowers sim_args, so the compiled path must stay lower case. Outputs that change in the
* first time step (the reset value of trim_q4) arrive at its end, and d_cosim warns of an impossible
* delay there. The warning is harmless.
.model sorva_logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model sorva_logic_trim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sorva_trim.vvp"] delay=100p
.model sorva_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* output wire loads, about 20 um from the logic to each buffer
XCw_code0_a     code0_a     vss cparasitic c=2f
XCw_code1_a     code1_a     vss cparasitic c=2f
XCw_code2_a     code2_a     vss cparasitic c=2f
XCw_code3_a     code3_a     vss cparasitic c=2f
XCw_code4_a     code4_a     vss cparasitic c=2f
XCw_shift_a     shift_a     vss cparasitic c=2f
XCw_comp_clk_a  comp_clk_a  vss cparasitic c=2f
XCw_comp_en_a   comp_en_a   vss cparasitic c=2f
XCw_trim_q0_a   trim_q0_a   vss cparasitic c=2f
XCw_trim_q1_a   trim_q1_a   vss cparasitic c=2f
XCw_trim_q2_a   trim_q2_a   vss cparasitic c=2f
XCw_trim_q3_a   trim_q3_a   vss cparasitic c=2f
XCw_trim_q4_a   trim_q4_a   vss cparasitic c=2f
XCw_trim_done_a trim_done_a vss cparasitic c=2f

* output buffers
Xbuf_code0     code0     code0_a     vdd vss sg13g2_buf_1
Xbuf_code1     code1     code1_a     vdd vss sg13g2_buf_1
Xbuf_code2     code2     code2_a     vdd vss sg13g2_buf_1
Xbuf_code3     code3     code3_a     vdd vss sg13g2_buf_1
Xbuf_code4     code4     code4_a     vdd vss sg13g2_buf_1
Xbuf_shift     shift     shift_a     vdd vss sg13g2_buf_1
Xbuf_comp_clk  comp_clk  comp_clk_a  vdd vss sg13g2_buf_1
Xbuf_comp_en   comp_en   comp_en_a   vdd vss sg13g2_buf_1
Xbuf_trim_q0   trim_q0   trim_q0_a   vdd vss sg13g2_buf_1
Xbuf_trim_q1   trim_q1   trim_q1_a   vdd vss sg13g2_buf_1
Xbuf_trim_q2   trim_q2   trim_q2_a   vdd vss sg13g2_buf_1
Xbuf_trim_q3   trim_q3   trim_q3_a   vdd vss sg13g2_buf_1
Xbuf_trim_q4   trim_q4   trim_q4_a   vdd vss sg13g2_buf_1
Xbuf_trim_done trim_done trim_done_a vdd vss sg13g2_buf_1

.ends sorva_logic
