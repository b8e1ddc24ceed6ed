// mash_cosim: the MASH 1-1-1 (mash.sv) and the search's P/S mux (hl_psmux.sv) for ngspice's d_cosim,
// with one input and one output vector.
//
// ngspice vlnggen lists a module's ports in Verilator's order, not the source's, so the wrapper
// has exactly one input vector and one output vector; their bit order is fixed here.
// d_cosim hands the i-th node of its input list to bit (MSB - i) and drives the i-th node of
// its output list from bit (MSB - i): the deck lists nodes from the MSB down, in the order below.
//
//   in_i[31]    search_i     band search: P = 6, S = 0 (hl_psmux) deck input node 1
//   in_i[30]    rst_ni       asynchronous reset, active low      deck input node 2
//   in_i[29]    clk_i        divided clock                       deck input node 3
//   in_i[28:24] int_i[4:0]   integer word, 24 or 25              deck input nodes 4..8 (int4 first)
//   in_i[23:0]  frac_i[23:0] fractional word                     deck input nodes 9..32 (frac23 first)
//
//   out_o[4:2]  p_o[2:0]     N = 4P + S                          deck output nodes 1..3 (p2 first)
//   out_o[1:0]  s_o[1:0]                                         deck output nodes 4..5 (s1 first)
//
// The model is two-state: a bit the deck drives unknown is ignored (keeps its last value), and
// every flop starts at zero, which is mash.sv's reset state, so a reset held low from the first
// step (with no falling edge to act on) still starts the modulator from reset.
// The counters see the MASH through hl_psmux, as in the logic (hl_logic.sv).
// Built by tools/build_cosim.sh into mash_cosim.so.

module mash_cosim (
  input  logic [31:0] in_i,
  output logic [4:0]  out_o
);

  logic [2:0] p, p_mux;
  logic [1:0] s, s_mux;

  mash u_mash (
    .clk_i  (in_i[29]),
    .rst_ni (in_i[30]),
    .int_i  (in_i[28:24]),
    .frac_i (in_i[23:0]),
    .p_o    (p),
    .s_o    (s)
  );

  hl_psmux u_psmux (
    .search_i (in_i[31]),
    .p_i      (p),
    .s_i      (s),
    .p_o      (p_mux),
    .s_o      (s_mux)
  );

  assign out_o = {p_mux, s_mux};

endmodule
