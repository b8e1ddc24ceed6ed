// hl_regs: the register block (architecture, "Logic", register table; design review R35).
//
// A simple synchronous port in the reference domain: we_i, addr_i, wdata_i act on the rising
// edge; rdata_o is registered (the word at addr_i, one clock later).
//
//   addr  register   bits                                            reset
//   0     ctrl       [0] enable [1] start (reads 0) [2] manual band   0
//                    [3] manual trim
//   1     int_word   [4:0], 24 or 25                                 24
//   2     frac_word  [23:0]                                          0x800000
//   3     band       [4:0]; read: the band driven; written in manual band only        16
//   4     icp        [1:0], bandwidth trim                           2
//   5..8  dly_i, dly_ib, dly_q, dly_qb [5:0]; read: the code driven; written in      32
//                    manual trim only
//   9..12 dty_i, dty_ib, dty_q, dty_qb [5:0]; the same                              32
//   13    mon        [2:0] sel [3] chop [4] rot (manual monitor access, manual       0
//                    trim); [5] dec (read only)
//   14    status     [0] lock [1] loss of lock (sticky) [2] cal_done [3] cal_fail     0
//                    [4] reg_err (sticky); a 1 written to a sticky bit clears it
//
// A write is refused when it is out of range: an unknown address (15), an integer word other than
// 24 or 25, a bit set above a register's field, a band unless manual band is set, a trim code
// unless manual trim is set (the modes as they stand before the write). A refused write leaves
// every register as it was and sets the sticky reg_err. A flag set in the same clock as a 1 is
// written to it stays set.

