// hl_psmux: the counters' P and S during the band search (design review S2).
//
// Sits between the MASH (mash.sv) and the pulse-swallow counters. While search_i is high (from
// before the band search's first count to its end; the MASH is then held in reset by the logic's
// mash_rst_no) the counters get P = 6, S = 0: with S = 0 mc stays low for the whole division, so
// pck is exactly the oscillator divided by 4, whatever the integer word. (A MASH held in reset
// gives N = int_word: at 25 that is P = 6, S = 1, and the search's count would read 864 for 900,
// about nine bands high.) Otherwise the MASH's P and S pass unchanged. Combinational: search_i
// is a flop of the reference domain that moves only while the MASH is held, so P and S change
// once at each end of the search.

module hl_psmux (
  input  logic       search_i,  // hl_logic's search_o
  input  logic [2:0] p_i,       // from the MASH
  input  logic [1:0] s_i,
  output logic [2:0] p_o,       // to the counters
  output logic [1:0] s_o
);

  localparam logic [2:0] SearchP = 3'd6;   // N = 24 during the search
  localparam logic [1:0] SearchS = 2'd0;   // mc held low

  assign p_o = search_i ? SearchP : p_i;
  assign s_o = search_i ? SearchS : s_i;

endmodule
