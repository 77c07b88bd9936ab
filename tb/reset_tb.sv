// =============================================================================
// reset_tb.sv   Unknown output bits of mash_dsp at and after reset
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

  localparam realtime HALF_PERIOD = 976.5625ns;   // 512 kHz
  localparam int      IDLE_CHECKS = 8;
  localparam int      CYCLES      = 24;
  localparam int      SEED        = 4242;

  logic        clk;
  logic        rst_n;
  logic [2:0]  v1_t;
  logic [6:0]  v2_t;
  logic [9:0]  trim_n0, trim_n1, trim_n2;
  logic [7:0]  trim_lo, trim_hi;
  logic        test_mode;
  logic [21:0] dout;

  int unknown_outputs = 0;
  int checked         = 0;
  int first_mode      = 0;
  int seed            = SEED;

  mash_dsp dut (
    .clk, .rst_n, .v1_t, .v2_t,
    .trim_n0, .trim_n1, .trim_n2, .trim_lo, .trim_hi,
    .test_mode, .dout
  );

  task automatic check();
    checked++;
    foreach (dout[bit_index])
      if ($isunknown(dout[bit_index]))
        unknown_outputs++;
  endtask

  task automatic new_codes();
    logic [3:0] ones2;
    logic [1:0] ones1;

    ones1 = 2'($unsigned($random(seed)) % 4);
    ones2 = 4'($unsigned($random(seed)) % 8);
    v1_t  = 3'((4'b1 << ones1) - 1);
    v2_t  = 7'((8'b1 << ones2) - 1);
  endtask

  initial begin
    void'($value$plusargs("first_mode=%d", first_mode));

    // Every input unknown, and no clock edge before reset
    {clk, rst_n, v1_t, v2_t, trim_n0, trim_n1, trim_n2, trim_lo, trim_hi, test_mode} = 'x;

    // Reset with the clock stopped, so that only the reset clears registers
    #100ns rst_n = 1'b0;
    #1ns check();
    clk = 1'b0;
    repeat (IDLE_CHECKS) #(HALF_PERIOD) check();

    // Inputs driven during reset
    new_codes();
    {trim_n0, trim_n1, trim_n2} = {10'sd300, -10'sd77, 10'sd511};
    {trim_lo, trim_hi}          = {-8'sd128, 8'sd45};
    test_mode                   = first_mode[0];
    #(HALF_PERIOD) check();
    #(HALF_PERIOD / 3) rst_n = 1'b1;
    #1ns check();

    // Clocked, with new codes on every falling edge
    for (int cycle = 1; cycle <= CYCLES; cycle++) begin
      #(HALF_PERIOD) clk = 1'b1;
      #(HALF_PERIOD / 2) check();
      #(HALF_PERIOD / 2) clk = 1'b0;
      new_codes();
      if (cycle == CYCLES / 2)
        test_mode = ~test_mode;
    end

    if (first_mode[0])
      $display("checked %0d words, test mode first after reset", checked);
    else
      $display("checked %0d words, normal mode first after reset", checked);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
