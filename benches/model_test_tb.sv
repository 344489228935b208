`timescale 1ns/1ps

// rxfe_model through the production test's analog steps, readings printed per step
module model_test_tb;

  real rf_i, rf_q, test_emf, out_i, out_q, atest;
  logic atest_on;
  int illegal_states;
  logic tm, hold0, hold90, hold180, hold270, sel0, sel1;
  logic lo_static0, lo_static90, lo_static180, lo_static270;

  real gain_db, gain_min_db, gain_max_db;
  real bias_v, cm_v;

  rxfe_model #(.STEP(1.0), .NOISE(0), .LINEAR(1), .RECEIVE(0)) dut (
    .rf_i(rf_i), .rf_q(rf_q), .test_emf(test_emf),
    .tm(tm), .hold0(hold0), .hold90(hold90), .hold180(hold180), .hold270(hold270),
    .lo_static0(lo_static0), .lo_static90(lo_static90), .lo_static180(lo_static180),
    .lo_static270(lo_static270), .sel0(sel0), .sel1(sel1),
    .out_i(out_i), .out_q(out_q), .atest(atest), .atest_on(atest_on),
    .illegal_states(illegal_states)
  );

  // one step: levels applied, then the reading after a few samples
  task automatic apply(input logic [3:0] holds, input logic [3:0] statics, input logic test,
                       input logic [1:0] select);
    {hold270, hold180, hold90, hold0} = holds;
    {lo_static270, lo_static180, lo_static90, lo_static0} = statics;
    tm = test;
    {sel1, sel0} = select;
    #5;
  endtask

  // gain of the phase's own path, I for 0 and 180, Q for 90 and 270
  task automatic read_gain(input int phase, input string step);
    real output_value;
    output_value = (phase == 0 || phase == 2) ? out_i : out_q;
    if (output_value == 0.0) $fatal(1, "model_test_tb: no output in %s", step);
    gain_db = 20.0 * $log10((output_value < 0.0 ? -output_value : output_value) / test_emf);
    $display("%s_db = %.6f", step, gain_db);
    if (gain_db < gain_min_db) gain_min_db = gain_db;
    if (gain_db > gain_max_db) gain_max_db = gain_db;
  endtask

  initial begin
    rf_i = 0.0;
    rf_q = 0.0;
    test_emf = 1.0e-3;
    gain_min_db = 1.0e9;
    gain_max_db = -1.0e9;

    // holds with every LO pin high
    for (int phase = 0; phase < 4; phase++) begin
      apply(4'b0001 << phase, 4'b1111, 1'b1, 2'b00);
      read_gain(phase, $sformatf("hold%0d", phase * 90));
    end

    // each phase through its LO pin
    for (int phase = 0; phase < 4; phase++) begin
      apply(4'b0000, 4'b0001 << phase, 1'b0, 2'b00);
      read_gain(phase, $sformatf("lo%0d", phase * 90));
    end

    // mux
    apply(4'b0000, 4'b0000, 1'b0, 2'b01);
    bias_v = atest;
    apply(4'b0000, 4'b0000, 1'b0, 2'b10);
    cm_v = atest;
    apply(4'b0000, 4'b0000, 1'b0, 2'b00);
    if (atest_on !== 1'b0) $fatal(1, "model_test_tb: mux still on in the off step");

    $display("tm_gain_min_db = %.6f", gain_min_db);
    $display("tm_gain_max_db = %.6f", gain_max_db);
    $display("atest_bias_v = %.6f", bias_v);
    $display("atest_cm_v = %.6f", cm_v);
    $display("illegal_states = %0d", illegal_states);
    $finish;
  end

endmodule
