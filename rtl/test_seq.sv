// Test sequencer for the rxfe production test, clocked at 20 MHz (50 ns).
// Each rising edge of the tester strobe, synchronised by two flops, steps the sequencer through
// off, hold 0, 90, 180 and 270 (tm high, all four LO pins high), LO 0, 90, 180 and 270 (tm low,
// that phase's LO pin high), the mux on the LNA bias and on the LNA output common mode, the
// filter trim (hold 0 with ftune from the trim code), and back to off. A second strobe shifts
// trim_data into the 6-bit trim code. Every output but ftune comes straight from a flop, so none
// glitch between steps and exactly one phase is on in each hold, LO and trim step.
module test_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       strobe,
  input  logic       trim_strobe,
  input  logic       trim_data,
  input  logic [5:0] ftune_in,
  output logic       tm,
  output logic       hold0,
  output logic       hold90,
  output logic       hold180,
  output logic       hold270,
  output logic       lo_static0,
  output logic       lo_static90,
  output logic       lo_static180,
  output logic       lo_static270,
  output logic       sel0,
  output logic       sel1,
  output logic [5:0] ftune,
  output logic [3:0] step
);

  localparam logic [3:0] OFF     = 4'd0;
  localparam logic [3:0] HOLD0   = 4'd1;
  localparam logic [3:0] HOLD90  = 4'd2;
  localparam logic [3:0] HOLD180 = 4'd3;
  localparam logic [3:0] HOLD270 = 4'd4;
  localparam logic [3:0] LO0     = 4'd5;
  localparam logic [3:0] LO90    = 4'd6;
  localparam logic [3:0] LO180   = 4'd7;
  localparam logic [3:0] LO270   = 4'd8;
  localparam logic [3:0] BIAS    = 4'd9;
  localparam logic [3:0] CM      = 4'd10;
  localparam logic [3:0] TRIM    = 4'd11;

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
  logic [3:0] step_next;
  logic       hold_next;

  always_comb
    if (!advance)
      step_next = step;
    else if (step >= TRIM)
      step_next = OFF;
    else
      step_next = step + 4'd1;

  // the trim step holds phase 0 as hold 0 does
  assign hold_next = (step_next >= HOLD0 && step_next <= HOLD270) || step_next == TRIM;

  // registered outputs, loaded from the next step
  // In the hold steps every LO pin is driven high as well, so a predriver that
  // ignored tm would switch its phase on and show up in the gain.
  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      step         <= OFF;
      tm           <= 1'b0;
      hold0        <= 1'b0;
      hold90       <= 1'b0;
      hold180      <= 1'b0;
      hold270      <= 1'b0;
      lo_static0   <= 1'b0;
      lo_static90  <= 1'b0;
      lo_static180 <= 1'b0;
      lo_static270 <= 1'b0;
      sel0         <= 1'b0;
      sel1         <= 1'b0;
    end else begin
      step         <= step_next;
      tm           <= hold_next;
      hold0        <= step_next == HOLD0 || step_next == TRIM;
      hold90       <= step_next == HOLD90;
      hold180      <= step_next == HOLD180;
      hold270      <= step_next == HOLD270;
      lo_static0   <= hold_next || step_next == LO0;
      lo_static90  <= hold_next || step_next == LO90;
      lo_static180 <= hold_next || step_next == LO180;
      lo_static270 <= hold_next || step_next == LO270;
      sel0         <= step_next == BIAS;
      sel1         <= step_next == CM;
    end

  // trim strobe synchroniser, as the step strobe's, and the data beside it
  // trim_data passes two flops like the strobe, so the bit shifted is the one the tester
  // set up before raising trim_strobe and holds until it falls.
  logic trim_meta, trim_sync, trim_last, data_meta, data_sync, shift;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      trim_meta <= 1'b1;
      trim_sync <= 1'b1;
      trim_last <= 1'b1;
      data_meta <= 1'b0;
      data_sync <= 1'b0;
    end else begin
      trim_meta <= trim_strobe;
      trim_sync <= trim_meta;
      trim_last <= trim_sync;
      data_meta <= trim_data;
      data_sync <= data_meta;
    end

  assign shift = trim_sync && !trim_last;

  // trim code, most significant bit first, and its select
  logic [5:0] code;
  logic       trim_on;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      code    <= 6'd0;
      trim_on <= 1'b0;
    end else begin
      if (shift)
        code <= {code[4:0], data_sync};
      trim_on <= step_next == TRIM;
    end

  // The controller's code passes through one mux level outside the trim step. The
  // select changes only on entering and leaving the step, where a short glitch on the
  // static trim inputs does no harm.
  assign ftune = trim_on ? code : ftune_in;

endmodule
