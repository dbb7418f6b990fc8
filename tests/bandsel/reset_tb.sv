// Reset test that counts unknown outputs through reset and searches.
`timescale 1ns / 1fs

module reset_tb;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [11:0] target = 12'd2440;
  logic        vco_enable = 1'b0;
  logic [2:0]  band;
  logic        busy;
  logic        done;
  logic        fail;
  logic        vco_div;

  logic checking = 1'b0;
  int   unknown_outputs = 0;
  int   samples = 0;
  int   searches_done = 0;
  int   searches_failed = 0;

  always #15.625 clk_ref = !clk_ref;

  bandsel_vco #(.START_NS(1.3)) vco (.enable(vco_enable), .band(band), .vco_div(vco_div));

  cavlo_bandsel dut (.*);

  // OUTPUT CHECK
  task automatic check_outputs;
    samples++;
    if ($isunknown(band)) unknown_outputs++;
    if ($isunknown(busy)) unknown_outputs++;
    if ($isunknown(done)) unknown_outputs++;
    if ($isunknown(fail)) unknown_outputs++;
  endtask

  always @(negedge clk_ref or band or busy or done or fail)
    if (checking)
      #1ps check_outputs();

  always @(posedge done)
    searches_done++;

  always @(posedge fail)
    searches_failed++;

  task automatic run_search;
    @(posedge clk_ref);
    start <= 1'b1;
    @(posedge clk_ref);
    start <= 1'b0;
    @(negedge clk_ref);
    fork
      wait (done || fail);
      #200us;
    join_any
    disable fork;
    #1us;
  endtask

  initial begin
    // Reset with the VCO stopped, as it is before the oscillator is enabled
    #20 rst_n = 1'b0;
    #1ps checking = 1'b1;
    #300 rst_n = 1'b1;
    #500 vco_enable = 1'b1;
    #500;
    run_search();

    // Reset in the middle of a search, with the VCO running
    @(posedge clk_ref);
    start <= 1'b1;
    @(posedge clk_ref);
    start <= 1'b0;
    #40us rst_n = 1'b0;
    #300 rst_n = 1'b1;
    #500;
    run_search();

    // VCO stopped inside the first window, which ends the search with fail
    fork
      run_search();
      #10us vco_enable = 1'b0;
    join
    vco_enable = 1'b1;
    #1us;
    run_search();

    $display("samples = %0d", samples);
    $display("searches_done = %0d", searches_done);
    $display("searches_failed = %0d", searches_failed);
    if (searches_done != 3 || searches_failed != 1)
      $display("error: %0d of 3 searches finished with done and %0d of 1 with fail",
               searches_done, searches_failed);
    else
      $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
