// =============================================================================
// logic_tb.sv   Self-checking bench of mash_dsp around the model
// =============================================================================

`timescale 1ns / 1ps

module logic_tb;

  localparam realtime HALF_PERIOD  = 976.5625ns;   // 512 kHz
  localparam int      SEGMENT      = 160;
  localparam int      TEST_SEGMENT = 40;
  localparam int      RANDOM_SETS  = 4;
  localparam int      SEED         = 20250;
  localparam int      MIN_WORDS    = 2000;
  localparam int      SHOWN        = 10;

  logic               clk         = 1'b0;
  logic               model_rst_n;
  logic               dsp_rst_n;
  logic        [2:0]  v1_t;
  logic        [6:0]  v2_t;
  logic signed [9:0]  trim_n0     = '0;
  logic signed [9:0]  trim_n1     = '0;
  logic signed [9:0]  trim_n2     = '0;
  logic signed [7:0]  trim_lo     = '0;
  logic signed [7:0]  trim_hi     = '0;
  logic               test_mode   = 1'b0;
  logic signed [21:0] dout;

  mash_model model (.clk, .rst_n(model_rst_n), .v1_t, .v2_t);

  mash_dsp dut (
    .clk, .rst_n(dsp_rst_n), .v1_t, .v2_t,
    .trim_n0, .trim_n1, .trim_n2, .trim_lo, .trim_hi,
    .test_mode, .dout
  );

  always #HALF_PERIOD clk = ~clk;

  // ---------------------------------------------------------------------------
  // Reference
  // ---------------------------------------------------------------------------
  // The last three levels and codes, newest first. A reset fills them with
  // zeros, which the first words after it must read as absent samples.
  int         stage1[$] = '{0, 0, 0};
  int         stage2[$] = '{0, 0, 0};
  logic [9:0] codes[$]  = '{0, 0, 0};
  int         expected  = 0;
  int         compared  = 0;
  int         failures  = 0;
  int         seed      = SEED;
  bit         seen1[-3:3];
  bit         seen2[-7:7];
  int         levels1, levels2;
  int         words_file = 0;
  string      words_path;
  string      record;

  function automatic int reference_word();
    int level_trim;

    if (test_mode)
      return int'(codes[0]);

    level_trim = (stage1[2] == -1) ? int'(trim_lo) : (stage1[2] == 1) ? int'(trim_hi) : 0;
    return 65536 * stage1[2] + 12 * level_trim
         + 12288 * (stage2[0] - 2 * stage2[1] + stage2[2])
         + 3 * (stage2[0] * int'(trim_n0) - stage2[1] * int'(trim_n1) + stage2[2] * int'(trim_n2));
  endfunction

  // Word due at this edge, then the code sampled at it
  always @(posedge clk or negedge dsp_rst_n)
    if (!dsp_rst_n) begin
      stage1   = '{0, 0, 0};
      stage2   = '{0, 0, 0};
      codes    = '{0, 0, 0};
      expected = 0;
      record   = "0 0 0 0 0 0 0 0000000000";
    end else begin
      expected = reference_word();
      record   = $sformatf("1 %b %0d %0d %0d %0d %0d %b", test_mode,
                           trim_n0, trim_n1, trim_n2, trim_lo, trim_hi, {v1_t, v2_t});
      if (!test_mode && stage1[2] != 0)
        seen1[stage1[2]] = 1;
      if (!test_mode && stage2[0] != 0)
        seen2[stage2[0]] = 1;
      stage1.push_front(2 * $countones(v1_t) - 3);
      stage2.push_front(2 * $countones(v2_t) - 7);
      codes.push_front({v1_t, v2_t});
      void'(stage1.pop_back());
      void'(stage2.pop_back());
      void'(codes.pop_back());
    end

  // ---------------------------------------------------------------------------
  // Comparison
  // ---------------------------------------------------------------------------
  task automatic compare(input string where);
    compared++;
    if (dout !== 22'(expected)) begin
      failures++;
      if (failures <= SHOWN)
        $display("mismatch at %0t ns (%s): dout %0d, expected %0d, test_mode %b",
                 $time, where, dout, expected, test_mode);
    end
  endtask

  // Each record holds the mode and trims of the word, the code sampled at
  // the same edge and the word itself, for an outside check
  always @(negedge clk)
    if (model_rst_n) begin
      compare(dsp_rst_n ? "word" : "reset");
      if (words_file != 0)
        $fdisplay(words_file, "%s %0d", record, dout);
    end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  task automatic run(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  task automatic set_trims(input int n0, input int n1, input int n2, input int lo, input int hi);
    @(negedge clk);
    trim_n0 = 10'(n0);
    trim_n1 = 10'(n1);
    trim_n2 = 10'(n2);
    trim_lo = 8'(lo);
    trim_hi = 8'(hi);
  endtask

  // Reset lands between edges, and dout is checked at once
  task automatic reset_dsp(input int cycles);
    @(negedge clk);
    #(HALF_PERIOD / 3);
    dsp_rst_n = 1'b0;
    #1ns;
    compare("reset asserted");
    run(cycles);
    #(HALF_PERIOD / 2);
    dsp_rst_n = 1'b1;
  endtask

  initial begin
    if ($value$plusargs("words=%s", words_path)) begin
      words_file = $fopen(words_path, "w");
      if (words_file == 0)
        $fatal(1, "cannot write %s", words_path);
    end

    #1ns;
    model_rst_n = 1'b0;
    dsp_rst_n   = 1'b0;
    #(HALF_PERIOD / 2);
    model_rst_n = 1'b1;
    run(4);
    #(HALF_PERIOD / 4);
    dsp_rst_n = 1'b1;

    // Trim sets
    set_trims(0, 0, 0, 0, 0);                 run(SEGMENT);
    set_trims(511, -512, 511, -128, 127);     run(SEGMENT);
    set_trims(-512, 511, -512, 127, -128);    run(SEGMENT);
    set_trims(511, 511, 511, 127, 127);       run(SEGMENT);
    set_trims(-512, -512, -512, -128, -128);  run(SEGMENT);
    set_trims(37, -201, 154, -45, 88);        run(SEGMENT);

    // Test mode and back
    @(negedge clk) test_mode = 1'b1;          run(TEST_SEGMENT);
    @(negedge clk) test_mode = 1'b0;          run(SEGMENT);

    // Reset within the run
    reset_dsp(5);                             run(SEGMENT);
    @(negedge clk) test_mode = 1'b1;
    reset_dsp(3);                             run(TEST_SEGMENT);
    @(negedge clk) test_mode = 1'b0;          run(SEGMENT);

    // Seeded trim sets
    repeat (RANDOM_SETS) begin
      set_trims($random(seed) % 512, $random(seed) % 512, $random(seed) % 512,
                $random(seed) % 128, $random(seed) % 128);
      run(SEGMENT);
    end

    levels1 = 0;
    levels2 = 0;
    foreach (seen1[k]) levels1 += seen1[k];
    foreach (seen2[k]) levels2 += seen2[k];
    $display("compared %0d words, stage-1 levels %0d, stage-2 levels %0d",
             compared, levels1, levels2);
    $display("failures = %0d", failures);
    if (compared < MIN_WORDS)
      $fatal(1, "only %0d words compared, at least %0d expected", compared, MIN_WORDS);
    if (levels1 != 4)
      $fatal(1, "the codes reached %0d of the 4 stage-1 levels, so a level trim went untested", levels1);
    if (levels2 < 3)
      $fatal(1, "the codes reached only %0d stage-2 levels", levels2);
    if (words_file != 0) begin
      $fclose(words_file);
      words_file = 0;
    end
    $finish;
  end

endmodule
