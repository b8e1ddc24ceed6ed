// hl_fbcount: the lock detector's count of fb edges (design review R28).
//
// fb rising edges are counted in the fb domain by a Gray counter. The reference domain samples it
// on the reference's FALLING edges (two flops, both on the falling edge), so every window of the
// lock detector ends on a falling edge. In lock the modulator moves fb by at most +-2 oscillator
// cycles (+-0.8 ns) about the reference's rising edge, 5 ns away from any sampling instant: the
// Gray word is still when sampled and a locked loop reads exactly one fb edge per reference cycle.
// (Sampled on rising edges, a window would read M +- 1 in about half the windows with no slip.)
// A dead fb leaves the count still: no handshake waits on it.

module hl_fbcount #(
  parameter int unsigned CW = 8   // 2^CW > fb edges in the longest window (fb <= 140 MHz)
) (
  input  logic          clk_i,   // reference clock
  input  logic          rst_ni,  // asynchronous reset, active low
  input  logic          fb_i,    // retimed feedback clock, asynchronous
  output logic [CW-1:0] cnt_o    // fb edges, binary, as sampled at a falling edge of clk_i
);

  // ---- fb domain: Gray counter ----
  logic [CW-1:0] bin_q, gray_q, bin_d;

  assign bin_d = bin_q + CW'(1);

  always_ff @(posedge fb_i or negedge rst_ni) begin
    if (!rst_ni) begin
      bin_q  <= '0;
      gray_q <= '0;
    end else begin
      bin_q  <= bin_d;
      gray_q <= bin_d ^ (bin_d >> 1);
    end
  end

  // ---- sampled on the reference's falling edges: the windows' ends ----
  logic [CW-1:0] s1_q, s2_q;

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      s1_q <= '0;
      s2_q <= '0;
    end else begin
      s1_q <= gray_q;
      s2_q <= s1_q;
    end
  end

  // Taken once more on the rising edge (a half cycle with no logic), so that the Gray decode and
  // the lock detector's subtraction and compare have a whole reference cycle (across the half
  // cycle they missed set-up by 2.1 ns at the logic flow's slow corner). The window's count is the
  // one sampled at its falling edge, read a cycle later.
  logic [CW-1:0] s3_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      s3_q <= '0;
    end else begin
      s3_q <= s2_q;
    end
  end

  // Gray to binary.
  always_comb begin
    cnt_o[CW-1] = s3_q[CW-1];
    for (int i = int'(CW) - 2; i >= 0; i--) begin
      cnt_o[i] = cnt_o[i+1] ^ s3_q[i];
    end
  end

endmodule
