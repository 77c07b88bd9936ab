// =============================================================================
// mash_dsp.sv   Combination of the MASH 2-0 stage codes
// =============================================================================

module mash_dsp (
  input  logic               clk,
  input  logic               rst_n,
  input  logic        [2:0]  v1_t,
  input  logic        [6:0]  v2_t,
  input  logic signed [9:0]  trim_n0,
  input  logic signed [9:0]  trim_n1,
  input  logic signed [9:0]  trim_n2,
  input  logic signed [7:0]  trim_lo,
  input  logic signed [7:0]  trim_hi,
  input  logic               test_mode,
  output logic signed [21:0] dout
);

  // ---------------------------------------------------------------------------
  // Sampled codes
  // ---------------------------------------------------------------------------
  logic [2:0] v1_q;
  logic [6:0] v2_q;
  logic       primed;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      v1_q   <= '0;
      v2_q   <= '0;
      primed <= 1'b0;
    end else begin
      v1_q   <= v1_t;
      v2_q   <= v2_t;
      primed <= 1'b1;
    end

  // ---------------------------------------------------------------------------
  // Levels
  // ---------------------------------------------------------------------------
  // The reset contents of the code registers were never sent by the
  // modulator, so their levels read as 0 until the first code is sampled.
  logic        [1:0] ones1;
  logic        [2:0] ones2;
  logic signed [2:0] k1;
  logic signed [3:0] k2;

  assign ones1 = 2'(v1_q[0]) + 2'(v1_q[1]) + 2'(v1_q[2]);
  assign ones2 = 3'(v2_q[0]) + 3'(v2_q[1]) + 3'(v2_q[2]) + 3'(v2_q[3])
               + 3'(v2_q[4]) + 3'(v2_q[5]) + 3'(v2_q[6]);
  assign k1 = primed ? 3'(2 * $signed({1'b0, ones1}) - 3) : 3'sd0;
  assign k2 = primed ? 4'(2 * $signed({1'b0, ones2}) - 7) : 4'sd0;

  // ---------------------------------------------------------------------------
  // Level history
  // ---------------------------------------------------------------------------
  logic signed [2:0] k1_d1, k1_d2;
  logic signed [3:0] k2_d1, k2_d2;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      k1_d1 <= '0;
      k1_d2 <= '0;
      k2_d1 <= '0;
      k2_d2 <= '0;
    end else begin
      k1_d1 <= k1;
      k1_d2 <= k1_d1;
      k2_d1 <= k2;
      k2_d2 <= k2_d1;
    end

  // ---------------------------------------------------------------------------
  // Weighted sum
  // ---------------------------------------------------------------------------
  // dout = 65536 k1[n-2] + 12 L(k1[n-2])
  //      + 3 (k2[n] (4096 + n0) - k2[n-1] (8192 + n1) + k2[n-2] (4096 + n2))
  logic signed [14:0] tap0, tap1, tap2;
  logic signed [18:0] shaped;
  logic signed [7:0]  level_trim;
  logic signed [21:0] sum;

  assign tap0 = 15'sd4096 + 15'(trim_n0);
  assign tap1 = 15'sd8192 + 15'(trim_n1);
  assign tap2 = 15'sd4096 + 15'(trim_n2);
  assign shaped = 19'(k2 * tap0) - 19'(k2_d1 * tap1) + 19'(k2_d2 * tap2);

  assign level_trim = (k1_d2 == -3'sd1) ? trim_lo
                    : (k1_d2 ==  3'sd1) ? trim_hi
                    : 8'sd0;

  assign sum = 22'(k1_d2) * 22'sd65536 + 22'(level_trim) * 22'sd12 + 22'(shaped) * 22'sd3;

  // ---------------------------------------------------------------------------
  // Output register
  // ---------------------------------------------------------------------------
  // A code sampled at one rising edge reaches dout at the next, a latency of
  // one cycle in normal and in test mode.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      dout <= '0;
    else if (test_mode)
      dout <= {12'd0, v1_q, v2_q};
    else
      dout <= sum;

endmodule
