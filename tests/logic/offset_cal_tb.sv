`timescale 1ns / 1ps

module offset_cal_tb;

  localparam real PERIOD = 4.0;
  localparam int READY_EDGE = 26;
  localparam int TRIALS = 6;

  // dac bit weights in units, bit 0 first, with code 32 at zero current
  localparam int MIDSCALE_UNITS = 20;
  int weights [6] = '{1, 2, 3, 6, 11, 20};

  logic clk = 1'b0;
  logic clk_run = 1'b1;
  logic rst_n;
  logic en;
  logic cal_req = 1'b0;
  logic cmp = 1'b0;
  wire pwr_en, fc, cmp_clk, half, ready;
  wire [5:0] code;

  string view = "";
  int passed = 0;
  int failed = 0;
  int listed = 0;
  int unknown = 0;
  bit check_unknown = 1'b0;

  // analog path in units of the dac, decided at the comparator clock
  real offset = 0.0;
  real residual;

  // comparator error injected at one trial of a search
  int error_trial = 0;
  real error_units = 0.0;

  // comparator clock edges, one every two cycles in a search
  int search_edges = 0;
  int stray_edges = 0;
  int uneven_edges = 0;
  realtime last_edge = 0.0;

  offset_cal dut (.*);

  always #(PERIOD / 2) if (clk_run) clk = ~clk;

  function automatic real dac_units(input logic [5:0] value);
    real sum = -MIDSCALE_UNITS;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (value[bit_index] === 1'b1) sum += weights[bit_index];
    return sum;
  endfunction

  always @(posedge cmp_clk) begin
    if (search_edges > 0 && ($realtime - last_edge > 2 * PERIOD + 0.01 || $realtime - last_edge < 2 * PERIOD - 0.01))
      uneven_edges++;
    last_edge = $realtime;
    search_edges++;
    if (ready !== 1'b0 || en !== 1'b1) stray_edges++;
    cmp <= #2 (offset + dac_units(code) - 0.5 * half + (search_edges == error_trial ? error_units : 0.0) > 0.0);
  end

  // a search starts, or restarts, at code 32 with half high and ahead of its first comparator clock
  always @(posedge clk) begin
    #0.1;
    if (half === 1'b1 && code === 6'd32 && cmp_clk === 1'b0) search_edges = 0;
  end

  always @(clk or pwr_en or fc or cmp_clk or half or code or ready)
    if (check_unknown && (^{pwr_en, fc, cmp_clk, half, code, ready}) === 1'bx) unknown++;

  // a listed case is one the design is known to miss; it is printed and counted apart
  task automatic report(input string name, input bit ok, input string detail, input bit known = 1'b0);
    if (ok) passed++;
    else if (known) listed++;
    else failed++;
    $display("%s  %-48s %s", ok ? "pass" : known ? "miss" : "FAIL", name, detail);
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

  function automatic bit within_half_step(input real value);
    return value <= 0.5 && value > -0.5;
  endfunction

  // runs a wake search and checks the code, the residual, the ready edge and the comparator clock.
  // A case with miss set expects the residual outside half a step.
  task automatic wake_case(input string name, input real value, input int expected, input bit miss = 1'b0,
                           input int request_edge = -1, input int trial = 0, input real error = 0.0,
                           input bit known = 1'b0);
    realtime start;
    int edges = 0;
    int trial_edges;
    int stray_before;
    int uneven_before;
    bit early = 1'b0;
    power_down();
    offset = value;
    error_trial = trial;
    error_units = error;
    stray_before = stray_edges;
    uneven_before = uneven_edges;
    wake_at_edge(start);
    fork
      if (request_edge >= 0) pulse_cal_req_at(request_edge);
      while (!ready && edges < 40) begin
        @(posedge clk);
        edges++;
        #0.1 if (ready && edges != READY_EDGE) early = 1'b1;
      end
    join
    trial_edges = search_edges;
    repeat (10) @(posedge clk);
    #1 residual = offset + dac_units(code);
    error_trial = 0;
    report(name, ready && !early && edges == READY_EDGE && code === 6'(expected)
           && within_half_step(residual) != miss && trial_edges == TRIALS && stray_edges == stray_before
           && uneven_edges == uneven_before && !half && !cmp_clk && !fc && pwr_en,
           $sformatf("offset %6.2f code %2d residual %5.2f ready at edge %0d, %0d comparator clocks, %0d stray",
                     value, code, residual, edges, trial_edges, stray_edges - stray_before), known);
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
    wake_case($sformatf("wake after %0.0f ns en pulse", width), 3.3, 24);
    report($sformatf("en pulse %0.0f ns", width), off_after, "outputs stay at their power-down values");
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 8);
    if ($value$plusargs("view=%s", view) && view != "") view = {view, "_"};

    // reset is asserted by an edge, since initialised variables make no event
    #1 rst_n = 1'b0;
    en = 1'b0;
    #2 rst_n = 1'b1;
    #10 check_unknown = 1'b1;

    // reset
    report("outputs after reset", all_off() && !$isunknown(code), "every output 0 with en low");

    // trims; the dac reaches -20 to +23 units, so an offset outside -23.5 to +20.5 ends at an end code
    wake_case("offset -0.4 step", -0.4, 32);
    wake_case("offset +31 steps, beyond the range, code 0", 31.0, 0, 1'b1);
    wake_case("offset -31 steps, beyond the range, code 63", -31.0, 63, 1'b1);
    wake_case("offset 0", 0.0, 32);
    wake_case("offset +7.8 steps", 7.8, 17);
    wake_case("offset +20.4 steps, top of the range", 20.4, 0);
    wake_case("offset +20.6 steps, beyond the range, code 0", 20.6, 0, 1'b1);
    wake_case("offset -23.4 steps, bottom of the range", -23.4, 63);
    wake_case("offset -23.6 steps, beyond the range, code 63", -23.6, 63, 1'b1);

    // a trial bit dropped while the output was below zero by up to the
    // redundancy left after the trial (4, 2 and 1 units) is made up later
    wake_case("trial 1 reads 3.9 low as high", -3.4, 31, 1'b0, -1, 1, 4.0);
    wake_case("trial 2 reads 1.9 low as high, bit 5 kept", -12.4, 47, 1'b0, -1, 2, 2.0);
    wake_case("trial 2 reads 0.9 low as high, bit 5 dropped", 8.6, 14, 1'b0, -1, 2, 2.0);
    wake_case("trial 3 reads 0.9 low as high", -17.4, 55, 1'b0, -1, 3, 1.0);

    // beyond the redundancy the search misses
    wake_case("trial 1 reads 4.9 low as high, misses", -4.4, 31, 1'b1, -1, 1, 5.0);
    wake_case("trial 2 reads 2.9 low as high, misses", -13.4, 47, 1'b1, -1, 2, 3.0);

    // a trial bit kept while the output was above zero is never made up, since
    // later trials only add current. the case asks for the code a correct
    // decision reaches and stays in as a listed miss.
    wake_case("trial 1 reads 0.4 high as low", 0.9, 26, 1'b0, -1, 1, -1.0, 1'b1);

    // cal_req during the wake is ignored
    wake_case("cal_req at edge 3", -5.6, 40, 1'b0, 3);
    wake_case("cal_req at edge 16", -5.6, 40, 1'b0, 16);
    wake_case("cal_req at edge 19", -5.6, 40, 1'b0, 19);

    // cal_req after the wake repeats the search, a second one restarts it
    begin : restart
      int edges;
      int trial_edges;
      int stray_before;
      bit low_seen;
      edges = 0;
      low_seen = 1'b0;
      offset = 12.2;
      stray_before = stray_edges;
      pulse_cal_req_at(2);
      repeat (6) @(posedge clk);
      pulse_cal_req_at(0);
      while (edges < 40) begin
        @(posedge clk);
        edges++;
        #0.1 if (!ready) low_seen = 1'b1;
        if (ready) break;
      end
      trial_edges = search_edges;
      repeat (4) @(posedge clk);
      #1 residual = offset + dac_units(code);
      report("cal_req restart", low_seen && ready && code === 6'd10 && within_half_step(residual)
             && trial_edges == TRIALS && stray_edges == stray_before,
             $sformatf("offset %6.2f code %2d residual %5.2f, %0d comparator clocks after the restart, %0d stray",
                       offset, code, residual, trial_edges, stray_edges - stray_before));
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

    // the comparator clock stays still in a long power-down and a long wait after ready
    begin : idle
      int stray_before;
      stray_before = stray_edges;
      repeat (40) @(posedge clk);
      wake_case("offset -9.1 steps", -9.1, 44);
      repeat (80) @(posedge clk);
      report("comparator clock idle and even", stray_edges == 0 && uneven_edges == 0,
             $sformatf("%0d rising edges with ready high or en low, %0d of them in the long waits, %0d uneven",
                       stray_edges, stray_edges - stray_before, uneven_edges));
    end

    power_down();
    report("no unknown output", unknown == 0, $sformatf("%0d unknown samples after reset", unknown));

    $display("%sfailures = %0d", view, failed);
    $display("%sunknown_outputs = %0d", view, unknown);
    $display("%slisted_misses = %0d", view, listed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #40000;
    $fatal(1, "bench timed out");
  end

endmodule
