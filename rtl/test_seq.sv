// Test sequencer for the rxfe production test, clocked at 20 MHz (50 ns).
// The tester strobe is synchronised to clk by two flops, and each rising edge steps
// the sequencer through off, hold 0, 90, 180 and 270 (tm high), the mux on the LNA bias,
// the mux on the LNA output common mode, and back to off. Every output comes straight from
// a flop, so exactly one hold is high in each hold step and none glitch between steps.
module test_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       strobe,
  output logic       tm,
  output logic       hold0,
  output logic       hold90,
  output logic       hold180,
  output logic       hold270,
  output logic       sel0,
  output logic       sel1,
  output logic [2:0] step
);

  localparam logic [2:0] OFF     = 3'd0;
  localparam logic [2:0] HOLD0   = 3'd1;
  localparam logic [2:0] HOLD90  = 3'd2;
  localparam logic [2:0] HOLD180 = 3'd3;
  localparam logic [2:0] HOLD270 = 3'd4;
  localparam logic [2:0] BIAS    = 3'd5;
  localparam logic [2:0] CM      = 3'd6;

  // reset: asserted at once, released on a clock edge
  logic reset_meta, reset_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta   <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta   <= 1'b1;
      reset_sync_n <= reset_meta;
    end

  // strobe synchroniser and rising-edge detector
  // The three flops reset high, so a strobe already high when reset is released
  // does not count as an edge. The tester must raise it again.
  logic strobe_meta, strobe_sync, strobe_last, advance;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      strobe_meta <= 1'b1;
      strobe_sync <= 1'b1;
      strobe_last <= 1'b1;
    end else begin
      strobe_meta <= strobe;
      strobe_sync <= strobe_meta;
      strobe_last <= strobe_sync;
    end

  assign advance = strobe_sync && !strobe_last;

  // step counter
  logic [2:0] step_next;

  always_comb
    if (!advance)
      step_next = step;
    else if (step >= CM)
      step_next = OFF;
    else
      step_next = step + 3'd1;

  // registered outputs, loaded from the next step
  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      step    <= OFF;
      tm      <= 1'b0;
      hold0   <= 1'b0;
      hold90  <= 1'b0;
      hold180 <= 1'b0;
      hold270 <= 1'b0;
      sel0    <= 1'b0;
      sel1    <= 1'b0;
    end else begin
      step    <= step_next;
      tm      <= step_next >= HOLD0 && step_next <= HOLD270;
      hold0   <= step_next == HOLD0;
      hold90  <= step_next == HOLD90;
      hold180 <= step_next == HOLD180;
      hold270 <= step_next == HOLD270;
      sel0    <= step_next == BIAS;
      sel1    <= step_next == CM;
    end

endmodule