module hl_regs (
  input  logic        clk_i,         // reference clock
  input  logic        rst_ni,        // asynchronous reset, active low
  // port
  input  logic        we_i,          // write enable
  input  logic [3:0]  addr_i,        // address
  input  logic [23:0] wdata_i,       // write data
  output logic [23:0] rdata_o,       // read data, one clock after addr_i
  // control
  output logic        enable_o,
  output logic        start_o,       // one cycle: start calibration (written with enable)
  output logic        man_band_o,
  output logic        man_trim_o,
  output logic [4:0]  int_o,
  output logic [23:0] frac_o,
  output logic [4:0]  band_o,        // manual band code
  output logic [1:0]  icp_o,
  output logic [47:0] codes_o,       // manual trim codes, as hl_trim's codes_o
  output logic [2:0]  mon_sel_o,     // manual monitor selection
  output logic        mon_chop_o,    // manual chop
  output logic        mon_rot_o,     // manual lane rotation
  // status and read-back
  input  logic [4:0]  band_rd_i,     // band driven
  input  logic [47:0] codes_rd_i,    // codes driven
  input  logic        dec_i,         // monitor decision, synchronised
  input  logic        lock_i,
  input  logic        lol_set_i,     // one cycle: lock lost
  input  logic        cal_done_i,
  input  logic        cal_fail_i,
  output logic        lol_o,         // sticky loss of lock
  output logic        reg_err_o      // sticky refused write
);

  localparam logic [3:0] AddrCtrl   = 4'd0;
  localparam logic [3:0] AddrInt    = 4'd1;
  localparam logic [3:0] AddrFrac   = 4'd2;
  localparam logic [3:0] AddrBand   = 4'd3;
  localparam logic [3:0] AddrIcp    = 4'd4;
  localparam logic [3:0] AddrDlyI   = 4'd5;   // 5..12: dly_i, dly_ib, dly_q, dly_qb, dty_i..dty_qb
  localparam logic [3:0] AddrDtyQb  = 4'd12;
  localparam logic [3:0] AddrMon    = 4'd13;
  localparam logic [3:0] AddrStatus = 4'd14;

  logic        enable_q, man_band_q, man_trim_q, start_q;
  logic [4:0]  int_q;
  logic [23:0] frac_q;
  logic [4:0]  band_q;
  logic [1:0]  icp_q;
  logic [47:0] codes_q;
  logic [4:0]  mon_q;                // {rot, chop, sel[2:0]}
  logic        lol_q, err_q;
  logic [23:0] rdata_q, rdata_d;
  logic        refuse;
  logic        is_code;
  logic [2:0]  code_idx;

  assign is_code  = (addr_i >= AddrDlyI) && (addr_i <= AddrDtyQb);
  assign code_idx = 3'(addr_i - AddrDlyI);

  // ---- range check of a write ----
  always_comb begin
    unique case (addr_i)
      AddrCtrl:   refuse = (wdata_i[23:4] != '0);
      AddrInt:    refuse = (wdata_i != 24'd24) && (wdata_i != 24'd25);
      AddrFrac:   refuse = 1'b0;
      AddrBand:   refuse = !man_band_q || (wdata_i[23:5] != '0);
      AddrIcp:    refuse = (wdata_i[23:2] != '0);
      AddrMon:    refuse = (wdata_i[23:5] != '0);
      AddrStatus: refuse = (wdata_i[23:5] != '0);
      default:    refuse = is_code ? (!man_trim_q || (wdata_i[23:6] != '0)) : 1'b1;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      enable_q   <= 1'b0;
      start_q    <= 1'b0;
      man_band_q <= 1'b0;
      man_trim_q <= 1'b0;
      int_q      <= 5'd24;
      frac_q     <= 24'h800000;
      band_q     <= 5'd16;
      icp_q      <= 2'd2;
      codes_q    <= {8{6'd32}};
      mon_q      <= '0;
      lol_q      <= 1'b0;
      err_q      <= 1'b0;
    end else begin
      start_q <= 1'b0;
      if (we_i && refuse) begin
        err_q <= 1'b1;
      end else if (we_i) begin
        unique case (addr_i)
          AddrCtrl: begin
            enable_q   <= wdata_i[0];
            start_q    <= wdata_i[0] && wdata_i[1];
            man_band_q <= wdata_i[2];
            man_trim_q <= wdata_i[3];
          end
          AddrInt:  int_q  <= wdata_i[4:0];
          AddrFrac: frac_q <= wdata_i;
          AddrBand: band_q <= wdata_i[4:0];
          AddrIcp:  icp_q  <= wdata_i[1:0];
          AddrMon:  mon_q  <= wdata_i[4:0];
          AddrStatus: begin
            if (wdata_i[1]) lol_q <= 1'b0;
            if (wdata_i[4]) err_q <= 1'b0;
          end
          default: codes_q[6*code_idx +: 6] <= wdata_i[5:0];
        endcase
      end
      if (lol_set_i) begin
        lol_q <= 1'b1;
      end
    end
  end

  // ---- read-back, registered ----
  always_comb begin
    unique case (addr_i)
      AddrCtrl:   rdata_d = {20'd0, man_trim_q, man_band_q, 1'b0, enable_q};
      AddrInt:    rdata_d = {19'd0, int_q};
      AddrFrac:   rdata_d = frac_q;
      AddrBand:   rdata_d = {19'd0, band_rd_i};
      AddrIcp:    rdata_d = {22'd0, icp_q};
      AddrMon:    rdata_d = {18'd0, dec_i, mon_q};
      AddrStatus: rdata_d = {19'd0, err_q, cal_fail_i, cal_done_i, lol_q, lock_i};
      default:    rdata_d = is_code ? {18'd0, codes_rd_i[6*code_idx +: 6]} : 24'd0;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rdata_q <= '0;
    end else begin
      rdata_q <= rdata_d;
    end
  end

  assign rdata_o    = rdata_q;
  assign enable_o   = enable_q;
  assign start_o    = start_q;
  assign man_band_o = man_band_q;
  assign man_trim_o = man_trim_q;
  assign int_o      = int_q;
  assign frac_o     = frac_q;
  assign band_o     = band_q;
  assign icp_o      = icp_q;
  assign codes_o    = codes_q;
  assign mon_sel_o  = mon_q[2:0];
  assign mon_chop_o = mon_q[3];
  assign mon_rot_o  = mon_q[4];
  assign lol_o      = lol_q;
  assign reg_err_o  = err_q;

endmodule
