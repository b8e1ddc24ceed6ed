// hl_search: successive-approximation band search over the 5-bit bank (design review R5, S2).
//
// The sequencer holds vtune at vmid (hold) and the divider at P = 6, S = 0 with the MASH held
// (search_o) for the whole search, so pck is exactly the oscillator divided by 4. Each step:
//   trial = result | (1 << bit); wait SettleCycles for the bank to settle; count pck over
//   SearchCycles reference cycles (hl_cgcount, +-1 count); keep the bit when count <= target.
// Target: fosc = N x 100 MHz, pck = fosc / 4, so over SearchCycles reference cycles
//   T = round(SearchCycles x N / 4),  N = int_word + frac_word / 2^24    (36 N at 144 cycles).
// With 144 cycles one count is about a quarter of a band (a band is about 4 counts at 11 MHz).
// After five steps r is the highest band whose count is <= T; r + 1 was counted too (the last
// rejected trial) unless r = 31, and r itself (the last kept trial) unless r = 0. The result is
// rounded to the nearer of r and r + 1: r + 1 when count(r + 1) - T < T - count(r).
// A dead oscillator counts zero at every step: the search ends on band 31 (an end code), and the
// sequencer's window check turns that into cal_fail (design review R11).
// Time: 5 x (SettleCycles + SearchCycles) + 1 reference cycles, 7.6 us at 100 MHz.

module hl_search #(
  parameter int unsigned SettleCycles = 8,    // bank switch settling before each count
  parameter int unsigned SearchCycles = 144   // reference cycles a count (architecture)
) (
  input  logic        clk_i,      // reference clock
  input  logic        rst_ni,     // asynchronous reset, active low
  input  logic        start_i,    // one-cycle pulse: start a search
  input  logic [4:0]  int_i,      // integer word (24 or 25)
  input  logic [23:0] frac_i,     // fractional word
  input  logic [11:0] cnt_i,      // running pck count (hl_cgcount)
  output logic [4:0]  band_o,     // band under test, then the result
  output logic        busy_o,     // searching
  output logic        done_o      // one-cycle pulse: band_o holds the result
);

  typedef enum logic [2:0] {
    Idle,
    Settle,
    Count,
    Decide,
    Round
  } state_e;

  state_e      state_q, state_d;
  logic [4:0]  res_q, res_d;        // bits decided so far
  logic [2:0]  idx_q, idx_d;        // bit under test, 4..0
  logic [7:0]  timer_q, timer_d;
  logic [11:0] c0_q, c0_d;          // count at the window's start
  logic [11:0] clo_q, clo_d;        // count of the last kept trial (band r)
  logic [11:0] chi_q, chi_d;        // count of the last rejected trial (band r + 1)
  logic        hlo_q, hlo_d, hhi_q, hhi_d;
  logic [4:0]  trial;
  logic [11:0] diff;
  logic        done_d, done_q;

  // ---- target count, T = round(SearchCycles x (int + frac / 2^24) / 4) ----
  localparam int unsigned TW = 40;
  logic [TW-1:0] word_n, num;
  // target_q: the target registered, so the multiplier has a clock cycle of its own and the Decide
  // and Round comparisons start from a flop (the logic's flow missed set-up by 4 ns at its slow
  // corner with the two in one cycle). The words are static during a search; a write lands a cycle later.
  logic [11:0]   target, target_q;

  assign word_n = {{(TW-29){1'b0}}, int_i, frac_i};                 // N x 2^24
  assign num    = word_n * TW'(SearchCycles) + (TW'(1) << 25);      // + half an LSB of the result
  assign target = num[37:26];                                       // / (4 x 2^24)

  logic unused_num;                                                 // below the rounding, or zero
  assign unused_num = ^{num[TW-1:38], num[25:0]};

  assign trial = res_q | (5'd1 << idx_q);
  assign diff  = cnt_i - c0_q;                                       // modulo 4096

  always_comb begin
    state_d = state_q;
    res_d   = res_q;
    idx_d   = idx_q;
    timer_d = timer_q;
    c0_d    = c0_q;
    clo_d   = clo_q;
    chi_d   = chi_q;
    hlo_d   = hlo_q;
    hhi_d   = hhi_q;
    done_d  = 1'b0;
    unique case (state_q)
      Idle: begin
        if (start_i) begin
          state_d = Settle;
          res_d   = '0;
          idx_d   = 3'd4;
          timer_d = 8'(SettleCycles - 1);
          hlo_d   = 1'b0;
          hhi_d   = 1'b0;
        end
      end
      Settle: begin
        if (timer_q == '0) begin
          state_d = Count;
          c0_d    = cnt_i;
          timer_d = 8'(SearchCycles - 2);  // Decide acts SearchCycles clocks after c0 is taken
        end else begin
          timer_d = timer_q - 8'd1;
        end
      end
      Count: begin
        if (timer_q == '0) begin
          state_d = Decide;
        end else begin
          timer_d = timer_q - 8'd1;
        end
      end
      Decide: begin
        // the count is read SearchCycles clocks after c0 was taken
        if (diff <= target_q) begin
          res_d = trial;
          clo_d = diff;
          hlo_d = 1'b1;
        end else begin
          chi_d = diff;
          hhi_d = 1'b1;
        end
        if (idx_q == 3'd0) begin
          state_d = Round;
        end else begin
          idx_d   = idx_q - 3'd1;
          state_d = Settle;
          timer_d = 8'(SettleCycles - 1);
        end
      end
      Round: begin
        if (hlo_q && hhi_q && ((chi_q - target_q) < (target_q - clo_q))) begin
          res_d = res_q + 5'd1;
        end
        state_d = Idle;
        done_d  = 1'b1;
      end
      default: state_d = Idle;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= Idle;
      res_q   <= 5'd16;
      idx_q   <= 3'd4;
      timer_q <= '0;
      c0_q    <= '0;
      clo_q   <= '0;
      chi_q   <= '0;
      hlo_q   <= 1'b0;
      hhi_q   <= 1'b0;
      done_q  <= 1'b0;
      target_q <= '0;
    end else begin
      state_q <= state_d;
      res_q   <= res_d;
      idx_q   <= idx_d;
      timer_q <= timer_d;
      c0_q    <= c0_d;
      clo_q   <= clo_d;
      chi_q   <= chi_d;
      hlo_q   <= hlo_d;
      hhi_q   <= hhi_d;
      done_q  <= done_d;
      target_q <= target;
    end
  end

  assign band_o = (state_q == Settle || state_q == Count || state_q == Decide) ? trial : res_q;
  assign busy_o = (state_q != Idle);
  assign done_o = done_q;

endmodule
