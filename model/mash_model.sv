// =============================================================================
// mash_model.sv   Real-number model of the MASH 2-0 modulator
// =============================================================================

module mash_model (
  input  logic       clk,
  input  logic       rst_n,
  output logic [2:0] v1_t,
  output logic [6:0] v2_t
);

  import mash_model_pkg::*;

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------
  string parameter_file;
  real   dbfs;
  real   phase;
  int    tone_bin;
  int    samples;
  int    seed;
  bit    noise_on;
  bit    ideal;
  real   amplitude;
  real   noise_sigma;

  // ---------------------------------------------------------------------------
  // State, differential and per side, in volts from the common mode
  // ---------------------------------------------------------------------------
  real   x1p, x1n, x2p, x2n;
  real   x1, x2;
  real   u;
  real   sum;
  int    n;

  task automatic reset_state();
    x1p = 0.0;
    x1n = 0.0;
    x2p = 0.0;
    x2n = 0.0;
    x1  = 0.0;
    x2  = 0.0;
    n   = 0;
  endtask

  initial begin
    v1_t = '0;
    v2_t = '0;
    reset_state();
    u   = 0.0;
    sum = 0.0;

    if (!$value$plusargs("params=%s", parameter_file)) parameter_file = "";
    dbfs     = plusarg_real("dbfs", -3.0);
    phase    = plusarg_real("phase", 0.0);
    tone_bin = plusarg_int("bin", 129);
    samples  = plusarg_int("samples", 65536);
    seed     = plusarg_int("seed", 1);
    noise_on = plusarg_flag("noise", 1);
    ideal    = plusarg_flag("ideal", 0);
    if (samples < 4) $fatal(1, "+samples=%0d is too short", samples);
    if (tone_bin < 1 || 2 * tone_bin >= samples)
      $fatal(1, "+bin=%0d must lie between 1 and %0d", tone_bin, (samples - 1) / 2);

    load_parameters(parameter_file);
    if (ideal) make_ideal();

    // Two statements keep Verilator from folding 1e-6 * $sqrt(OSR) into one
    // constant, which moves the last bit of the noise away from Icarus's.
    amplitude   = FULL_SCALE * 10.0 ** (dbfs / 20.0);
    noise_sigma = noise_on ? noise_uv * 1e-6 : 0.0;
    noise_sigma = noise_sigma * $sqrt(OSR);
    $display("mash_model: parameters '%s', %.2f dBFS on bin %0d of %0d, seed %0d, noise %0d, ideal %0d",
             parameter_file, dbfs, tone_bin, samples, seed, noise_on, ideal);
  end

  // ---------------------------------------------------------------------------
  // Input sample
  // ---------------------------------------------------------------------------
  // The noise is white over Nyquist, so its in-band rms is noise_uv. The
  // generator is drawn even with noise off so that the seed stream is the same.
  function automatic real input_sample(input int index);
    real tone   = amplitude * $sin(2.0 * 3.14159265358979323846 * tone_bin * index / samples + phase);
    real normal = $dist_normal(seed, 0, 1000000) * 1e-6;
    return tone + noise_sigma * normal;
  endfunction

  // ---------------------------------------------------------------------------
  // Decision and ph2
  // ---------------------------------------------------------------------------
  // The code set at the fall of clk for index n belongs to u[n], which the
  // integrators take in the ph2 that follows. The logic reads it at the next
  // rising edge.
  always @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_state();
      v1_t = '0;
      v2_t = '0;
    end else begin
      u = input_sample(n);

      // Quantizers on the states of the last ph2
      sum  = (wup * u / 2.0 + w1p * x1p + w2p * x2p) - (wun * (-u / 2.0) + w1n * x1n + w2n * x2n);
      v1_t = {sum > thq3, sum > thq2, sum > thq1};
      v2_t = {x2 > thf7, x2 > thf6, x2 > thf5, x2 > thf4, x2 > thf3, x2 > thf2, x2 > thf1};

      integrate_cycle(u, vrefp - vrefn, v1_t, x1p, x1n, x2p, x2n);
      x1 = x1p - x1n;
      x2 = x2p - x2n;
      n++;
    end
  end

endmodule
