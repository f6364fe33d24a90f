module offset_cal (cal_req,
    clk,
    cmp,
    cmp_clk,
    en,
    fc,
    half,
    pwr_en,
    ready,
    rst_n,
    VDD,
    VSS,
    code);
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
 inout VDD;
 inout VSS;
 output [5:0] code;

 wire _000_;
 wire \state[1] ;
 wire [1:0] bus;

 sg13g2_fill_1 FILLER_0_0 (.VDD(VDD),
    .VSS(VSS));
 // a comment between cells
 sg13g2_inv_1 _067_ (.Y(_000_),
    .A(\state[1] ),
    .VDD(VDD),
    .VSS(VSS));
 sg13g2_dfrbpq_1 \state[1]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(_000_) +,
    .Q(\state[1] ),
    .CLK(clk),
    .VDD(VDD),
    .VSS(VSS));
 sg13g2_inv_1 _068_ (.Y(code[3]),
    .A(bus[1]),
    .VDD(VDD),
    .VSS(VSS));
 sg13g2_inv_1 _069_ (.Y(bus[1]),
    .A(cmp));
endmodule
