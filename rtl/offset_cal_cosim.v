// one input and one output vector, since vlnggen reorders scalar ports. d_cosim
// takes the bits most significant first. plain verilog, because vlnggen names
// the library after a .v file only.
module offset_cal_cosim (
  input  wire [4:0]  din,
  output wire [10:0] dout
);

  wire pwr_en, fc, cmp_clk, half, ready;
  wire [5:0] code;

  offset_cal core (
    .clk(din[0]),
    .en(din[1]),
    .rst_n(din[2]),
    .cal_req(din[3]),
    .cmp(din[4]),
    .pwr_en(pwr_en),
    .fc(fc),
    .cmp_clk(cmp_clk),
    .half(half),
    .code(code),
    .ready(ready)
  );

  assign dout = {ready, code, half, cmp_clk, fc, pwr_en};

endmodule
