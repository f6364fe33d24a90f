module offset_cal (clk, rst_n, en, cal_req, cmp, pwr_en, fc, cmp_clk, half, ready, code);
 input clk;
 sg13g2_inv_1 _000_ (.A(clk), .Y(
endmodule
