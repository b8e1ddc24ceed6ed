// fdiv_cosim: behavioural feedback divider for the loop's settling run (bench only, never in ip/).
//
// Stands in for prescaler, counters and MASH when the oscillator and dividers are behavioural:
// it counts rising edges of osc and raises div once every N_k = 4P + S of them, where P and S
// come from the unchanged modulator rtl/mash.sv, clocked by div as in the product.
//
// Timing of one division, as the pulse-swallow counters do it: P and S are sampled at the osc
// edge that raises div (the edge that starts a division) and set that division. That edge also
// clocks the modulator, whose p/s change just after it (in the same step, out through the
// d_cosim delay), so the division that starts on a div rising edge lasts the N that p/s showed
// just before that edge, i.e. during the previous division. div stays high for PulseLen osc
// cycles. The osc rising edges from one div rising edge to the next (the closing one counted)
// equal 4P + S as sampled at the first of them.
// In reset div is low, the count is zero and p/s give the integer word; the first division
// after rst_ni rises lasts that word (the modulator is still in reset), and div first rises on
// the N-th osc rising edge after the release. The modulator's accumulators first move on the
// third div rising edge after rst_ni rises (its reset synchroniser, mash.sv header). Every flop
// resets to zero, the state a two-state simulator starts in.
//
// One input vector and one output vector for ngspice's d_cosim (vlnggen reorders ports).
// d_cosim hands the i-th node of its input list to bit (MSB - i) and drives the i-th node of its
// output list from bit (MSB - i):
//
//   in_i[30]    rst_ni       asynchronous reset, active low      deck input node 1
//   in_i[29]    osc          oscillator clock                    deck input node 2
//   in_i[28:24] int_i[4:0]   integer word, 24 or 25              deck input nodes 3..7 (int4 first)
//   in_i[23:0]  frac_i[23:0] fractional word                     deck input nodes 8..31 (frac23 first)
//
//   out_o[5]    div          divided clock                       deck output node 1
//   out_o[4:2]  p[2:0]       N = 4P + S                          deck output nodes 2..4 (p2 first)
//   out_o[1:0]  s[1:0]                                           deck output nodes 5..6 (s1 first)
//
// Built by tools/build_cosim.sh into fdiv_cosim.so.

module fdiv_cosim (
  input  logic [30:0] in_i,
  output logic [5:0]  out_o
);

  localparam logic [4:0] PulseLen = 5'd4;  // div high for 4 osc cycles (N >= 21)

  logic       rst_n, osc;
  logic [2:0] p;
  logic [1:0] s;
  logic [4:0] n_k;        // N = 4P + S shown by the modulator now
  logic [4:0] n_len_q;    // N sampled when the running division started
  logic       started_q;  // a div rising edge has passed since reset
  logic [4:0] n_div;      // length of the running division
  logic [4:0] cnt_q, cnt_next;
  logic       div_q;

  assign rst_n = in_i[30];
  assign osc   = in_i[29];

  assign n_k      = {p, 2'b00} + {3'b000, s};
  assign n_div    = started_q ? n_len_q : n_k;  // before the first div edge p/s hold int_i
  assign cnt_next = cnt_q + 5'd1;

  // cnt_q: osc rising edges since div last rose (0 on the edge that raises it), or since reset
  // was released.
  always_ff @(posedge osc or negedge rst_n) begin
    if (!rst_n) begin
      cnt_q     <= 5'd0;
      div_q     <= 1'b0;
      n_len_q   <= 5'd0;
      started_q <= 1'b0;
    end else if (cnt_next == n_div) begin
      cnt_q     <= 5'd0;
      div_q     <= 1'b1;
      n_len_q   <= n_k;   // p/s as they stand before this edge updates the modulator
      started_q <= 1'b1;
    end else begin
      cnt_q     <= cnt_next;
      div_q     <= div_q && (cnt_next < PulseLen);  // low until the first count ends
    end
  end

  mash u_mash (
    .clk_i  (div_q),
    .rst_ni (rst_n),
    .int_i  (in_i[28:24]),
    .frac_i (in_i[23:0]),
    .p_o    (p),
    .s_o    (s)
  );

  assign out_o = {div_q, p, s};

endmodule
