`timescale 1ns / 1ps

module offset_cal_cases_tb;

  localparam real PERIOD = 4.0;
  localparam int EDGE_LIMIT = 40;

  logic clk = 1'b0;
  logic rst_n;
  logic en;
  logic cal_req = 1'b0;
  logic cmp = 1'b0;
  wire pwr_en, fc, cmp_clk, half, ready;
  wire [5:0] code;

  // analog path in steps of the dac, decided at the comparator clock
  real offset = 0.0;

  offset_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge cmp_clk) cmp <= #2 (offset + (code - 31.5 - 0.5 * half) > 0.0);

  initial begin
    string path;
    string line;
    int file;
    int index;
    int edges;
    real value;

    index = 0;
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    #1 rst_n = 1'b0;
    en = 1'b0;
    #2 rst_n = 1'b1;

    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      if ($sscanf(line, "%f", value) != 1) $fatal(1, "unparsed case line: %s", line);

      // power down, then wake with the new offset
      en = 1'b0;
      repeat (3) @(posedge clk);
      #1 offset = value;
      @(posedge clk);
      #1 en = 1'b1;
      edges = 0;
      while (ready !== 1'b1 && edges < EDGE_LIMIT) begin
        @(posedge clk);
        edges++;
        #0.1;
      end
      if (ready !== 1'b1) $fatal(1, "case %0d never became ready", index);
      repeat (2) @(posedge clk);
      #1 $display("case %0d offset %0.6f code %0d", index, value, code);
      index++;
    end
    $fclose(file);

    $display("cases = %0d", index);
    $finish;
  end

  initial begin
    #1000000;
    $fatal(1, "bench timed out");
  end

endmodule
