* one lane: tia_core, the routed calibration logic on the kit cells, and the kit cells between them
.include $ROOT/cells/offset_cal_logic.spice
.subckt lane_cells in outp outn iref clk_pad en_pad rst_pad req_pad ready code0 code1 code2 code3 code4 code5 avdd dvdd vss

* input cells and the clock gate
xbclk clk_d clk_pad dvdd vss sg13g2_buf_1
xben en_d en_pad dvdd vss sg13g2_buf_1
xbrst rst_d rst_pad dvdd vss sg13g2_buf_1
xbreq req_d req_pad dvdd vss sg13g2_buf_1
xgate gclk clk_d en_d dvdd vss sg13g2_lgcp_1

* logic
xcal gclk rst_d en_d req_d cmp_d pwren_o fc_o cmpclk_o half_o c0_o c1_o c2_o c3_o c4_o c5_o ready_o dvdd vss offset_cal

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
.ends lane_cells
