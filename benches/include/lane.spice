* one lane: tia_core, the calibration logic in d_cosim, and the kit cells between them
.subckt lane in outp outn iref clk_pad en_pad rst_pad req_pad ready code0 code1 code2 code3 code4 code5 avdd dvdd vss

* input cells and the clock gate
xbclk clk_d clk_pad dvdd vss sg13g2_buf_1
xben en_d en_pad dvdd vss sg13g2_buf_1
xbrst rst_d rst_pad dvdd vss sg13g2_buf_1
xbreq req_d req_pad dvdd vss sg13g2_buf_1
xgate gclk clk_d en_d dvdd vss sg13g2_lgcp_1

* logic
atolog [cmp_d req_d rst_d en_d gclk] [cmp_b req_b rst_b en_b clk_b] tologic
.model tologic adc_bridge in_low={0.4*dvdd} in_high={0.6*dvdd} rise_delay=10p fall_delay=10p
acal [cmp_b req_b rst_b en_b clk_b] [ready_b c5_b c4_b c3_b c2_b c1_b c0_b half_b cmpclk_b fc_b pwren_b] offset_cal
.model offset_cal d_cosim simulation="$ROOT/build/cosim/offset_cal_cosim.so" delay=200p
afromlog [ready_b c5_b c4_b c3_b c2_b c1_b c0_b half_b cmpclk_b fc_b pwren_b]
+ [ready_o c5_o c4_o c3_o c2_o c1_o c0_o half_o cmpclk_o fc_o pwren_o] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} input_load=1f t_rise=50p t_fall=50p

* output cells
xbready ready ready_o dvdd vss sg13g2_buf_1
xbpwr pwr_en pwren_o dvdd vss sg13g2_buf_1
xbfc fc fc_o dvdd vss sg13g2_buf_1
xbcmpclk cmp_clk cmpclk_o dvdd vss sg13g2_buf_1
xbhalf half half_o dvdd vss sg13g2_buf_1
xbc0 code0 c0_o dvdd vss sg13g2_buf_1
xbc1 code1 c1_o dvdd vss sg13g2_buf_1
xbc2 code2 c2_o dvdd vss sg13g2_buf_1
xbc3 code3 c3_o dvdd vss sg13g2_buf_1
xbc4 code4 c4_o dvdd vss sg13g2_buf_1
xbc5 code5 c5_o dvdd vss sg13g2_buf_1
xbcmp cmp_d cmp dvdd vss sg13g2_buf_1

xdut in outp outn iref pwr_en fc cmp_clk half code0 code1 code2 code3 code4 code5 cmp avdd dvdd vss tia_core
.ends lane
