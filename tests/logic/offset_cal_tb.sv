`timescale 1ns / 1ps

module offset_cal_tb;

  localparam real PERIOD = 4.0;
  localparam int READY_EDGE = 26;

  logic clk = 1'b0;
  logic clk_run = 1'b1;
  logic rst_n;
  logic en;
  logic cal_req = 1'b0;
  logic cmp = 1'b0;
  wire pwr_en, fc, cmp_clk, half, ready;
  wire [5:0] code;

  int passed = 0;
  int failed = 0;
  int unknown = 0;
  bit check_unknown = 1'b0;

  // analog path in steps of the dac, decided at the comparator clock
  real offset = 0.0;
  real residual;

  offset_cal dut (.*);

  always #(PERIOD / 2) if (clk_run) clk = ~clk;

  always @(posedge cmp_clk) cmp <= #2 (offset + (code - 31.5 - 0.5 * half) > 0.0);

  always @(clk or pwr_en or fc or cmp_clk or half or code or ready)
    if (check_unknown && (^{pwr_en, fc, cmp_clk, half, code, ready}) === 1'bx) unknown++;

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else failed++;
    $display("%s  %-28s %s", ok ? "pass" : "FAIL", name, detail);
  endtask

  task automatic power_down();
    en = 1'b0;
    repeat (3) @(posedge clk);
    #1;
  endtask

  // en rises 1 ns after a clock edge, and edge k is the k-th one after that
  task automatic wake_at_edge(output realtime start);
    @(posedge clk);
    #1 en = 1'b1;
    start = $realtime;
  endtask

  task automatic pulse_cal_req_at(input int edge_index);
    repeat (edge_index) @(posedge clk);
    #0.5 cal_req = 1'b1;
    @(posedge clk);
    #0.5 cal_req = 1'b0;
  endtask

  function automatic bit all_off();
    return {pwr_en, fc, cmp_clk, half, code, ready} === '0;
  endfunction

  // runs a wake search with the given offset and checks the trim and the ready edge
  task automatic wake_case(input string name, input real value, input int request_edge = -1);
    realtime start;
    int edges = 0;
    bit early = 1'b0;
    power_down();
    offset = value;
    wake_at_edge(start);
    fork
      if (request_edge >= 0) pulse_cal_req_at(request_edge);
      while (!ready && edges < 40) begin
        @(posedge clk);
        edges++;
        #0.1 if (ready && edges != READY_EDGE) early = 1'b1;
      end
    join
    repeat (10) @(posedge clk);
    #1 residual = offset + (code - 31.5);
    report(name, ready && !early && edges == READY_EDGE && residual <= 0.5 && residual > -0.5
           && !half && !cmp_clk && !fc && pwr_en,
           $sformatf("offset %6.2f code %2d residual %5.2f ready at edge %0d", value, code, residual, edges));
  endtask

  task automatic en_pulse_case(input real width);
    realtime start;
    bit off_after;
    power_down();
    offset = 3.3;
    wake_at_edge(start);
    #(width) en = 1'b0;
    #0.1 off_after = all_off();
    repeat (8) @(posedge clk);
    #1 off_after &= all_off();
    wake_case($sformatf("wake after %0.0f ns en pulse", width), 3.3);
    report($sformatf("en pulse %0.0f ns", width), off_after, "outputs stay at their power-down values");
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 8);
    // reset is asserted by an edge, since initialised variables make no event
    #1 rst_n = 1'b0;
    en = 1'b0;
    #2 rst_n = 1'b1;
    #10 check_unknown = 1'b1;

    // reset
    report("outputs after reset", all_off() && !$isunknown(code), "every output 0 with en low");

    // trims
    wake_case("offset -0.4 step", -0.4);
    wake_case("offset +31 steps", 31.0);
    wake_case("offset -31 steps", -31.0);
    wake_case("offset 0", 0.0);
    wake_case("offset +7.8 steps", 7.8);

    // cal_req during the wake is ignored
    wake_case("cal_req at edge 3", -5.6, 3);
    wake_case("cal_req at edge 16", -5.6, 16);
    wake_case("cal_req at edge 19", -5.6, 19);

    // cal_req after the wake repeats the search, a second one restarts it
    begin : restart
      int edges;
      bit low_seen;
      edges = 0;
      low_seen = 1'b0;
      offset = 12.2;
      pulse_cal_req_at(2);
      repeat (6) @(posedge clk);
      pulse_cal_req_at(0);
      while (edges < 40) begin
        @(posedge clk);
        edges++;
        #0.1 if (!ready) low_seen = 1'b1;
        if (ready) break;
      end
      repeat (4) @(posedge clk);
      #1 residual = offset + (code - 31.5);
      report("cal_req restart", low_seen && ready && residual <= 0.5 && residual > -0.5,
             $sformatf("offset %6.2f code %2d residual %5.2f", offset, code, residual));
    end

    // short en pulses
    en_pulse_case(1.0);
    en_pulse_case(5.0);
    en_pulse_case(9.0);

    // en falls while the clock is stopped in the middle of the search
    begin : stopped
      realtime start;
      bit off_now;
      power_down();
      offset = -9.1;
      wake_at_edge(start);
      repeat (19) @(posedge clk);
      #1 clk_run = 1'b0;
      #5 en = 1'b0;
      #0.1 off_now = all_off();
      report("en low, clock stopped", off_now,
             $sformatf("pwr_en %b fc %b cmp_clk %b half %b code %0d ready %b 0.1 ns after en fell",
                       pwr_en, fc, cmp_clk, half, code, ready));
      #10 clk_run = 1'b1;
    end

    power_down();
    report("no unknown output", unknown == 0, $sformatf("%0d unknown samples after reset", unknown));

    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #20000;
    $fatal(1, "bench timed out");
  end

endmodule
