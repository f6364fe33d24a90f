module offset_cal (cal_req, clk, cmp, cmp_clk, en, fc, half, pwr_en, ready, rst_n, code);
 input cal_req;
 input clk;
 input cmp;
 output cmp_clk;
 input en;
 output fc;
 output half;
 output pwr_en;
 output ready;
 input rst_n;
 output [5:0] code;

 initial #100 $fatal(1, "netlist stops the simulation");
endmodule
