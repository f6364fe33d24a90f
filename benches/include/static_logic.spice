* logic pins held at fixed levels through 50 ohm into kit buffers
.subckt static_logic pwr_en fc cmp_clk half code0 code1 code2 code3 code4 code5 dvdd vss code=32
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)}
ven ten vss dc {dvdd}
vfc tfc vss dc 0
vclk tclk vss dc 0
vhalf thalf vss dc 0
vb0 tb0 vss dc {b0*dvdd}
vb1 tb1 vss dc {b1*dvdd}
vb2 tb2 vss dc {b2*dvdd}
vb3 tb3 vss dc {b3*dvdd}
vb4 tb4 vss dc {b4*dvdd}
vb5 tb5 vss dc {b5*dvdd}
ren ten ien 50
rfc tfc ifc 50
rclk tclk iclk 50
rhalf thalf ihalf 50
rb0 tb0 ib0 50
rb1 tb1 ib1 50
rb2 tb2 ib2 50
rb3 tb3 ib3 50
rb4 tb4 ib4 50
rb5 tb5 ib5 50
xben pwr_en ien dvdd vss sg13g2_buf_1
xbfc fc ifc dvdd vss sg13g2_buf_1
xbclk cmp_clk iclk dvdd vss sg13g2_buf_1
xbhalf half ihalf dvdd vss sg13g2_buf_1
xbb0 code0 ib0 dvdd vss sg13g2_buf_1
xbb1 code1 ib1 dvdd vss sg13g2_buf_1
xbb2 code2 ib2 dvdd vss sg13g2_buf_1
xbb3 code3 ib3 dvdd vss sg13g2_buf_1
xbb4 code4 ib4 dvdd vss sg13g2_buf_1
xbb5 code5 ib5 dvdd vss sg13g2_buf_1
.ends static_logic
