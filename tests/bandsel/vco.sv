// Behavioural VCO at the search's VTUNE with its divide-by-32 output.
`timescale 1ns / 1fs

module bandsel_vco #(
  parameter real START_NS = 0.0,
  parameter real SETTLE_NS = 100.0
) (
  input  logic       enable,
  input  logic [2:0] band,
  output logic       vco_div
);

  // VCO frequency in MHz at VTUNE 0.4 V, falling with the code. Whole MHz give
  // a whole number of divided periods in the window, so every count is exact.
  real frequency_mhz [0:7] = '{2581.0, 2531.0, 2482.0, 2437.0, 2391.0, 2349.0, 2306.0, 2267.0};

  // DIVIDER FAULTS
  // A testbench sets these to change the division, or to make the divider
  // miss VCO edges: every drop_every-th edge, or each edge with a chance of
  // drop_per_mille, and only while the VCO runs above drop_above_mhz.
  int  divide_by = 32;
  int  drop_every = 0;
  int  drop_per_mille = 0;
  real drop_above_mhz = 0.0;
  int  seed = 1;

  int         edge_number = 0;  // VCO edges since the first fault
  int         missed_edge = 0;  // next edge that the divider misses
  logic [2:0] band_settled;

  initial band_settled = 3'd0;

  always @(band) band_settled <= #(SETTLE_NS) band;

  // Random misses are independent, so the gap to the next one is geometric
  function automatic int next_missed(input int after);
    real uniform;
    if (drop_every > 0)
      return (after / drop_every + 1) * drop_every;
    uniform = $dist_uniform(seed, 1, 1000000) / 1.0e6;
    return after + 1 + int'($floor($ln(uniform) / $ln(1.0 - drop_per_mille / 1000.0)));
  endfunction

  // Time taken by half a division of counted VCO edges, with the edges that
  // the divider misses
  task automatic faulty_half_period(output real half_ns);
    int  last_edge;
    real frequency;

    frequency = frequency_mhz[band_settled];
    last_edge = edge_number + divide_by / 2;
    if (frequency > drop_above_mhz) begin
      if (missed_edge <= edge_number)
        missed_edge = next_missed(edge_number);
      while (missed_edge <= last_edge) begin
        last_edge++;
        missed_edge = next_missed(missed_edge);
      end
    end
    half_ns = (last_edge - edge_number) * 1000.0 / frequency;
    edge_number = last_edge;
  endtask

  // A stopped clock makes no further edge, not even the one under way
  initial begin
    real half_ns;

    vco_div = 1'b0;
    #(START_NS);
    forever begin
      wait (enable);
      if (drop_every > 0 || drop_per_mille > 0)
        faulty_half_period(half_ns);
      else
        half_ns = divide_by * 500.0 / frequency_mhz[band_settled];
      #(half_ns);
      if (enable)
        vco_div = !vco_div;
    end
  end

endmodule
