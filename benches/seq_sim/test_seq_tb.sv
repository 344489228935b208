`timescale 1ns/1ps
// Self-checking bench: test_seq stepped by a tester strobe, driving the rxfe model

`ifndef PARAMS_FILE
`define PARAMS_FILE "tests/cases/model_params_tt.txt"
`endif

module test_seq_tb;

  localparam real PI = 3.14159265358979;
  localparam real CLOCK_NS = 50.0;

  // test tone, 2 mV EMF at 100 kHz
  localparam real TONE_HZ = 100.0e3;
  localparam real TONE_V = 2.0e-3;
  localparam real TONE_NS = 1.0e9 / TONE_HZ;

  // RF envelope, 1 mV EMF at 500 kHz above the LO, which must not reach the outputs in the
  // hold and LO steps
  localparam real RF_HZ = 500.0e3;
  localparam real RF_V = 1.0e-3;

  // gain measurement over whole tone periods, after the path has settled
  localparam int  SETTLE_PERIODS = 2;
  localparam int  MEASURE_PERIODS = 4;
  localparam real SAMPLE_NS = 10.0;

  // tolerances
  localparam real GAIN_TOLERANCE = 0.01;  // relative, on the signed gain
  localparam real OTHER_PATH_LIMIT = 0.01;  // other path, share of the held path's expected gain
  localparam real MUX_TOLERANCE_V = 1.0e-3;
  localparam real RF_LEAK_LIMIT_V = 0.1e-3;  // RF tone's amplitude at either output

  // outputs follow a strobe's rising edge by three clocks, and a step never lasts fewer than five
  localparam int  LATENCY_CLOCKS = 4;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic strobe = 1'b0;
  logic trim_strobe = 1'b0;
  logic trim_data = 1'b0;
  logic [5:0] ftune_in = 6'd21;
  logic [5:0] ftune;
  logic [5:0] loaded_code = 6'd0;
  logic tm, hold0, hold90, hold180, hold270, sel0, sel1;
  logic lo_static0, lo_static90, lo_static180, lo_static270;
  logic [3:0] step;

  real rf_i = 0.0;
  real rf_q = 0.0;
  real test_emf = 0.0;
  real out_i, out_q, atest;
  logic atest_on;
  int illegal_states;

  test_seq dut (
    .clk(clk), .rst_n(rst_n), .strobe(strobe), .trim_strobe(trim_strobe),
    .trim_data(trim_data), .ftune_in(ftune_in), .ftune(ftune),
    .tm(tm), .hold0(hold0), .hold90(hold90), .hold180(hold180), .hold270(hold270),
    .lo_static0(lo_static0), .lo_static90(lo_static90), .lo_static180(lo_static180),
    .lo_static270(lo_static270), .sel0(sel0), .sel1(sel1), .step(step)
  );

  // The sequencer reads only the first stage, so the filter is left out to keep the
  // bench's run time.
  rxfe_model #(.PARAMS(`PARAMS_FILE), .STEP(1.0), .SEED(1), .NOISE(0), .FILTER(0)) model (
    .rf_i(rf_i), .rf_q(rf_q), .test_emf(test_emf),
    .tm(tm), .hold0(hold0), .hold90(hold90), .hold180(hold180), .hold270(hold270),
    .lo_static0(lo_static0), .lo_static90(lo_static90), .lo_static180(lo_static180),
    .lo_static270(lo_static270), .sel0(sel0), .sel1(sel1),
    .out_i(out_i), .out_q(out_q), .atest(atest), .atest_on(atest_on),
    .illegal_states(illegal_states)
  );

  always #(CLOCK_NS / 2.0) clk = ~clk;

  always #1 begin
    test_emf = TONE_V * $sin(2.0 * PI * TONE_HZ * $realtime * 1.0e-9);
    rf_i = RF_V * $cos(2.0 * PI * RF_HZ * $realtime * 1.0e-9);
    rf_q = RF_V * $sin(2.0 * PI * RF_HZ * $realtime * 1.0e-9);
  end

  int failures = 0;
  int unknown_outputs = 0;
  int seed = 20250;
  bit counting_unknowns = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, what);
  endtask

  // parameter file
  function automatic real read_param(input string name);
    int fd, count;
    reg [8*256-1:0] line;
    string key;
    real value;
    bit found;

    fd = $fopen(`PARAMS_FILE, "r");
    if (fd == 0)
      $fatal(1, "cannot open the parameter file %s", `PARAMS_FILE);
    found = 0;
    while (!found && $fgets(line, fd)) begin
      key = "";
      count = $sscanf(line, "%s = %f", key, value);
      if (count == 2 && key == name)
        found = 1;
    end
    $fclose(fd);
    if (!found)
      $fatal(1, "no %s in the parameter file %s", name, `PARAMS_FILE);
    return value;
  endfunction

  // signed test-mode gain, the magnitude with the sign of the phase's cosine
  function automatic real signed_gain(input string phase);
    real magnitude;
    magnitude = read_param({"tm_gain", phase});
    return $cos(read_param({"tm_phase", phase, "_deg"}) * PI / 180.0) < 0.0 ? -magnitude : magnitude;
  endfunction

  real expected_gain[4];
  real bias_v, cm_v;

  initial begin
    expected_gain[0] = signed_gain("0");
    expected_gain[1] = signed_gain("90");
    expected_gain[2] = signed_gain("180");
    expected_gain[3] = signed_gain("270");
    bias_v = read_param("atest_bias_v");
    cm_v = read_param("atest_cm_v");
  end

  // expected outputs of each step, {tm, hold0..270, lo_static0..270, sel1, sel0}
  localparam int STEPS = 12;
  localparam int TRIM = 11;

  function automatic logic [10:0] expected_outputs(input int index);
    case (index)
      1, TRIM: return 11'b1_1000_1111_00;
      2:  return 11'b1_0100_1111_00;
      3:  return 11'b1_0010_1111_00;
      4:  return 11'b1_0001_1111_00;
      5:  return 11'b0_0000_1000_00;
      6:  return 11'b0_0000_0100_00;
      7:  return 11'b0_0000_0010_00;
      8:  return 11'b0_0000_0001_00;
      9:  return 11'b0_0000_0000_01;
      10: return 11'b0_0000_0000_10;
      default: return 11'b0_0000_0000_00;
    endcase
  endfunction

  function automatic string step_name(input int index);
    case (index)
      1:  return "hold 0";
      2:  return "hold 90";
      3:  return "hold 180";
      4:  return "hold 270";
      5:  return "LO 0";
      6:  return "LO 90";
      7:  return "LO 180";
      8:  return "LO 270";
      9:  return "mux bias";
      10: return "mux cm";
      TRIM: return "trim";
      default: return "off";
    endcase
  endfunction

  function automatic logic [10:0] outputs();
    return {tm, hold0, hold90, hold180, hold270, lo_static0, lo_static90, lo_static180,
            lo_static270, sel1, sel0};
  endfunction

  task automatic check_step(input int index, input string when);
    logic [10:0] seen;
    seen = outputs();
    if (seen !== expected_outputs(index))
      fail($sformatf("%s, %s: outputs %b, expected %b", step_name(index), when, seen,
                     expected_outputs(index)));
    if (step !== index[3:0])
      fail($sformatf("%s, %s: step reads %b, expected %0d", step_name(index), when, step, index));
    if (index == TRIM && ftune !== loaded_code)
      fail($sformatf("%s, %s: ftune %b, expected the loaded code %b", step_name(index), when,
                     ftune, loaded_code));
    if (index != TRIM && ftune !== ftune_in)
      fail($sformatf("%s, %s: ftune %b, expected ftune_in %b", step_name(index), when, ftune,
                     ftune_in));
  endtask

  // every clock: the outputs agree with the step, one phase on at most, ftune follows
  // ftune_in outside the trim step, no unknowns
  int illegal_seen = 0;

  always @(negedge clk) begin
    int holds, statics;
    holds = hold0 + hold90 + hold180 + hold270;
    statics = lo_static0 + lo_static90 + lo_static180 + lo_static270;
    if (holds > 1)
      fail($sformatf("%0d holds high together", holds));
    if (holds > 0 && tm !== 1'b1)
      fail("a hold is high with tm low");
    if (tm === 1'b1 && holds != 1)
      fail($sformatf("tm high with %0d holds", holds));
    if (tm === 1'b1 && statics != 4)
      fail($sformatf("tm high with %0d LO pins high, expected all four", statics));
    if (tm !== 1'b1 && statics > 1)
      fail($sformatf("tm low with %0d LO pins high", statics));
    if ((sel0 === 1'b1 || sel1 === 1'b1) && (tm === 1'b1 || sel0 === sel1 || statics > 0))
      fail($sformatf("mux select %b%b with tm %b and %0d LO pins high", sel1, sel0, tm, statics));
    if (^step !== 1'bx) begin
      if (step >= STEPS)
        fail($sformatf("step reads %0d", step));
      else if (outputs() !== expected_outputs(step))
        fail($sformatf("step %0d with outputs %b", step, outputs()));
      if (step != TRIM && ftune !== ftune_in)
        fail($sformatf("step %0d with ftune %b against ftune_in %b", step, ftune, ftune_in));
    end
    if (illegal_states != illegal_seen) begin
      fail($sformatf("the model counted %0d illegal samples", illegal_states - illegal_seen));
      illegal_seen = illegal_states;
    end
    if (counting_unknowns)
      unknown_outputs += $countbits({outputs(), step, ftune}, 1'bx, 1'bz);
  end

  // tester strobe, rising at a seeded random phase of the clock and held for 5 to 20 clocks
  task automatic pulse_strobe;
    real gap_ns, width_ns;
    gap_ns = 300.0 + ({$random(seed)} % 50000) / 1000.0;
    width_ns = 250.0 + ({$random(seed)} % 750000) / 1000.0;
    #(gap_ns) strobe = 1'b1;
    #(width_ns) strobe = 1'b0;
  endtask

  // strobe, then the new step within the latency, and the same step once the strobe is low
  task automatic advance(input int index);
    fork
      pulse_strobe();
      begin
        @(posedge strobe);
        #(LATENCY_CLOCKS * CLOCK_NS);
        check_step(index, "after the strobe");
      end
    join
    #(2.0 * CLOCK_NS);
    check_step(index, "after the strobe fell");
  endtask

  // trim code, most significant bit first, each bit set up before its strobe rises and held
  // until it falls, at seeded random gaps and widths; the step must not move
  task automatic load_code(input logic [5:0] value);
    logic [3:0] step_before;
    real gap_ns, width_ns;
    step_before = step;
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      gap_ns = 300.0 + ({$random(seed)} % 50000) / 1000.0;
      width_ns = 250.0 + ({$random(seed)} % 750000) / 1000.0;
      trim_data = value[bit_index];
      #(gap_ns) trim_strobe = 1'b1;
      #(width_ns) trim_strobe = 1'b0;
    end
    #(LATENCY_CLOCKS * CLOCK_NS);
    loaded_code = value;
    trim_data = $random(seed);
    if (step !== step_before)
      fail($sformatf("loading code %0d moved the step from %0d to %0d", value, step_before, step));
  endtask

  // Held path's gain, an in-phase Fourier sum over whole tone periods, and the RF tone's
  // amplitude on both paths over the same window, which holds whole periods of both.
  task automatic measure(output real gain_i, output real gain_q,
                         output real rf_out_i, output real rf_out_q);
    real sum_i, sum_q, rf_cos_i, rf_sin_i, rf_cos_q, rf_sin_q;
    int samples;

    #(SETTLE_PERIODS * TONE_NS);
    sum_i = 0.0;
    sum_q = 0.0;
    rf_cos_i = 0.0;
    rf_sin_i = 0.0;
    rf_cos_q = 0.0;
    rf_sin_q = 0.0;
    samples = $rtoi(MEASURE_PERIODS * TONE_NS / SAMPLE_NS);
    for (int n = 0; n < samples; n++) begin
      real reference, rf_cos, rf_sin;
      reference = $sin(2.0 * PI * TONE_HZ * $realtime * 1.0e-9);
      rf_cos = $cos(2.0 * PI * RF_HZ * $realtime * 1.0e-9);
      rf_sin = $sin(2.0 * PI * RF_HZ * $realtime * 1.0e-9);
      sum_i += out_i * reference;
      sum_q += out_q * reference;
      rf_cos_i += out_i * rf_cos;
      rf_sin_i += out_i * rf_sin;
      rf_cos_q += out_q * rf_cos;
      rf_sin_q += out_q * rf_sin;
      #(SAMPLE_NS);
    end
    gain_i = 2.0 * sum_i / samples / TONE_V;
    gain_q = 2.0 * sum_q / samples / TONE_V;
    rf_out_i = 2.0 * $sqrt(rf_cos_i * rf_cos_i + rf_sin_i * rf_sin_i) / samples;
    rf_out_q = 2.0 * $sqrt(rf_cos_q * rf_cos_q + rf_sin_q * rf_sin_q) / samples;
  endtask

  // hold and LO steps: the phase's own path at its test-mode gain, no RF
  task automatic check_gain(input int index);
    real gain_i, gain_q, rf_out_i, rf_out_q, held, other, expected;
    int phase;

    phase = (index == TRIM) ? 0 : (index <= 4) ? index - 1 : index - 5;
    measure(gain_i, gain_q, rf_out_i, rf_out_q);

    // phases 0 and 180 hold the I path, 90 and 270 the Q path
    held = (phase % 2 == 0) ? gain_i : gain_q;
    other = (phase % 2 == 0) ? gain_q : gain_i;
    expected = expected_gain[phase];
    $display("%s: held path gain %0.4f, expected %0.4f, other path %0.5f, RF %0.2e V, %0.2e V",
             step_name(index), held, expected, other, rf_out_i, rf_out_q);
    if ($abs(held - expected) > GAIN_TOLERANCE * $abs(expected))
      fail($sformatf("%s: held path gain %0.4f, expected %0.4f", step_name(index), held,
                     expected));
    if ($abs(other) > OTHER_PATH_LIMIT * $abs(expected))
      fail($sformatf("%s: other path gain %0.5f", step_name(index), other));
    if (rf_out_i > RF_LEAK_LIMIT_V || rf_out_q > RF_LEAK_LIMIT_V)
      fail($sformatf("%s: RF reaches the outputs, %0.2e V and %0.2e V", step_name(index),
                     rf_out_i, rf_out_q));
    if (atest_on !== 1'b0)
      fail($sformatf("%s: atest_on is %b", step_name(index), atest_on));
  endtask

  // Off step: the RF tone is received, so the leak check above can see it. The bar is ten
  // times the leak limit and well below the model's conversion gain.
  task automatic check_reception;
    real gain_i, gain_q, rf_out_i, rf_out_q;
    measure(gain_i, gain_q, rf_out_i, rf_out_q);
    $display("off: RF %0.2e V, %0.2e V, test tone %0.5f, %0.5f", rf_out_i, rf_out_q, gain_i,
             gain_q);
    if (rf_out_i < 10.0 * RF_LEAK_LIMIT_V || rf_out_q < 10.0 * RF_LEAK_LIMIT_V)
      fail($sformatf("off: RF tone at %0.2e V and %0.2e V", rf_out_i, rf_out_q));
  endtask

  // mux output over a microsecond
  task automatic check_mux(input int index);
    real expected, worst;
    logic driven;
    expected = (index == 9) ? bias_v : (index == 10) ? cm_v : 0.0;
    driven = index == 9 || index == 10;
    worst = 0.0;
    for (int n = 0; n < 100; n++) begin
      if ($abs(atest - expected) > worst)
        worst = $abs(atest - expected);
      if (atest_on !== driven)
        driven = 1'bx;
      #(SAMPLE_NS);
    end
    $display("%s: atest %0.4f V, expected %0.4f V", step_name(index), atest, expected);
    if (worst > MUX_TOLERANCE_V)
      fail($sformatf("%s: atest off by %0.4f V", step_name(index), worst));
    if (driven === 1'bx)
      fail($sformatf("%s: atest_on went wrong", step_name(index)));
  endtask

  // The trim step keeps the code loaded before it, then takes two new ones. The controller's
  // ftune_in changes in every step. In the first sequence a code is also loaded in LO 90,
  // where it must not reach ftune. After a reset none is, so the trim step finds code 0.
  bit load_in_lo90 = 1;

  task automatic run_step(input int index);
    ftune_in = $random(seed);
    advance(index);
    if ((index >= 1 && index <= 8) || index == TRIM)
      check_gain(index);
    else
      check_mux(index);
    if (index == 0)
      check_reception();
    if ((index == 6 && load_in_lo90) || index == TRIM) begin
      load_code($random(seed));
      check_step(index, "after a code was loaded");
    end
    if (index == TRIM) begin
      ftune_in = ~ftune_in;
      load_code($random(seed));
      check_step(index, "after a second code and a new ftune_in");
    end
    check_step(index, "at the end of the step");
  endtask

  // reset in the given step, with a strobe held high across its release
  task automatic reset_within(input int last);
    load_in_lo90 = 0;
    for (int index = 1; index <= last; index++)
      run_step(index);
    #(CLOCK_NS * 0.37) rst_n = 1'b0;
    loaded_code = 6'd0;
    #2;
    check_step(0, $sformatf("2 ns into a reset in %s", step_name(last)));
    trim_data = 1'b1;
    #(3.0 * CLOCK_NS) strobe = 1'b1;
    trim_strobe = 1'b1;
    #(3.0 * CLOCK_NS + 21.1) rst_n = 1'b1;
    #(8.0 * CLOCK_NS);
    check_step(0, "after a reset released with both strobes high");
    strobe = 1'b0;
    trim_strobe = 1'b0;
    #(4.0 * CLOCK_NS);

    for (int index = 1; index <= STEPS; index++)
      run_step(index % STEPS);
  endtask

  initial begin
    // power-up, every flop unknown until the reset asserts ahead of the model's first sample
    #0.05 $display("power-up: outputs %b, step %b", outputs(), step);
    #0.05 rst_n = 1'b0;
    #0.1 counting_unknowns = 1;
    #(4.0 * CLOCK_NS);
    check_step(0, "during the power-up reset");
    #(4.0 * CLOCK_NS + 13.7) rst_n = 1'b1;
    #(4.0 * CLOCK_NS);
    check_step(0, "after power-up reset");

    // whole sequence
    for (int index = 1; index <= STEPS; index++)
      run_step(index % STEPS);

    // reset in the middle of a hold step and of an LO step, each followed by a whole sequence
    reset_within(3);
    reset_within(7);

    #(4.0 * CLOCK_NS);
    if (illegal_states !== 0)
      fail($sformatf("the model's illegal_states is %0d", illegal_states));
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
