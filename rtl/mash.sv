// mash: pipelined 24-bit MASH 1-1-1 delta-sigma modulator with one-bit first-stage dither.
//
// Structure as in "A 0.13 um CMOS Delta-Sigma fractional-N frequency synthesizer for WLAN
// transceivers" (Journal of Semiconductors, 2011), section 2.4, Eq. (3)-(7): three first-order
// accumulators in cascade, each one fed the previous one's residue, and the carries combined as
//   N = I + C1 + (1 - z^-1) C2 + (1 - z^-1)^2 C3                                   (Eq. 3)
// so that the residues of stages 1 and 2 cancel and
//   N = I + F + (1 - z^-1)^3 E3                                                    (Eq. 7)
// with F = frac_i / 2^24 and E3 the third stage's quantisation error.
//
// Pipelining between the stages. Stage 2 adds stage 1's residue from its register, one clock
// late, and stage 3 adds stage 2's registered residue. With M = 2^24, X = frac_i + dither and
// R_k the residue:
//   C1 = X/M - (1 - z^-1) R1/M
//   C2 = z^-1 R1/M - (1 - z^-1) R2/M
//   C3 = z^-1 R2/M - (1 - z^-1) R3/M
// and the error-cancellation network is delayed to match:
//   Y  = z^-2 C1 + z^-1 (1 - z^-1) C2 + (1 - z^-1)^2 C3 = z^-2 X/M - (1 - z^-1)^3 R3/M
// so the noise transfer function stays (1 - z^-1)^3; only the signal path gains a delay.
//
// Pipelining inside each accumulator. A 24-bit add in one clock misses the 140 MHz budget on the
// kit's slow cells, so each accumulator is two 12-bit halves: the low half's carry is
// registered (cl*_q) and added by the high half on the next clock, and every high half (the
// fractional word's too, frac_hi_q) runs one clock behind its low half. Each high half then
// holds, one clock late, exactly what a 24-bit accumulator would, and all three stage carries
// come one clock late together, so the equations above hold unchanged with one more delay.
// The carries are registered (c*_q) before the network and y is registered (y_q) after it; N is
// formed from y_q and registered as P and S (p_q, s_q), so the ports see a flop. The longest path
// is one 12-bit add with carry-in and carry-out; y_q appears 5 clocks after the low half of the
// fractional word and the dither bit that made it, and P and S 6 clocks after.
//
// Dither. A 23-bit maximal-length LFSR (x^23 + x^18 + 1, XNOR feedback, fixed seed LfsrSeed)
// gives one bit a clock, added at the first accumulator's LSB (its carry-in). It enters the
// output as d/2^24 added to the fraction: a mean offset of 2^-25 (3e-8 of a ratio) and a white
// term far below the shaped noise. This differs from the shaped dither term of Eq. (5)-(7) in
// the paper, whose dither enters after the first loop. XNOR feedback locks up only in the
// all-ones state, so the seed may be zero: every flop of the block then resets to zero, and a
// two-state simulator (Verilator under d_cosim) that starts all flops at zero starts in the
// reset state even when rst_ni is low from the first step and never shows it a falling edge.
//
// Output. y = c1 + dC2 + ddC3 lies in -3..+4. N = int_i + y is delivered as N = 4 p_o + s_o,
// p_o = N[4:2], s_o = N[1:0]. With int_i 24 or 25, N is 21..29: P 5..7, S 0..3, S < P, as the
// pulse-swallow counters need. An int_i outside 24..25 is outside the specification; N is then
// held to 21..29 so that the counters never see S >= P, and the mean ratio is not I + F.
// N is formed from y_q and int_i (a static word) and registered as P and S (p_q, s_q): the
// counters take P and S one division after the modulator's clock edge, less about 1 ns outside
// the block, and the add and the hold to 21..29 after y_q did not fit that on the kit's slow
// cells. The stage delays only the signal path; the output is y one clock late.
//
// Reset (design review R11). rst_ni is asynchronous, low until the oscillator runs. A two-flop
// synchroniser passes it on as rst_run_n: asserted at once, released on a rising edge of
// clk_i. Every flop resets asynchronously, so with no divided clock at all the outputs are
// defined: until the output flops first load (out_run_q), p_o and s_o show N = int_i held to
// 21..29 (the integer ratio with zero offset). The modulator leaves reset in step with its clock:
// the accumulators, p_q, s_q and out_run_q first move on the third rising edge of clk_i after
// rst_ni rises, when y_q still holds 0, so N = int_i on every edge until y moves.
//
// Clock: clk_i is the divided clock, up to 122 MHz; budget 140 MHz at ss.

