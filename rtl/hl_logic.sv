// hl_logic: the logic of hush-lane (architecture, "Logic"): sequencer, band search, lock detect,
// registers and trim engine. The MASH (mash.sv) sits beside it on the divided clock and takes
// int_o, frac_o and, as its asynchronous reset, the inverse of search_o (mash_rst_no).
//
// Clock domains: clk_ref_i (100 MHz) clocks everything but two counters: the fb count (fb_i's
// rising edges, hl_fbcount) and the search's count of cg1 (hl_cgcount). Both reach the reference
// domain as Gray words through two flops; no handshake waits on the divided clock, so a dead
// oscillator reads zero counts and ends in cal_fail (design review R11). rst_ni resets every flop
// asynchronously: with no divided clock at all every output is defined.
//
// Times at 100 MHz with the default parameters: start-up 3 us, search 7.6 us, acquisition at
// least 8 + 2 windows of 0.32 us; trim 12 codes x 24 decisions (six in each of the monitor's four
// states) x 23 cycles, 66 us after lock.

module hl_logic #(
  parameter int unsigned StartupCycles   = 300,  // hl_seq
  parameter int unsigned ParkCycles      = 200,  // hl_seq
  parameter int unsigned SettleWindows   = 8,    // hl_seq
  parameter int unsigned AcqMaxWindows   = 64,   // hl_seq
  parameter int unsigned LockWindow      = 32,   // hl_lockdet, reference cycles a lock window
  parameter int unsigned SearchCycles    = 144,  // hl_search, reference cycles a count
  parameter int unsigned MonSettleCycles = 16    // hl_trim
) (
  input  logic        clk_ref_i,    // reference clock, 100 MHz
  input  logic        rst_ni,       // asynchronous reset, active low
  // from the analog
  input  logic        fb_i,         // retimed feedback clock
  input  logic [1:0]  cg_i,         // Johnson count of pck (counters block)
  input  logic        lo_i,         // vwin: vtune below 0.5 V
  input  logic        hi_i,         // vwin: vtune above 1.2 V
  input  logic        dec_i,        // monitor decision
  // register port
  input  logic        reg_we_i,
  input  logic [3:0]  reg_addr_i,
  input  logic [23:0] reg_wdata_i,
  output logic [23:0] reg_rdata_o,
  // to the analog
  output logic        en_o,         // bias block enable
  output logic        fast_o,       // oscillator tail filter bypass
  output logic        hold_o,       // pump parks vctrl at vmid
  output logic        search_o,     // divider at P = 6, S = 0; MASH held
  output logic        mash_rst_no,  // MASH asynchronous reset (low while search_o is high)
  output logic [4:0]  int_o,        // integer word to the MASH
  output logic [23:0] frac_o,       // fractional word to the MASH
  output logic [4:0]  band_o,       // oscillator bank
  output logic [1:0]  icp_o,        // pump current trim
  output logic [5:0]  dly_i_o, dly_ib_o, dly_q_o, dly_qb_o,   // delay codes (rising edges)
  output logic [5:0]  dty_i_o, dty_ib_o, dty_q_o, dty_qb_o,   // duty codes
  output logic [2:0]  mon_sel_o,    // monitor selection
  output logic        mon_chop_o,   // monitor chop state
  output logic        mon_rot_o,    // monitor lane rotation (second chop bit)
  output logic        mon_clk_o,    // monitor comparator clock
  // flags (also in the status register)
  output logic        lock_o,
  output logic        cal_done_o,
  output logic        cal_fail_o
);

  // ---- registers ----
  logic        enable, start, man_band, man_trim, lol_set, lol_sticky, reg_err;
  logic [4:0]  band_reg;
  logic [47:0] codes_reg, codes_eng, codes;
  logic [2:0]  sel_reg, sel_eng;
  logic        chop_reg, chop_eng, rot_reg, rot_eng, mclk_eng;
  logic        dec_s;
  logic        cal_done_q;

  hl_regs u_regs (
    .clk_i      (clk_ref_i),
    .rst_ni     (rst_ni),
    .we_i       (reg_we_i),
    .addr_i     (reg_addr_i),
    .wdata_i    (reg_wdata_i),
    .rdata_o    (reg_rdata_o),
    .enable_o   (enable),
    .start_o    (start),
    .man_band_o (man_band),
    .man_trim_o (man_trim),
    .int_o      (int_o),
    .frac_o     (frac_o),
    .band_o     (band_reg),
    .icp_o      (icp_o),
    .codes_o    (codes_reg),
    .mon_sel_o  (sel_reg),
    .mon_chop_o (chop_reg),
    .mon_rot_o  (rot_reg),
    .band_rd_i  (band_o),
    .codes_rd_i (codes),
    .dec_i      (dec_s),
    .lock_i     (lock_o),
    .lol_set_i  (lol_set),
    .cal_done_i (cal_done_q),
    .cal_fail_i (cal_fail_o),
    .lol_o      (lol_sticky),
    .reg_err_o  (reg_err)
  );

  // ---- counts from the divided clock ----
  logic [11:0] pck_cnt;
  logic [7:0]  fb_cnt;

  hl_cgcount u_cgcount (
    .clk_i  (clk_ref_i),
    .rst_ni (rst_ni),
    .cg_i   (cg_i),
    .cnt_o  (pck_cnt)
  );

  hl_fbcount u_fbcount (
    .clk_i  (clk_ref_i),
    .rst_ni (rst_ni),
    .fb_i   (fb_i),
    .cnt_o  (fb_cnt)
  );

  // ---- band search ----
  logic       srch_start, srch_busy, srch_done;
  logic [4:0] srch_band;

  hl_search #(
    .SearchCycles (SearchCycles)
  ) u_search (
    .clk_i   (clk_ref_i),
    .rst_ni  (rst_ni),
    .start_i (srch_start),
    .int_i   (int_o),
    .frac_i  (frac_o),
    .cnt_i   (pck_cnt),
    .band_o  (srch_band),
    .busy_o  (srch_busy),
    .done_o  (srch_done)
  );

  // ---- lock windows ----
  logic win, exact, in_win, lo_w, hi_w;

  hl_lockdet #(
    .LockWindow (LockWindow)
  ) u_lockdet (
    .clk_i   (clk_ref_i),
    .rst_ni  (rst_ni),
    .fbcnt_i (fb_cnt),
    .lo_i    (lo_i),
    .hi_i    (hi_i),
    .win_o   (win),
    .exact_o (exact),
    .in_o    (in_win),
    .lo_o    (lo_w),
    .hi_o    (hi_w)
  );

  // ---- sequencer ----
  hl_seq #(
    .StartupCycles (StartupCycles),
    .ParkCycles    (ParkCycles),
    .SettleWindows (SettleWindows),
    .AcqMaxWindows (AcqMaxWindows)
  ) u_seq (
    .clk_i          (clk_ref_i),
    .rst_ni         (rst_ni),
    .enable_i       (enable),
    .start_i        (start),
    .man_band_i     (man_band),
    .man_band_val_i (band_reg),
    .search_start_o (srch_start),
    .search_done_i  (srch_done),
    .search_band_i  (srch_band),
    .win_i          (win),
    .exact_i        (exact),
    .lo_i           (lo_w),
    .hi_i           (hi_w),
    .en_o           (en_o),
    .fast_o         (fast_o),
    .hold_o         (hold_o),
    .search_o       (search_o),
    .band_o         (band_o),
    .lock_o         (lock_o),
    .lol_o          (lol_set),
    .cal_fail_o     (cal_fail_o)
  );

  assign mash_rst_no = !search_o;

  // ---- trim engine: from lock, unless manual trim ----
  logic trim_busy, trim_done, trim_start, trim_abort;

  assign trim_start = lock_o && !cal_done_q && !man_trim && !trim_busy;
  assign trim_abort = !lock_o || man_trim;

  hl_trim #(
    .MonSettleCycles (MonSettleCycles)
  ) u_trim (
    .clk_i     (clk_ref_i),
    .rst_ni    (rst_ni),
    .start_i   (trim_start),
    .abort_i   (trim_abort),
    .dec_i     (dec_i),
    .codes_o   (codes_eng),
    .sel_o     (sel_eng),
    .chop_o    (chop_eng),
    .rot_o     (rot_eng),
    .mon_clk_o (mclk_eng),
    .busy_o    (trim_busy),
    .done_o    (trim_done)
  );

  // cal_done: the engine has set all twelve codes (or, in manual trim, lock is reached with the
  // register's codes); cleared by a start.
  // Manual monitor access: a free-running comparator clock, two cycles high in sixteen, so that
  // mon.dec follows the register's sel, chop and rot.
  logic [3:0] mdiv_q;
  logic       mclk_man_q;

  always_ff @(posedge clk_ref_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cal_done_q <= 1'b0;
      mdiv_q     <= '0;
      mclk_man_q <= 1'b0;
    end else begin
      if (start) begin
        cal_done_q <= 1'b0;
      end else if (trim_done || (man_trim && lock_o)) begin
        cal_done_q <= 1'b1;
      end
      mdiv_q     <= mdiv_q + 4'd1;
      mclk_man_q <= man_trim && (mdiv_q < 4'd2);
    end
  end

  hl_sync #(.Width(1)) u_dec_sync (
    .clk_i  (clk_ref_i),
    .rst_ni (rst_ni),
    .d_i    (dec_i),
    .q_o    (dec_s)
  );

  assign codes      = man_trim ? codes_reg : codes_eng;
  assign dly_i_o    = codes[5:0];
  assign dly_ib_o   = codes[11:6];
  assign dly_q_o    = codes[17:12];
  assign dly_qb_o   = codes[23:18];
  assign dty_i_o    = codes[29:24];
  assign dty_ib_o   = codes[35:30];
  assign dty_q_o    = codes[41:36];
  assign dty_qb_o   = codes[47:42];
  assign mon_sel_o  = man_trim ? sel_reg  : sel_eng;
  assign mon_chop_o = man_trim ? chop_reg : chop_eng;
  assign mon_rot_o  = man_trim ? rot_reg  : rot_eng;
  assign mon_clk_o  = man_trim ? mclk_man_q : mclk_eng;
  assign cal_done_o = cal_done_q;

  // lol_sticky and reg_err are read through the status register; in_win and srch_busy are
  // for the bench's probes.
  logic unused;
  assign unused = lol_sticky ^ reg_err ^ in_win ^ srch_busy;

endmodule
