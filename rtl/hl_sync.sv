// hl_sync: two-flop synchroniser into the reference domain (rising edge).
//
// Every bit passes two flops clocked by clk_i; a word is only ever a Gray code or a set of bits
// of which at most one moves at a time (cg[1:0], the counters' Gray words, lo, hi, dec), so the
// word leaves the synchroniser as a value it held at the first flop's sampling instant, or the
// neighbouring one. Reset value 0.

module hl_sync #(
  parameter int unsigned Width = 1
) (
  input  logic             clk_i,   // reference clock
  input  logic             rst_ni,  // asynchronous reset, active low
  input  logic [Width-1:0] d_i,     // asynchronous input
  output logic [Width-1:0] q_o      // synchronised, two clocks late
);

  logic [Width-1:0] s1_q, s2_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      s1_q <= '0;
      s2_q <= '0;
    end else begin
      s1_q <= d_i;
      s2_q <= s1_q;
    end
  end

  assign q_o = s2_q;

endmodule
