// Self-checking band search against the behavioural VCO.
`timescale 1ns / 1fs

module search_tb;

  localparam logic [2:0] IDLE = 3'd0;    // state codes of the logic's enum
  localparam logic [2:0] DECIDE = 3'd4;
  localparam real SEARCH_LIMIT_NS = 100000.0; // three trials, each with its drain timed out

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [11:0] target = 12'd0;
  logic        vco_enable = 1'b1;
  logic [2:0]  band;
  logic        busy;
  logic        done;
  logic        fail;
  logic        vco_div;

  logic    counts_exact = 1'b1;
  realtime started_at = 0;
  string   trials = "";
  int      failures = 0;
  int      searches = 0;
  int      faults_caught = 0;
  int      listed_misses = 0;

  always #15.625 clk_ref = !clk_ref;

  bandsel_vco #(.START_NS(3.7)) vco (.enable(vco_enable), .band(band), .vco_div(vco_div));

  cavlo_bandsel dut (.*);

  // EXPECTED CODE
  function automatic int expected_code(input real target_mhz);
    for (int code = 0; code < 8; code++)
      if (vco.frequency_mhz[code] <= target_mhz)
        return code;
    return 7;
  endfunction

  // COUNT CHECK
  always @(dut.count_held)
    if (busy && counts_exact) begin
      if (dut.count_held != int'(vco.frequency_mhz[band])) begin
        $display("count %0d at code %0d, expected %.1f", dut.count_held, band, vco.frequency_mhz[band]);
        failures++;
      end
    end

  // TRIAL LOG AND OUTPUT RULES
  always @(negedge clk_ref) begin
    if (busy && dut.state == DECIDE)
      trials = {trials, $sformatf(" %03b:%0d", band, dut.count_held)};
    if (done && fail) begin
      $display("done and fail high together at %.3f us", $realtime / 1000.0);
      failures++;
    end
    if (busy && (done || fail)) begin
      $display("busy high with done or fail at %.3f us", $realtime / 1000.0);
      failures++;
    end
  end

  // SEARCH
  task automatic start_search(input int target_mhz);
    searches++;
    trials = "";

    @(posedge clk_ref);
    target <= 12'(target_mhz);
    start  <= 1'b1;
    @(posedge clk_ref);
    start  <= 1'b0;
    started_at = $realtime;
    @(negedge clk_ref);

    if (!busy || done || fail) begin
      $display("target %0d: busy %b, done %b and fail %b after start", target_mhz, busy, done, fail);
      failures++;
    end
  endtask

  task automatic wait_end;
    fork
      wait (done || fail);
      #200us;
    join_any
    disable fork;
  endtask

  task automatic search(input int target_mhz);
    int expected;
    expected = expected_code(target_mhz);

    start_search(target_mhz);
    wait_end();

    if (fail) begin
      $display("target %0d: fail, trials%s", target_mhz, trials);
      failures++;
    end else if (!done) begin
      $display("target %0d: no done", target_mhz);
      failures++;
    end else if (band !== 3'(expected)) begin
      $display("target %0d: code %0d, expected %0d", target_mhz, band, expected);
      failures++;
    end
  endtask

  // FAULTY CLOCK OUTCOME
  // A fault must end the search with fail inside the limit. A listed case
  // that ends with done is a known miss of the three checks, counted apart.
  task automatic judge(input string name, input bit listed);
    real took_us;
    took_us = ($realtime - started_at) / 1000.0;

    if (fail && !done && !busy && took_us <= SEARCH_LIMIT_NS / 1000.0) begin
      $display("%s: fail after %.2f us, trials%s", name, took_us, trials);
      faults_caught++;
    end else if (done && listed) begin
      $display("%s: listed miss, done on code %03b after %.2f us, trials%s", name, band, took_us, trials);
      listed_misses++;
    end else begin
      $display("%s: busy %b, done %b and fail %b after %.2f us, trials%s",
               name, busy, done, fail, took_us, trials);
      failures++;
    end
    counts_exact = 1'b1;
  endtask

  task automatic clock_stopped_before_start;
    counts_exact = 1'b0;
    vco_enable = 1'b0;
    #1us;
    start_search(2440);
    wait_end();
    judge("clock stopped before start", 1'b0);
    vco_enable = 1'b1;
  endtask

  task automatic clock_stopped_in_window;
    counts_exact = 1'b0;
    start_search(2440);
    repeat (2) @(posedge dut.request);
    #10us vco_enable = 1'b0;
    wait_end();
    judge("clock stopped inside the second window", 1'b0);
    vco_enable = 1'b1;
  endtask

  task automatic clock_stopped_after_request;
    counts_exact = 1'b0;
    start_search(2440);
    repeat (3) @(negedge dut.request);
    #1ns vco_enable = 1'b0;
    wait_end();
    judge("clock stopped 1 ns after the third request falls", 1'b0);
    vco_enable = 1'b1;
  endtask

  task automatic divide_by_16;
    counts_exact = 1'b0;
    vco.divide_by = 16;
    start_search(2440);
    wait_end();
    judge("divider at divide-by-16", 1'b0);
    vco.divide_by = 32;
  endtask

  // Each dropped-edge case keeps its divider fault for the whole search
  task automatic edges_dropped(input string name, input bit listed,
                               input int every, input int per_mille, input real above_mhz);
    counts_exact = 1'b0;
    vco.drop_every = every;
    vco.drop_per_mille = per_mille;
    vco.drop_above_mhz = above_mhz;
    start_search(2440);
    wait_end();
    judge(name, listed);
    vco.drop_every = 0;
    vco.drop_per_mille = 0;
  endtask

  // A reset inside the second window must leave the logic idle
  task automatic reset_during_search;
    start_search(2440);
    repeat (2) @(posedge dut.request);
    #10us rst_n = 1'b0;
    #300 rst_n = 1'b1;
    #500;
    if (busy || done || fail || dut.state != IDLE || dut.request) begin
      $display("reset during a search: busy %b, done %b, fail %b, state %0d, request %b",
               busy, done, fail, dut.state, dut.request);
      failures++;
    end else begin
      $display("reset during a search: idle with busy, done and fail low");
    end
  endtask

  initial begin
    #20 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #200;

    // EVERY CODE AT ITS BOUNDARY
    for (int code = 0; code < 8; code++) begin
      search(int'(vco.frequency_mhz[code]));
      search(int'(vco.frequency_mhz[code]) - 1);
    end

    // BEYOND THE TABLE
    search(2000);
    search(3000);

    // STOPPED CLOCK
    // Each fault is followed by a search with a good clock, which must clear fail.
    clock_stopped_before_start();
    search(2440);
    clock_stopped_in_window();
    search(2440);
    clock_stopped_after_request();
    search(2440);

    // WRONG DIVISION
    divide_by_16();
    search(2440);

    // DROPPED EDGES
    // A divider that misses 5% of the VCO's edges reads every band 5% low. One
    // that runs out of speed above 2450 MHz misses them in the upper bands only.
    edges_dropped("every 20th edge dropped", 1'b1, 20, 0, 0.0);
    search(2440);
    edges_dropped("5% of edges dropped at random", 1'b1, 0, 50, 0.0);
    search(2440);
    edges_dropped("5% of edges dropped above 2450 MHz", 1'b0, 0, 50, 2450.0);
    search(2440);

    // RESET
    reset_during_search();
    search(2440);

    $display("searches = %0d", searches);
    $display("faults_caught = %0d", faults_caught);
    $display("listed_misses = %0d", listed_misses);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
