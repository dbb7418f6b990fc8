// Channel sequencer around the band search, for ngspice through d_cosim.
`timescale 1ns / 1ps

// d_cosim maps the first node of a vector onto its most significant bit
module bandsel_cosim #(
  parameter int FIRST_MHZ = 2402,
  parameter int LAST_MHZ = 2480,
  parameter int STEP_MHZ = 2
) (
  input  logic       vco_div,
  output logic [3:0] outputs  // finished, band
);

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [11:0] target = 12'd0;
  logic [2:0]  band;
  logic        busy;
  logic        done;
  logic        fail;
  logic        finished = 1'b0;

  // The reference clock is made here, because a SPICE pulse source costs
  // breakpoints on every edge and a bridge event in each direction.
  always #15.625 clk_ref = !clk_ref;

  assign outputs = {finished, band};

  cavlo_bandsel dut (.*);

  // The target is the channel less 1 MHz, so a count one edge high cannot
  // pick a band that starts above the channel.
  initial begin
    repeat (4) @(posedge clk_ref);
    rst_n <= 1'b1;
    repeat (4) @(posedge clk_ref);

    for (int channel = FIRST_MHZ; channel <= LAST_MHZ; channel += STEP_MHZ) begin
      target <= 12'(channel - 1);
      start  <= 1'b1;
      @(posedge clk_ref);
      start  <= 1'b0;
      @(posedge done or posedge fail);
      if (fail)
        $display("channel %0d fail on code %0d", channel, band);
      else
        $display("channel %0d code %0d", channel, band);
    end

    finished <= 1'b1;
  end

endmodule
