// =============================================================================
// model_tb.sv   Model and logic, recording dout
// =============================================================================

`timescale 1ns / 100fs

module model_tb;

  import mash_model_pkg::*;

  localparam real PERIOD = 1953.125;   // ns, 512 kHz

  // ---------------------------------------------------------------------------
  // Connections
  // ---------------------------------------------------------------------------
  logic               clk   = 1'b0;
  logic               rst_n = 1'b0;
  logic        [2:0]  v1_t;
  logic        [6:0]  v2_t;
  logic signed [9:0]  trim_n0, trim_n1, trim_n2;
  logic signed [7:0]  trim_lo, trim_hi;
  logic               test_mode;
  logic signed [21:0] dout;

  mash_model model (.clk, .rst_n, .v1_t, .v2_t);

  mash_dsp dsp (.clk, .rst_n, .v1_t, .v2_t, .trim_n0, .trim_n1, .trim_n2,
                .trim_lo, .trim_hi, .test_mode, .dout);

  always #(PERIOD / 2.0) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------
  string out_file, states_file;
  int    discard, samples;
  int    out, states;

  function automatic int trim_value(input string name, input int width);
    int number = plusarg_int(name, 0);
    if (number < -(1 << (width - 1)) || number >= (1 << (width - 1)))
      $fatal(1, "+%s=%0d does not fit %0d bits", name, number, width);
    return number;
  endfunction

  initial begin
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "model_tb needs +out=FILE");
    if (!$value$plusargs("states=%s", states_file)) states_file = "";
    discard   = plusarg_int("discard", 512);
    samples   = plusarg_int("samples", 65536);
    test_mode = plusarg_flag("test_mode", 0);
    trim_n0   = 10'(trim_value("trim_n0", 10));
    trim_n1   = 10'(trim_value("trim_n1", 10));
    trim_n2   = 10'(trim_value("trim_n2", 10));
    trim_lo   = 8'(trim_value("trim_lo", 8));
    trim_hi   = 8'(trim_value("trim_hi", 8));
    if (discard < 0) $fatal(1, "+discard=%0d is negative", discard);
    if (samples < 1) $fatal(1, "+samples=%0d is too short", samples);

    out = $fopen(out_file, "w");
    if (out == 0) $fatal(1, "cannot write '%s'", out_file);
    if (states_file != "") begin
      states = $fopen(states_file, "w");
      if (states == 0) $fatal(1, "cannot write '%s'", states_file);
    end

    // Reset
    repeat (4) @(posedge clk);
    #(PERIOD / 4.0) rst_n = 1'b1;

    // Record
    // Words and states are read a quarter period after the rising edge, clear
    // of the model's update at the falling edge and of the logic's registers.
    repeat (discard) @(posedge clk);
    for (int index = 0; index < samples; index++) begin
      @(posedge clk);
      #(PERIOD / 4.0);
      if ($isunknown(dout)) $fatal(1, "dout is unknown in recorded cycle %0d", index);
      $fdisplay(out, "%0d", dout);
      if (states_file != "") $fdisplay(states, "%.15e %.15e", model.x1, model.x2);
    end

    $fclose(out);
    if (states_file != "") $fclose(states);
    $display("model_tb: %0d words to %s after %0d cycles, %0d integrator steps held at the rail",
             samples, out_file, discard, rail_hits);
    $finish;
  end

endmodule
