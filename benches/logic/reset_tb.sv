// reset_tb: the Icarus reset test of the logic (row logic_reset; design review R11).
//
// hl_logic, the MASH (mash.sv, reset from hl_logic's mash_rst_no) and the counters' P/S mux
// (hl_psmux) with the divided clock dead:
// fb, cg[1:0] and the MASH's clock held low for the whole run, lo, hi and dec low. rst_ni is low
// from time 0 for ten reference cycles, then high. Every output bit of both is checked for X or Z
// 1 ps after every reference edge, rising and falling, from the first rising edge on: during
// reset, after it, after a start is written (ctrl = enable | start), and through the whole
// calibration with no oscillator, which must end in cal_fail (a count of reference cycles, no
// hang). Prints unknown_outputs = (output bits found unknown at least once), cal_fail and the
// cycle count, then reset_test_done.

`timescale 1ps / 1ps

module reset_tb;

  localparam int unsigned TrefPs     = 10000;
  localparam int unsigned RunCycles  = 15000;   // 150 us: three tries and cal_fail fit in it

  logic        clk_ref, rst_n;
  logic        fb, lo, hi, dec, mash_clk;
  logic [1:0]  cg;
  logic        we;
  logic [3:0]  addr;
  logic [23:0] wdata, rdata;
  logic        en, fast, hold, search, mash_rst_n, mon_chop, mon_rot, mon_clk, lock, cal_done,
               cal_fail;
  logic [4:0]  int_w, band;
  logic [23:0] frac_w;
  logic [1:0]  icp;
  logic [5:0]  dly_i, dly_ib, dly_q, dly_qb, dty_i, dty_ib, dty_q, dty_qb;
  logic [2:0]  mon_sel, p, p_cnt;
  logic [1:0]  s, s_cnt;

  hl_logic u_dut (
    .clk_ref_i   (clk_ref),
    .rst_ni      (rst_n),
    .fb_i        (fb),
    .cg_i        (cg),
    .lo_i        (lo),
    .hi_i        (hi),
    .dec_i       (dec),
    .reg_we_i    (we),
    .reg_addr_i  (addr),
    .reg_wdata_i (wdata),
    .reg_rdata_o (rdata),
    .en_o        (en),
    .fast_o      (fast),
    .hold_o      (hold),
    .search_o    (search),
    .mash_rst_no (mash_rst_n),
    .int_o       (int_w),
    .frac_o      (frac_w),
    .band_o      (band),
    .icp_o       (icp),
    .dly_i_o     (dly_i),
    .dly_ib_o    (dly_ib),
    .dly_q_o     (dly_q),
    .dly_qb_o    (dly_qb),
    .dty_i_o     (dty_i),
    .dty_ib_o    (dty_ib),
    .dty_q_o     (dty_q),
    .dty_qb_o    (dty_qb),
    .mon_sel_o   (mon_sel),
    .mon_chop_o  (mon_chop),
    .mon_rot_o   (mon_rot),
    .mon_clk_o   (mon_clk),
    .lock_o      (lock),
    .cal_done_o  (cal_done),
    .cal_fail_o  (cal_fail)
  );

  mash u_mash (
    .clk_i  (mash_clk),
    .rst_ni (rst_n & mash_rst_n),
    .int_i  (int_w),
    .frac_i (frac_w),
    .p_o    (p),
    .s_o    (s)
  );

  hl_psmux u_psmux (
    .search_i (search),
    .p_i      (p),
    .s_i      (s),
    .p_o      (p_cnt),
    .s_o      (s_cnt)
  );

  // every output bit, in one word
  localparam int unsigned NOut = 24 + 1 + 1 + 1 + 1 + 1 + 5 + 24 + 5 + 2 + 8 * 6 + 3 + 1 + 1 + 1 + 1
                                 + 1 + 1 + 3 + 2 + 3 + 2;
  logic [NOut-1:0] outs, seen;

  assign outs = {rdata, en, fast, hold, search, mash_rst_n, int_w, frac_w, band, icp,
                 dly_i, dly_ib, dly_q, dly_qb, dty_i, dty_ib, dty_q, dty_qb,
                 mon_sel, mon_chop, mon_rot, mon_clk, lock, cal_done, cal_fail, p, s, p_cnt, s_cnt};

  initial clk_ref = 1'b1;
  always #(TrefPs / 2) clk_ref = ~clk_ref;

  task automatic check_outputs();
    if ($isunknown(outs)) for (int i = 0; i < int'(NOut); i++) begin
      if (outs[i] === 1'bx || outs[i] === 1'bz) begin
        seen[i] = 1'b1;
      end
    end
  endtask

  int unsigned fail_cycle;
  int unsigned n_unknown;

  initial begin
    seen       = '0;
    fail_cycle = 0;
    rst_n      = 1'b0;
    fb         = 1'b0;
    cg         = 2'b00;
    lo         = 1'b0;
    hi         = 1'b0;
    dec        = 1'b0;
    mash_clk   = 1'b0;
    we         = 1'b0;
    addr       = 4'd0;
    wdata      = 24'd0;
    // reset for ten cycles, checking from the first rising edge
    repeat (10) begin
      @(posedge clk_ref); #1 check_outputs();
      @(negedge clk_ref); #1 check_outputs();
    end
    rst_n = 1'b1;
    repeat (100) begin
      @(posedge clk_ref); #1 check_outputs();
      @(negedge clk_ref); #1 check_outputs();
    end
    // start a calibration with no oscillator
    @(posedge clk_ref); #2000;
    addr  = 4'd0;
    wdata = 24'h3;     // enable | start
    we    = 1'b1;
    @(posedge clk_ref); #2000;
    we    = 1'b0;
    addr  = 4'd14;     // read the status from here on
    for (int unsigned k = 0; k < RunCycles; k++) begin
      @(posedge clk_ref); #1 check_outputs();
      if (cal_fail === 1'b1 && fail_cycle == 0) begin
        fail_cycle = k;
      end
      @(negedge clk_ref); #1 check_outputs();
    end
    n_unknown = 0;
    for (int i = 0; i < int'(NOut); i++) begin
      if (seen[i]) n_unknown++;
    end
    $display("unknown_outputs = %0d", n_unknown);
    $display("cal_fail = %0d", (cal_fail === 1'b1) ? 1 : 0);
    $display("cal_fail_cycles = %0d", fail_cycle);
    $display("reset_test_done");
    $finish;
  end

endmodule
