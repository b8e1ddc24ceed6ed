// hl_top: the whole logic for the kit's stock OpenROAD flow (sky130hd): hl_logic (sequencer, band
// search, lock detect, registers, trim engine, on the reference clock) and the MASH 1-1-1 (mash.sv,
// on the modulator's clock, which the IP buffers off div) with the search's P/S mux (hl_psmux)
// between the MASH and the pulse-swallow counters. Wired as the logic bench's reset test wires
// them (the MASH reset by the logic's mash_rst_no and by rst_ni) and as ip/hushlane.sp takes the
// modulator's P and S. The integer and fractional words and search_o stay inside.
//
// Clocks at the ports: clk_ref_i (100 MHz), mash_clk_i (div buffered, up to 122 MHz), fb_i (the
// retimed div), cg1_i (pck / 4, up to 181 MHz). pck itself does not reach the logic. The Johnson
// count's two bits come on two scalar ports, as in ip/hushlane.sp (cg1, cg0): a bus bit as a clock
// gives the clock tree's nets bracketed names that the flow's own SPEF does not read back.

module hl_top (
  input  logic        clk_ref_i,    // reference clock, 100 MHz
  input  logic        rst_ni,       // asynchronous reset, active low
  input  logic        mash_clk_i,   // the modulator's clock: div through a kit buffer
  input  logic        fb_i,         // retimed feedback clock
  input  logic        cg1_i,        // Johnson count of pck (counters block): cg1 = pck / 4, a clock
  input  logic        cg0_i,        // and its other bit
  input  logic        lo_i,         // vwin: vtune below 0.5 V
  input  logic        hi_i,         // vwin: vtune above 1.2 V
  input  logic        dec_i,        // monitor decision
  input  logic        reg_we_i,
  input  logic [3:0]  reg_addr_i,
  input  logic [23:0] reg_wdata_i,
  output logic [23:0] reg_rdata_o,
  output logic        en_o,
  output logic        fast_o,
  output logic        hold_o,
  output logic [4:0]  band_o,
  output logic [1:0]  icp_o,
  output logic [5:0]  dly_i_o, dly_ib_o, dly_q_o, dly_qb_o,
  output logic [5:0]  dty_i_o, dty_ib_o, dty_q_o, dty_qb_o,
  output logic [2:0]  mon_sel_o,
  output logic        mon_chop_o,
  output logic        mon_rot_o,
  output logic        mon_clk_o,
  output logic        lock_o,
  output logic        cal_done_o,
  output logic        cal_fail_o,
  output logic [2:0]  p_o,          // to the counters: N = 4P + S
  output logic [1:0]  s_o
);

  logic        search, mash_rst_n;
  logic [4:0]  int_w;
  logic [23:0] frac_w;
  logic [2:0]  p_mash;
  logic [1:0]  s_mash;

  hl_logic u_logic (
    .clk_ref_i   (clk_ref_i),
    .rst_ni      (rst_ni),
    .fb_i        (fb_i),
    .cg_i        ({cg1_i, cg0_i}),
    .lo_i        (lo_i),
    .hi_i        (hi_i),
    .dec_i       (dec_i),
    .reg_we_i    (reg_we_i),
    .reg_addr_i  (reg_addr_i),
    .reg_wdata_i (reg_wdata_i),
    .reg_rdata_o (reg_rdata_o),
    .en_o        (en_o),
    .fast_o      (fast_o),
    .hold_o      (hold_o),
    .search_o    (search),
    .mash_rst_no (mash_rst_n),
    .int_o       (int_w),
    .frac_o      (frac_w),
    .band_o      (band_o),
    .icp_o       (icp_o),
    .dly_i_o     (dly_i_o),
    .dly_ib_o    (dly_ib_o),
    .dly_q_o     (dly_q_o),
    .dly_qb_o    (dly_qb_o),
    .dty_i_o     (dty_i_o),
    .dty_ib_o    (dty_ib_o),
    .dty_q_o     (dty_q_o),
    .dty_qb_o    (dty_qb_o),
    .mon_sel_o   (mon_sel_o),
    .mon_chop_o  (mon_chop_o),
    .mon_rot_o   (mon_rot_o),
    .mon_clk_o   (mon_clk_o),
    .lock_o      (lock_o),
    .cal_done_o  (cal_done_o),
    .cal_fail_o  (cal_fail_o)
  );

  mash u_mash (
    .clk_i  (mash_clk_i),
    .rst_ni (rst_ni & mash_rst_n),
    .int_i  (int_w),
    .frac_i (frac_w),
    .p_o    (p_mash),
    .s_o    (s_mash)
  );

  hl_psmux u_psmux (
    .search_i (search),
    .p_i      (p_mash),
    .s_i      (s_mash),
    .p_o      (p_o),
    .s_o      (s_o)
  );

endmodule