module mash #(
  parameter logic [22:0] LfsrSeed = 23'h000000   // dither LFSR's fixed seed (not all ones)
) (
  input  logic        clk_i,   // divided clock
  input  logic        rst_ni,  // asynchronous reset, active low
  input  logic [4:0]  int_i,   // integer word, 24 or 25
  input  logic [23:0] frac_i,  // fractional word, F = frac_i / 2^24 (step 100 MHz / 2^24)
  output logic [2:0]  p_o,     // N = 4 p_o + s_o, p_o 5..7
  output logic [1:0]  s_o      // s_o 0..3, s_o < p_o
);

  localparam int unsigned LoW = 12;  // low half of each accumulator
  localparam int unsigned HiW = 12;  // high half, one clock behind

  // ---------------------------------------------------------------------------------------
  // Reset release synchroniser: asynchronous assertion, release on clk_i.
  // ---------------------------------------------------------------------------------------
  logic [1:0] rst_sync_q;
  logic       rst_run_n;  // rst_ni, asserted at once and released on a rising edge of clk_i

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rst_sync_q <= 2'b00;
    end else begin
      rst_sync_q <= {rst_sync_q[0], 1'b1};
    end
  end

  // Every other flop resets from rst_run_n, so no enable sits in the data paths; the flow
  // buffers this net and checks its recovery against clk_i.
  assign rst_run_n = rst_sync_q[1];

  // ---------------------------------------------------------------------------------------
  // Dither: Fibonacci LFSR, taps 23 and 18, XNOR feedback; dither bit = its top bit.
  // ---------------------------------------------------------------------------------------
  logic [22:0] lfsr_q, lfsr_d;
  logic        dither;

  assign dither = lfsr_q[22];
  assign lfsr_d = {lfsr_q[21:0], ~(lfsr_q[22] ^ lfsr_q[17])};

  always_ff @(posedge clk_i or negedge rst_run_n) begin
    if (!rst_run_n) begin
      lfsr_q <= LfsrSeed;
    end else begin
      lfsr_q <= lfsr_d;
    end
  end

  // ---------------------------------------------------------------------------------------
  // Three accumulators, each a low and a high half. Each sum is one bit wider than its half;
  // its top bit is the carry. Stage k adds stage k-1's halves from their registers.
  // ---------------------------------------------------------------------------------------
  logic [LoW-1:0] lo1_q, lo2_q, lo3_q;      // low halves
  logic [HiW-1:0] hi1_q, hi2_q, hi3_q;      // high halves, one clock behind
  logic           cl1_q, cl2_q, cl3_q;      // low halves' carries, into the high halves
  logic [HiW-1:0] frac_hi_q;                // frac_i's high half, one clock behind
  logic [LoW:0]   slo1, slo2, slo3;
  logic [HiW:0]   shi1, shi2, shi3;
  logic           c1, c2, c3;

  assign slo1 = {1'b0, lo1_q} + {1'b0, frac_i[LoW-1:0]} + {{LoW{1'b0}}, dither};  // X = F + d
  assign shi1 = {1'b0, hi1_q} + {1'b0, frac_hi_q} + {{HiW{1'b0}}, cl1_q};
  assign slo2 = {1'b0, lo2_q} + {1'b0, lo1_q};                                    // R1, z^-1
  assign shi2 = {1'b0, hi2_q} + {1'b0, hi1_q} + {{HiW{1'b0}}, cl2_q};
  assign slo3 = {1'b0, lo3_q} + {1'b0, lo2_q};                                    // R2, z^-1
  assign shi3 = {1'b0, hi3_q} + {1'b0, hi2_q} + {{HiW{1'b0}}, cl3_q};
  assign c1   = shi1[HiW];
  assign c2   = shi2[HiW];
  assign c3   = shi3[HiW];

  always_ff @(posedge clk_i or negedge rst_run_n) begin
    if (!rst_run_n) begin
      lo1_q     <= '0;
      lo2_q     <= '0;
      lo3_q     <= '0;
      cl1_q     <= 1'b0;
      cl2_q     <= 1'b0;
      cl3_q     <= 1'b0;
      hi1_q     <= '0;
      hi2_q     <= '0;
      hi3_q     <= '0;
      frac_hi_q <= '0;
    end else begin
      lo1_q     <= slo1[LoW-1:0];
      lo2_q     <= slo2[LoW-1:0];
      lo3_q     <= slo3[LoW-1:0];
      cl1_q     <= slo1[LoW];
      cl2_q     <= slo2[LoW];
      cl3_q     <= slo3[LoW];
      hi1_q     <= shi1[HiW-1:0];
      hi2_q     <= shi2[HiW-1:0];
      hi3_q     <= shi3[HiW-1:0];
      frac_hi_q <= frac_i[LoW+HiW-1:LoW];
    end
  end

  // ---------------------------------------------------------------------------------------
  // Error-cancellation network, delayed to match the pipeline:
  //   y = z^-2 c1 + z^-1 (1 - z^-1) c2 + (1 - z^-1)^2 c3, all on registered carries.
  // ---------------------------------------------------------------------------------------
  logic [2:0] c1_q, c2_q, c3_q;  // [0]: carry one clock late, [1]: two, [2]: three
  logic signed [3:0] y_d, y_q;   // -3..+4

  always_ff @(posedge clk_i or negedge rst_run_n) begin
    if (!rst_run_n) begin
      c1_q <= '0;
      c2_q <= '0;
      c3_q <= '0;
    end else begin
      c1_q <= {c1_q[1:0], c1};
      c2_q <= {c2_q[1:0], c2};
      c3_q <= {c3_q[1:0], c3};
    end
  end

  assign y_d = $signed({3'b000, c1_q[2]})                                    // z^-2 C1
             + $signed({3'b000, c2_q[1]}) - $signed({3'b000, c2_q[2]})       // z^-1 (1 - z^-1) C2
             + $signed({3'b000, c3_q[0]}) - $signed({2'b00, c3_q[1], 1'b0})  // (1 - z^-1)^2 C3
             + $signed({3'b000, c3_q[2]});

  always_ff @(posedge clk_i or negedge rst_run_n) begin
    if (!rst_run_n) begin
      y_q <= '0;
    end else begin
      y_q <= y_d;
    end
  end

  // ---------------------------------------------------------------------------------------
  // N = int_i + y_q, held to 21..29, split as N = 4P + S and registered. Until the first load,
  // the ports show the integer word alone, held the same way.
  // ---------------------------------------------------------------------------------------
  localparam logic signed [6:0] NMin = 7'sd21;
  localparam logic signed [6:0] NMax = 7'sd29;

  logic signed [6:0] n_sum, n_int;
  logic        [4:0] n_out, n_rst, n_show;
  logic        [2:0] p_q;         // P of N = int_i + y_q, one clock after y_q
  logic        [1:0] s_q;         // S of the same N
  logic              out_run_q;   // p_q and s_q have loaded: the ports show them

  assign n_sum = $signed({2'b00, int_i}) + 7'(y_q);
  assign n_out = (n_sum < NMin) ? 5'(NMin) :
                 (n_sum > NMax) ? 5'(NMax) : n_sum[4:0];
  assign n_int = $signed({2'b00, int_i});                      // y = 0 in reset
  assign n_rst = (n_int < NMin) ? 5'(NMin) :
                 (n_int > NMax) ? 5'(NMax) : n_int[4:0];

  always_ff @(posedge clk_i or negedge rst_run_n) begin
    if (!rst_run_n) begin
      p_q       <= '0;
      s_q       <= '0;
      out_run_q <= 1'b0;
    end else begin
      p_q       <= n_out[4:2];
      s_q       <= n_out[1:0];
      out_run_q <= 1'b1;
    end
  end

  // A flop and one select to the ports; n_rst is static while the modulator runs.
  assign n_show = out_run_q ? {p_q, s_q} : n_rst;
  assign p_o    = n_show[4:2];
  assign s_o    = n_show[1:0];

endmodule
