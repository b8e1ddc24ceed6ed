// hl_lockdet: lock windows (design review R28, S3).
//
// Free-running windows of LockWindow reference cycles. At each window's end (win_o, one cycle)
// exact_o says whether the fb count over the window was exactly M = LockWindow: in lock fb runs
// at fosc / N = 100 MHz, one edge a reference cycle (N x LockWindow oscillator cycles a window).
// The count comes from hl_fbcount, sampled on the reference's falling edges, so the window's ends
// are falling edges. lo_o and hi_o are vwin's flags (synchronised) as they stood at the window's
// end, in_o both low; the sequencer uses them before lock only.

module hl_lockdet #(
  parameter int unsigned LockWindow = 32,  // reference cycles a window, M = LockWindow
  parameter int unsigned CW         = 8    // width of the fb count
) (
  input  logic          clk_i,    // reference clock
  input  logic          rst_ni,   // asynchronous reset, active low
  input  logic [CW-1:0] fbcnt_i,  // fb edges (hl_fbcount)
  input  logic          lo_i,     // vwin: vtune below its window (asynchronous)
  input  logic          hi_i,     // vwin: vtune above its window (asynchronous)
  output logic          win_o,    // one cycle at each window's end
  output logic          exact_o,  // with win_o: the window held exactly M fb edges
  output logic          in_o,     // with win_o: vtune inside the window
  output logic          lo_o,     // lo at the last window's end
  output logic          hi_o      // hi at the last window's end
);

  logic [1:0] lohi_s;

  hl_sync #(.Width(2)) u_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    ({lo_i, hi_i}),
    .q_o    (lohi_s)
  );

  localparam int unsigned TW = $clog2(LockWindow);

  logic [TW-1:0] timer_q;
  logic [CW-1:0] prev_q, diff;
  logic          win_q, exact_q, lo_q, hi_q;

  assign diff = fbcnt_i - prev_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      timer_q <= '0;
      prev_q  <= '0;
      win_q   <= 1'b0;
      exact_q <= 1'b0;
      lo_q    <= 1'b0;
      hi_q    <= 1'b0;
    end else begin
      win_q <= 1'b0;
      if (timer_q == TW'(LockWindow - 1)) begin
        timer_q <= '0;
        prev_q  <= fbcnt_i;
        win_q   <= 1'b1;
        exact_q <= (diff == CW'(LockWindow));
        lo_q    <= lohi_s[1];
        hi_q    <= lohi_s[0];
      end else begin
        timer_q <= timer_q + TW'(1);
      end
    end
  end

  assign win_o   = win_q;
  assign exact_o = exact_q;
  assign in_o    = !lo_q && !hi_q;
  assign lo_o    = lo_q;
  assign hi_o    = hi_q;

endmodule
