// Band search that counts the divided VCO clock against the reference.
module cavlo_bandsel #(
  parameter int WINDOW_CYCLES = 1024, // one count is 1 MHz of VCO frequency at 32 MHz
  parameter int SETTLE_CYCLES = 16,

  // The lowest trial, code 110 at ss_hot, counts 2183 on the committed model
  // cards (2158 by the tank .ac). The floor lies 58 counts under the lower
  // figure, so a refit of the bank (about 10 MHz) cannot reach it.
  parameter int COUNT_FLOOR = 2100,

  // The highest trial, code 000 at ss_cold, counts 2640 on the cards. The
  // ceiling keeps 110 counts over it for a refit and for the low-power mode,
  // whose smaller pair capacitance raises the frequency.
  parameter int COUNT_CEILING = 2750,

  // The acknowledge falls within 5 reference cycles of the window's end at a
  // 65 MHz divided clock (three divided edges and two reference flops, each
  // with a cycle of phase). 8 cycles pass any divided clock above 26 MHz.
  parameter int DRAIN_CYCLES = 8
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        start,
  input  logic        vco_div,
  input  logic [11:0] target,
  output logic [2:0]  band,
  output logic        busy,
  output logic        done,
  output logic        fail
);

  localparam int TIMER_WIDTH = $clog2(WINDOW_CYCLES > SETTLE_CYCLES ? WINDOW_CYCLES : SETTLE_CYCLES);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    WINDOW,
    DRAIN,
    DECIDE
  } state_t;

  // RESET SYNCHRONISERS
  logic [1:0] reset_ref_sync;
  logic [1:0] reset_vco_sync;
  logic       reset_ref_n;
  logic       reset_vco_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) reset_ref_sync <= '0;
    else        reset_ref_sync <= {reset_ref_sync[0], 1'b1};

  always_ff @(posedge vco_div or negedge rst_n)
    if (!rst_n) reset_vco_sync <= '0;
    else        reset_vco_sync <= {reset_vco_sync[0], 1'b1};

  assign reset_ref_n = reset_ref_sync[1];
  assign reset_vco_n = reset_vco_sync[1];

  // VCO DOMAIN COUNTER
  // The count is cleared to one on the first edge that sees the request, so it
  // holds the number of divided edges inside the window.
  logic        request;          // reference domain, high during the window
  logic [1:0]  request_sync;
  logic        acknowledge_vco;
  logic [11:0] count_vco;
  logic        running;

  assign running = request_sync[1];

  always_ff @(posedge vco_div or negedge reset_vco_n)
    if (!reset_vco_n) begin
      request_sync    <= '0;
      acknowledge_vco <= 1'b0;
      count_vco       <= '0;
    end else begin
      request_sync    <= {request_sync[0], request};
      acknowledge_vco <= running;
      if (running && !acknowledge_vco)
        count_vco <= 12'd1;
      else if (running && count_vco != '1)
        count_vco <= count_vco + 12'd1;
    end

  // REFERENCE DOMAIN SEARCH
  logic [1:0]             acknowledge_sync;
  logic                   acknowledged;
  logic [TIMER_WIDTH-1:0] timer;
  logic [1:0]             bit_index;
  logic [2:0]             result;
  logic [11:0]            target_held;
  logic [11:0]            count_held;
  logic [11:0]            count_previous;
  logic [2:0]             code_previous;
  state_t                 state;

  // Trial code for the current bit: the bits found so far, this bit clear and
  // every lower bit set. A count above the target there means the answer lies
  // above the trial, so the bit is set.
  function automatic logic [2:0] trial_code(input logic [2:0] found, input logic [1:0] index);
    return found | ((3'b001 << index) - 3'b001);
  endfunction

  logic [2:0] decided;

  assign decided = (count_held > target_held) ? (result | (3'b001 << bit_index)) : result;

  always_ff @(posedge clk_ref or negedge reset_ref_n)
    if (!reset_ref_n) acknowledge_sync <= '0;
    else              acknowledge_sync <= {acknowledge_sync[0], acknowledge_vco};

  // COUNT CHECKS
  // A higher code adds capacitance, so its count must be lower than that of
  // a lower code. The first trial has no earlier count to compare.
  logic out_of_range;
  logic not_falling;

  assign out_of_range = (count_held < 12'(COUNT_FLOOR)) || (count_held > 12'(COUNT_CEILING));
  assign not_falling  = (bit_index != 2'd2) &&
                        ((band > code_previous) ? (count_held >= count_previous)
                                                : (count_held <= count_previous));

  always_ff @(posedge clk_ref or negedge reset_ref_n)
    if (!reset_ref_n) begin
      state          <= IDLE;
      request        <= 1'b0;
      acknowledged   <= 1'b0;
      timer          <= '0;
      bit_index      <= 2'd2;
      result         <= '0;
      target_held    <= '0;
      count_held     <= '0;
      count_previous <= '0;
      code_previous  <= '0;
      band           <= '0;
      busy           <= 1'b0;
      done           <= 1'b0;
      fail           <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            target_held <= target;
            result      <= '0;
            bit_index   <= 2'd2;
            band        <= trial_code(3'b000, 2'd2);
            timer       <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
            busy        <= 1'b1;
            done        <= 1'b0;
            fail        <= 1'b0;
            state       <= SETTLE;
          end

        SETTLE:
          if (timer == '0) begin
            request      <= 1'b1;
            acknowledged <= 1'b0;
            timer        <= TIMER_WIDTH'(WINDOW_CYCLES - 1);
            state        <= WINDOW;
          end else begin
            timer <= timer - 1'b1;
          end

        WINDOW: begin
          if (acknowledge_sync[1])
            acknowledged <= 1'b1;
          if (timer == '0) begin
            request <= 1'b0;
            timer   <= TIMER_WIDTH'(DRAIN_CYCLES - 1);
            state   <= DRAIN;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        // The count is read only once the acknowledge has fallen, so it is
        // stable in the VCO domain. Without a VCO clock it never rose, and
        // the count reads as zero, under the floor. A clock that stops while
        // the acknowledge is high leaves it high, so the wait is timed.
        DRAIN:
          if (!acknowledged) begin
            count_held <= '0;
            state      <= DECIDE;
          end else if (!acknowledge_sync[1]) begin
            count_held <= count_vco;
            state      <= DECIDE;
          end else if (timer == '0) begin
            busy  <= 1'b0;
            fail  <= 1'b1;
            state <= IDLE;
          end else begin
            timer <= timer - 1'b1;
          end

        DECIDE:
          if (out_of_range || not_falling) begin
            busy  <= 1'b0;
            fail  <= 1'b1;
            state <= IDLE;
          end else begin
            result         <= decided;
            count_previous <= count_held;
            code_previous  <= band;
            if (bit_index == 2'd0) begin
              band  <= decided;
              busy  <= 1'b0;
              done  <= 1'b1;
              state <= IDLE;
            end else begin
              bit_index <= bit_index - 2'd1;
              band      <= trial_code(decided, bit_index - 2'd1);
              timer     <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
              state     <= SETTLE;
            end
          end

        default:
          state <= IDLE;
      endcase
    end

endmodule
