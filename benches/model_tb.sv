`timescale 1ns/1ps

// rxfe_model with up to two envelope tones, outputs written over a window
module model_tb #(parameter bit LINEAR = 0);

  localparam real PI = 3.14159265358979;

  real rf_i, rf_q, test_emf, out_i, out_q, if_i, if_q, atest;
  logic atest_on;
  int illegal_states;

  string output_file;
  real amplitude, first_hz, second_hz, second_amplitude, settle_ns, window_ns;
  int fd;

  rxfe_model #(.STEP(0.25), .NOISE(0), .LINEAR(LINEAR)) dut (
    .rf_i(rf_i), .rf_q(rf_q), .test_emf(test_emf),
    .tm(1'b0), .hold0(1'b0), .hold90(1'b0), .hold180(1'b0), .hold270(1'b0),
    .lo_static0(1'b0), .lo_static90(1'b0), .lo_static180(1'b0), .lo_static270(1'b0),
    .sel0(1'b0), .sel1(1'b0),
    .out_i(out_i), .out_q(out_q), .if_i(if_i), .if_q(if_q), .atest(atest), .atest_on(atest_on),
    .illegal_states(illegal_states)
  );

  initial begin
    if (!$value$plusargs("out=%s", output_file)) $fatal(1, "model_tb: no +out");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "model_tb: no +amplitude");
    if (!$value$plusargs("first=%f", first_hz)) $fatal(1, "model_tb: no +first");
    if (!$value$plusargs("second=%f", second_hz)) second_hz = 0.0;
    second_amplitude = $test$plusargs("second=") ? amplitude : 0.0;
    if (!$value$plusargs("settle=%f", settle_ns)) settle_ns = 200.0;
    if (!$value$plusargs("window=%f", window_ns)) window_ns = 500.0;
    fd = $fopen(output_file, "w");
    if (fd == 0) $fatal(1, "model_tb: cannot write %s", output_file);
    $fdisplay(fd, "time out_i out_q if_i if_q");

    #(settle_ns + 0.0625);
    while ($realtime <= settle_ns + window_ns + 0.25) begin
      $fdisplay(fd, "%.6e %.9e %.9e %.9e %.9e", $realtime * 1.0e-9, out_i, out_q, if_i, if_q);
      #(0.25);
    end
    if (illegal_states != 0) $fatal(1, "model_tb: %0d illegal states", illegal_states);
    $fclose(fd);
    $finish;
  end

  // Envelope between model samples, outputs read a quarter step after them (above), so no
  // event shares a time step with the model's own.
  initial begin
    real t;
    #(0.1875);
    forever begin
      t = $realtime * 1.0e-9;
      rf_i = amplitude * $cos(2.0 * PI * first_hz * t) + second_amplitude * $cos(2.0 * PI * second_hz * t);
      rf_q = amplitude * $sin(2.0 * PI * first_hz * t) + second_amplitude * $sin(2.0 * PI * second_hz * t);
      test_emf = 0.0;
      #(0.25);
    end
  end

endmodule
