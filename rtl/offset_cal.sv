module offset_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cal_req,
  input  logic       cmp,
  output logic       pwr_en,
  output logic       fc,
  output logic       cmp_clk,
  output logic       half,
  output logic [5:0] code,
  output logic       ready
);

  localparam int FC_END = 7;
  localparam int SEARCH_START = 11;

  logic arst_n;
  logic gclk;
  logic [1:0] release_sync;
  logic run_n;

  // en low resets everything at once, with or without a clock
  assign arst_n = rst_n & en;

  offset_cal_clock_gate gate (.clk(clk), .en(en), .gclk(gclk));

  // reset release
  always_ff @(posedge gclk or negedge arst_n)
    if (!arst_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};

  assign run_n = release_sync[1];

  // wake wait
  logic [3:0] count;
  logic fc_end;
  logic waiting;
  logic woke;

  // the code register rests at mid-scale and is gated by run_n, so code reads 0
  // in power-down and 32 from the same edge as pwr_en
  logic [5:0] code_q;
  logic [5:0] trial;
  logic compared;
  logic searching;

  logic [2:0] request_sync;
  logic request;

  always_ff @(posedge gclk or negedge run_n)
    if (!run_n) request_sync <= 3'b000;
    else request_sync <= {request_sync[1:0], cal_req};

  assign request = request_sync[1] & ~request_sync[2] & woke;

  always_ff @(posedge gclk or negedge run_n)
    if (!run_n) begin
      count <= '0;
      fc_end <= 1'b0;
      waiting <= 1'b1;
      woke <= 1'b0;
      trial <= '0;
      compared <= 1'b0;
      searching <= 1'b0;
      cmp_clk <= 1'b0;
      half <= 1'b0;
      ready <= 1'b0;
    end else if ((waiting && count == 4'(SEARCH_START)) || request) begin
      waiting <= 1'b0;
      trial <= 6'b100000;
      compared <= 1'b0;
      searching <= 1'b1;
      cmp_clk <= 1'b0;
      half <= 1'b1;
      ready <= 1'b0;
    end else if (waiting) begin
      count <= count + 4'd1;
      if (count == 4'(FC_END)) fc_end <= 1'b1;
    end else if (searching && !compared) begin
      cmp_clk <= 1'b1;
      compared <= 1'b1;
    end else if (searching) begin
      cmp_clk <= 1'b0;
      compared <= 1'b0;
      trial <= trial >> 1;
      if (trial[0]) begin
        searching <= 1'b0;
        half <= 1'b0;
        ready <= 1'b1;
        woke <= 1'b1;
      end
    end

  // code register
  // every term but cmp is settled a cycle ahead, so cmp passes a single gate on
  // its way to the flops and the comparator keeps most of its 4 ns. q = 1 means
  // the output is too positive, so the trial bit is dropped.
  logic start;
  logic deciding;
  logic [5:0] code_keep;
  logic [5:0] drop;

  assign start = (waiting && count == 4'(SEARCH_START)) || request;
  assign deciding = !start && !waiting && searching && compared;
  assign code_keep = start ? 6'd32 : deciding ? code_q | (trial >> 1) : code_q;
  assign drop = deciding ? trial : 6'd0;

  logic [5:0] code_next;

  // synthesis would merge these into a tree of three gates on cmp, so each bit's
  // gate is the kit cell itself
`ifdef SYNTHESIS
  for (genvar index = 0; index < 6; index++) begin : decide
    sg13g2_a21oi_1 gate (.Y(code_next[index]), .A1(drop[index]), .A2(cmp), .B1(~code_keep[index]));
  end
`else
  assign code_next = code_keep & ~(drop & {6{cmp}});
`endif

  always_ff @(posedge gclk or negedge run_n)
    if (!run_n) code_q <= 6'd32;
    else code_q <= code_next;

  // outputs
  assign pwr_en = run_n;
  assign fc = run_n & ~fc_end;
  assign code = code_q & {6{run_n}};

endmodule

module offset_cal_clock_gate (
  input  logic clk,
  input  logic en,
  output logic gclk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 icg (.GCLK(gclk), .CLK(clk), .GATE(en));
`else
  // latch and gate of sg13g2_lgcp_1
  logic enable;

  always_latch
    if (!clk) enable = en;

  assign gclk = clk & enable;
`endif

endmodule
