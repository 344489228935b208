`timescale 1ns/1ps

// Complex-baseband real-number model of the rxfe receive path about the LO. The source EMF's
// envelope passes the LNA (gain and a third-order term on the envelope), the 25% mixer (the
// switches' third-order term on the envelope, then each path's own complex conversion, so I/Q
// imbalance is a parameter) and the baseband stage (gain, one pole and a third-order term on each
// real output), with an input-referred noise source set by the noise figure. The channel filter
// takes the stage's outputs as one complex signal, I - jQ so that the wanted channel sits at
// +6 MHz, through three complex poles fitted to the transistor filter. In test mode the
// held phase passes the tester's low-frequency tone to its own path, and so does a phase whose
// LO pin is held high with tm low. The mux gives the LNA's bias and output common mode. One
// parameter file a corner. LINEAR drops the third-order terms, and with NOISE off as well only
// the small-signal parameters are read. RECEIVE off reads only the test path's parameters, and
// RECEIVE or FILTER off leaves the filter's outputs at zero.
module rxfe_model #(
  parameter string PARAMS = "model_params.txt",
  parameter real   STEP   = 1.0,
  parameter int    SEED   = 1,
  parameter bit    NOISE  = 1,
  parameter bit    LINEAR = 0,
  parameter bit    RECEIVE = 1,
  parameter bit    FILTER = 1
) (
  input  real  rf_i, rf_q,
  input  real  test_emf,
  input  logic tm, hold0, hold90, hold180, hold270, sel0, sel1,
  input  logic lo_static0, lo_static90, lo_static180, lo_static270,
  output real  out_i, out_q,
  output real  if_i, if_q,
  output real  atest,
  output logic atest_on,
  output int   illegal_states
);

  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real REFERENCE_TEMPERATURE = 290.0;
  localparam real SOURCE_RESISTANCE = 200.0;

  // parameters of the corner
  real lna_gain, lna_phase, lna_iip3;
  real mix_iip3;
  real mix_gain_i, mix_phase_i, mix_gain_q, mix_phase_q;
  real bb_gain_i, bb_pole_i, bb_gain_q, bb_pole_q, bb_oip3;
  real nf_db;
  real tm_gain[4];
  real atest_bias, atest_cm;
  real filter_pole_re[3], filter_pole_im[3];
  real filter_gain_re, filter_gain_im, filter_direct_re, filter_direct_im;

  // state
  real pole_i, pole_q;
  real alpha_i, alpha_q;
  real noise_sigma;
  int  seed;
  real filter_a_re[3], filter_a_im[3], filter_b_re[3], filter_b_im[3];
  real filter_re[3], filter_im[3];

  string path;

  function automatic real lookup(input string name);
    int fd, count;
    string line, key;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "rxfe_model: cannot open %s", path);
    while ($fgets(line, fd) > 0) begin
      count = $sscanf(line, "%s = %f", key, value);
      if (count == 2 && key == name) begin
        $fclose(fd);
        return value;
      end
    end
    $fclose(fd);
    $fatal(1, "rxfe_model: %s has no %s", path, name);
    return 0.0;
  endfunction

  // signed test-path gain from its magnitude and phase
  function automatic real held_gain(input string phase);
    real magnitude, angle;
    magnitude = lookup({"tm_gain", phase});
    angle = lookup({"tm_phase", phase, "_deg"});
    return $cos(angle * PI / 180.0) < 0.0 ? -magnitude : magnitude;
  endfunction

  // Third-order terms saturate at their turning point, so an overdriven stage
  // clips instead of folding back.
  function automatic real envelope_scale(input real magnitude_squared, input real intercept);
    real limit;
    limit = intercept * intercept / 3.0;
    if (magnitude_squared <= limit) return 1.0 - magnitude_squared / (intercept * intercept);
    return (2.0 / 3.0) * $sqrt(limit / magnitude_squared);
  endfunction

  function automatic real cubic(input real value, input real intercept);
    real limit;
    limit = intercept / 2.0;
    if (value > limit) return intercept / 3.0;
    if (value < -limit) return -intercept / 3.0;
    return value - (4.0 / 3.0) * value * value * value / (intercept * intercept);
  endfunction

  // complex products and quotients on (re, im) pairs
  task automatic complex_multiply(input real a_re, a_im, b_re, b_im, output real re, im);
    re = a_re * b_re - a_im * b_im;
    im = a_re * b_im + a_im * b_re;
  endtask

  task automatic complex_divide(input real a_re, a_im, b_re, b_im, output real re, im);
    real norm;
    norm = b_re * b_re + b_im * b_im;
    if (norm == 0.0) $fatal(1, "rxfe_model: two channel-filter poles coincide");
    re = (a_re * b_re + a_im * b_im) / norm;
    im = (a_im * b_re - a_re * b_im) / norm;
  endtask

  // Partial fractions of gain / prod(s - p), each section discretised exactly for an
  // input held over one step: x <- a x + b u, a = exp(2 pi p T), b = r (a - 1) / p.
  task automatic filter_sections();
    real step_s, re, im, residue_re, residue_im, decay, b_re, b_im;
    step_s = STEP * 1.0e-9;
    for (int k = 0; k < 3; k++) begin
      residue_re = filter_gain_re;
      residue_im = filter_gain_im;
      for (int j = 0; j < 3; j++)
        if (j != k)
          complex_divide(residue_re, residue_im, filter_pole_re[k] - filter_pole_re[j],
                         filter_pole_im[k] - filter_pole_im[j], residue_re, residue_im);
      decay = $exp(2.0 * PI * filter_pole_re[k] * step_s);
      filter_a_re[k] = decay * $cos(2.0 * PI * filter_pole_im[k] * step_s);
      filter_a_im[k] = decay * $sin(2.0 * PI * filter_pole_im[k] * step_s);
      complex_divide(filter_a_re[k] - 1.0, filter_a_im[k], filter_pole_re[k], filter_pole_im[k], re, im);
      complex_multiply(residue_re, residue_im, re, im, b_re, b_im);
      filter_b_re[k] = b_re;
      filter_b_im[k] = b_im;
      filter_re[k] = 0.0;
      filter_im[k] = 0.0;
    end
  endtask

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  initial begin
    // +rxfe_params=FILE overrides PARAMS, so one compiled bench serves every corner
    path = PARAMS;
    void'($value$plusargs("rxfe_params=%s", path));

    // RECEIVE off reads the test path alone, and the receive path stays silent
    if (RECEIVE) begin
      lna_gain    = lookup("lna_gain");
      lna_phase   = lookup("lna_phase_deg") * PI / 180.0;
      mix_gain_i  = lookup("mix_gain_i");
      mix_phase_i = lookup("mix_phase_i_deg") * PI / 180.0;
      mix_gain_q  = lookup("mix_gain_q");
      mix_phase_q = lookup("mix_phase_q_deg") * PI / 180.0;
      bb_gain_i   = lookup("bb_gain_i");
      bb_pole_i   = lookup("bb_pole_i_hz");
      bb_gain_q   = lookup("bb_gain_q");
      bb_pole_q   = lookup("bb_pole_q_hz");
    end
    if (RECEIVE && FILTER) begin
      for (int k = 0; k < 3; k++) begin
        filter_pole_re[k] = lookup($sformatf("cf_pole%0d_re_hz", k + 1));
        filter_pole_im[k] = lookup($sformatf("cf_pole%0d_im_hz", k + 1));
      end
      filter_gain_re   = lookup("cf_gain_re");
      filter_gain_im   = lookup("cf_gain_im");
      filter_direct_re = lookup("cf_direct_re");
      filter_direct_im = lookup("cf_direct_im");
      filter_sections();
    end
    if (RECEIVE && !LINEAR) begin
      lna_iip3 = lookup("lna_iip3_v");
      mix_iip3 = lookup("mix_iip3_v");
      bb_oip3  = lookup("bb_oip3_v");
    end
    nf_db = NOISE ? lookup("nf_db") : 0.0;
    tm_gain[0]  = held_gain("0");
    tm_gain[1]  = held_gain("90");
    tm_gain[2]  = held_gain("180");
    tm_gain[3]  = held_gain("270");
    atest_bias  = lookup("atest_bias_v");
    atest_cm    = lookup("atest_cm_v");

    // one-pole baseband by impulse invariance
    alpha_i = 1.0 - $exp(-2.0 * PI * bb_pole_i * STEP * 1.0e-9);
    alpha_q = 1.0 - $exp(-2.0 * PI * bb_pole_q * STEP * 1.0e-9);

    // Added noise referred to the EMF, (F - 1) times the 200 ohm source at 290 K.
    // Each envelope component carries the EMF's one-sided density over the sample rate.
    noise_sigma = $sqrt((10.0 ** (nf_db / 10.0) - 1.0) * 4.0 * BOLTZMANN * REFERENCE_TEMPERATURE
                        * SOURCE_RESISTANCE / (STEP * 1.0e-9));
    seed = SEED;

    pole_i = 0.0;
    pole_q = 0.0;
    out_i = 0.0;
    out_q = 0.0;
    if_i = 0.0;
    if_q = 0.0;
    atest = 0.0;
    atest_on = 1'b0;
    illegal_states = 0;
  end

  always #(STEP) begin : sample
    real x_re, x_im, scale, y_re, y_im, mix_i, mix_q, tone, sum_re, sum_im, re, im;
    logic [3:0] holds, statics, phases;
    int on;

    // With tm low a static LO level switches its phase on like a hold, and with tm
    // high the predrivers block the LO pins, so the static levels are ignored.
    holds = {hold270, hold180, hold90, hold0};
    statics = {lo_static270, lo_static180, lo_static90, lo_static0};
    phases = tm === 1'b1 ? holds : statics;
    on = $countones(holds) + (tm === 1'b1 ? 0 : $countones(statics));

    // Icarus's $isunknown flags known values too, so an unknown control is found
    // by its reduction instead.
    if (on > 1 || ($countones(holds) == 1 && tm !== 1'b1) || ^{tm, holds} === 1'bx
        || (tm !== 1'b1 && ^statics === 1'bx))
      illegal_states = illegal_states + 1;

    // analog mux
    atest_on = sel0 ^ sel1;
    atest = (sel0 && !sel1) ? atest_bias : (sel1 && !sel0) ? atest_cm : 0.0;

    if (tm === 1'b1 || (tm === 1'b0 && |statics === 1'b1)) begin
      // test path, the phase that is on drives its own path
      tone = test_emf;
      if (NOISE) tone = tone + noise_sigma * gaussian() / $sqrt(2.0);
      pole_i = 0.0;
      pole_q = 0.0;
      out_i = phases[0] ? tm_gain[0] * tone : phases[2] ? tm_gain[2] * tone : 0.0;
      out_q = phases[1] ? tm_gain[1] * tone : phases[3] ? tm_gain[3] * tone : 0.0;

      // Two phases on join their paths' inputs on the transistors, so the model
      // gives no tone rather than a reading that looks right.
      if (on > 1) begin
        out_i = 0.0;
        out_q = 0.0;
      end
    end else if (!RECEIVE) begin
      out_i = 0.0;
      out_q = 0.0;
    end else begin
      x_re = rf_i;
      x_im = rf_q;
      if (NOISE) begin
        x_re = x_re + noise_sigma * gaussian();
        x_im = x_im + noise_sigma * gaussian();
      end

      // LNA
      scale = lna_gain;
      if (!LINEAR) scale = scale * envelope_scale(x_re * x_re + x_im * x_im, lna_iip3);
      y_re = scale * (x_re * $cos(lna_phase) - x_im * $sin(lna_phase));
      y_im = scale * (x_re * $sin(lna_phase) + x_im * $cos(lna_phase));

      // switches, on the LNA's open-circuit envelope
      if (!LINEAR) begin
        scale = envelope_scale(y_re * y_re + y_im * y_im, mix_iip3);
        y_re = scale * y_re;
        y_im = scale * y_im;
      end

      // mixer, each path the real part of its conversion times the envelope
      mix_i = mix_gain_i * (y_re * $cos(mix_phase_i) - y_im * $sin(mix_phase_i));
      mix_q = mix_gain_q * (y_re * $cos(mix_phase_q) - y_im * $sin(mix_phase_q));

      // baseband stage
      pole_i = pole_i + alpha_i * (bb_gain_i * mix_i - pole_i);
      pole_q = pole_q + alpha_q * (bb_gain_q * mix_q - pole_q);
      out_i = LINEAR ? pole_i : cubic(pole_i, bb_oip3);
      out_q = LINEAR ? pole_q : cubic(pole_q, bb_oip3);
    end

    // channel filter on I - jQ, out to I = Re and Q = -Im
    if (RECEIVE && FILTER) begin
      sum_re = filter_direct_re * out_i + filter_direct_im * out_q;
      sum_im = filter_direct_im * out_i - filter_direct_re * out_q;
      for (int k = 0; k < 3; k++) begin
        re = filter_a_re[k] * filter_re[k] - filter_a_im[k] * filter_im[k]
             + filter_b_re[k] * out_i + filter_b_im[k] * out_q;
        im = filter_a_re[k] * filter_im[k] + filter_a_im[k] * filter_re[k]
             + filter_b_im[k] * out_i - filter_b_re[k] * out_q;
        filter_re[k] = re;
        filter_im[k] = im;
        sum_re = sum_re + re;
        sum_im = sum_im + im;
      end
      if_i = sum_re;
      if_q = -sum_im;
    end
  end

endmodule
