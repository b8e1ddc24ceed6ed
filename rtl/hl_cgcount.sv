// hl_cgcount: the band search's count of pck (design review R34, S2).
//
// pck (the oscillator divided by 4 with S = 0, up to 725 MHz at ss) is counted by the counters
// block as a 2-bit TSPC Johnson count cg[1:0]: 00 -> 01 -> 11 -> 10 -> 00 on successive pck
// rising edges, so cg1 is pck/4 (up to 181 MHz). Here:
//   - kr: a Gray count of cg1's rising edges (cg1 domain);
//   - kf: kr copied on each falling edge of cg1 (so kf = kr while cg1 is low, kr = kf + 1 while
//     cg1 is high, whatever the phase of cg at reset);
//   - {cg, kr, kf} pass one two-flop synchroniser into the reference domain, so all three are
//     read at the same sampling instant (the first flop's).
// The pck count at that instant is taken from the counter that last moved at least two pck
// periods earlier, chosen by the sampled cg1:
//   cg1 = 0 (cg 00 or 01: cg1 fell 0..2 pck ago, kf may be moving):  C = 4 kr + 2 + (cg == 01)
//   cg1 = 1 (cg 11 or 10: cg1 rose 0..2 pck ago, kr may be moving):  C = 4 (kf + 1) + (cg == 10)
// C rises by exactly one on every pck edge (coarse and fine agree at every step). A sample taken
// as cg changes reads C or C - 1 (one bit of cg moves at a time): the count over a window is
// within +-1 of the true pck count (architecture, "band search"). The first cg1 cycle after reset
// may read off by a few counts; the sequencer's start-up wait covers it.
// No handshake: a dead oscillator leaves every count still, and a window reads zero.
// Count width: 144 reference cycles at 725 MHz is 1044 pck counts, so C is kept to 12 bits and
// kr, kf to 10 (a window's difference is taken modulo 4096).

module hl_cgcount #(
  parameter int unsigned KW = 10   // Gray count of cg1 edges; 4 * 2^KW > a window's pck count
) (
  input  logic        clk_i,    // reference clock
  input  logic        rst_ni,   // asynchronous reset, active low
  input  logic [1:0]  cg_i,     // Johnson count of pck, asynchronous
  output logic [KW+1:0] cnt_o   // pck count, reference domain, three clocks late
);

  // ---- cg1 domain: kr on rising edges, kf a copy of kr on falling edges ----
  logic [KW-1:0] kr_bin_q, kr_gray_q, kf_gray_q;
  logic [KW-1:0] kr_bin_d;

  assign kr_bin_d = kr_bin_q + KW'(1);

  always_ff @(posedge cg_i[1] or negedge rst_ni) begin
    if (!rst_ni) begin
      kr_bin_q  <= '0;
      kr_gray_q <= '0;
    end else begin
      kr_bin_q  <= kr_bin_d;
      kr_gray_q <= kr_bin_d ^ (kr_bin_d >> 1);
    end
  end

  always_ff @(negedge cg_i[1] or negedge rst_ni) begin
    if (!rst_ni) begin
      kf_gray_q <= '0;
    end else begin
      kf_gray_q <= kr_gray_q;
    end
  end

  // ---- into the reference domain, one sampling instant for all ----
  logic [2*KW+1:0] snap;
  logic [1:0]      cg_s;
  logic [KW-1:0]   kr_s, kf_s, kr_b, kf_b;

  hl_sync #(.Width(2*KW+2)) u_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    ({cg_i, kr_gray_q, kf_gray_q}),
    .q_o    (snap)
  );

  assign cg_s = snap[2*KW+1:2*KW];
  assign kr_s = snap[2*KW-1:KW];
  assign kf_s = snap[KW-1:0];

  // Gray to binary: each bit is the XOR of the Gray bits at and above it.
  always_comb begin
    kr_b[KW-1] = kr_s[KW-1];
    kf_b[KW-1] = kf_s[KW-1];
    for (int i = int'(KW) - 2; i >= 0; i--) begin
      kr_b[i] = kr_b[i+1] ^ kr_s[i];
      kf_b[i] = kf_b[i+1] ^ kf_s[i];
    end
  end

  logic [KW+1:0] cnt_d, cnt_q;

  always_comb begin
    if (cg_s[1]) begin
      cnt_d = {kf_b + KW'(1), 2'b00} + {{KW{1'b0}}, 1'b0, (cg_s == 2'b10)};
    end else begin
      cnt_d = {kr_b, 2'b10} + {{KW{1'b0}}, 1'b0, (cg_s == 2'b01)};
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cnt_q <= '0;
    end else begin
      cnt_q <= cnt_d;
    end
  end

  assign cnt_o = cnt_q;

endmodule
