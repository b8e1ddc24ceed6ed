// hl_seq: the sequencer (architecture, "Logic"; design review R6, R11, R28, S2, S3).
//
//   start -> PowerUp: en, fast, hold and search high for StartupCycles (bias and oscillator up,
//            tail filter bypassed, vtune parked at vmid; fast falls before the first count)
//         -> Search:  hl_search with hold (vtune at vmid) and search (P = 6, S = 0, MASH held)
//         -> Acq:     hold and search released. Each lock window: after SettleWindows windows
//                     (since the release or the last band step), if vwin says vtune is out, step
//                     one band toward it (lo: up, hi: down); a step past band 0 or 31 (the search
//                     ended on an end code, or the steps ran there, and vtune is out) is cal_fail.
//                     Lock when two windows running read exactly M with vtune in the window.
//         -> Locked:  vwin no longer acts; any window that is not exactly M is a loss of lock
//                     (sticky flag set by the registers), and the search starts again (Park).
//   A try fails after AcqMaxWindows windows without lock or more than MaxSteps band steps; each
//   failed try, and each loss of lock within LockAgeWindows windows of the lock, counts, and the
//   MaxTries-th raises cal_fail. A loss of lock after a longer lock starts the count again.
//   Park: hold and search high for ParkCycles, then Search again.
//   Fail: cal_fail high; vtune parked, divider held; stays until a new start or enable low.
// Manual band: the register's band drives the bank and is never stepped; no search is made.
// Every wait is a count of reference cycles or windows, so nothing waits on the divided clock: a
// dead oscillator reads zero counts, the search ends on band 31 and the try ends in cal_fail.

module hl_seq #(
  parameter int unsigned StartupCycles = 300,   // 3 us: park from 0 V and oscillator to 1/8 band
  parameter int unsigned ParkCycles    = 200,   // 2 us: vtune back to vmid before a new search
  parameter int unsigned SettleWindows = 8,     // windows after a release or a band step
  parameter int unsigned AcqMaxWindows = 64,    // windows a try may take to lock
  parameter int unsigned MaxSteps      = 4,     // band steps a try may take
  parameter int unsigned MaxTries      = 3,     // failed tries that raise cal_fail (R6)
  parameter int unsigned LockAgeWindows = 1024  // a lock held this long clears the failed tries
) (
  input  logic       clk_i,          // reference clock
  input  logic       rst_ni,         // asynchronous reset, active low
  input  logic       enable_i,       // ctrl.enable
  input  logic       start_i,        // one-cycle pulse: start calibration
  input  logic       man_band_i,     // ctrl.manual_band
  input  logic [4:0] man_band_val_i, // band register (manual band)
  // band search
  output logic       search_start_o, // one-cycle pulse
  input  logic       search_done_i,  // one-cycle pulse, search_band_i holds the result
  input  logic [4:0] search_band_i,  // band under test, then the result
  // lock windows
  input  logic       win_i,          // one cycle at each window's end
  input  logic       exact_i,        // the window read exactly M
  input  logic       lo_i,           // vwin lo at the window's end
  input  logic       hi_i,           // vwin hi at the window's end
  // to the analog
  output logic       en_o,           // bias and oscillator on
  output logic       fast_o,         // tail filter bypassed
  output logic       hold_o,         // vctrl parked at vmid
  output logic       search_o,       // P = 6, S = 0 driven, MASH held in reset
  output logic [4:0] band_o,         // oscillator bank code
  // flags
  output logic       lock_o,         // lock flag
  output logic       lol_o,          // one cycle: lock lost
  output logic       cal_fail_o      // calibration failed
);

  typedef enum logic [2:0] {
    Idle,
    PowerUp,
    Park,
    Search,
    Acq,
    Locked,
    Fail
  } state_e;

  state_e      state_q, state_d;
  logic [15:0] timer_q, timer_d;
  logic [4:0]  band_q, band_d;
  logic [7:0]  settle_q, settle_d;   // windows since the release or the last step
  logic [7:0]  acqwin_q, acqwin_d;   // windows since the release
  logic [3:0]  steps_q, steps_d;
  logic [3:0]  tries_q, tries_d;
  logic [1:0]  good_q, good_d;       // windows running exact and in the window
  logic [10:0] age_q, age_d;         // windows in lock, saturating
  logic        start_srch_d, start_srch_q;
  logic        lol_d, lol_q;
  logic        fail_try;             // the try in Acq has failed

  always_comb begin
    state_d      = state_q;
    timer_d      = timer_q;
    band_d       = band_q;
    settle_d     = settle_q;
    acqwin_d     = acqwin_q;
    steps_d      = steps_q;
    tries_d      = tries_q;
    good_d       = good_q;
    age_d        = age_q;
    start_srch_d = 1'b0;
    lol_d        = 1'b0;
    fail_try     = 1'b0;

    unique case (state_q)
      Idle: ;
      PowerUp, Park: begin
        if (timer_q == '0) begin
          if (man_band_i) begin
            state_d  = Acq;
            settle_d = '0;
            acqwin_d = '0;
            steps_d  = '0;
            good_d   = '0;
          end else begin
            state_d      = Search;
            start_srch_d = 1'b1;
          end
        end else begin
          timer_d = timer_q - 16'd1;
        end
      end
      Search: begin
        if (search_done_i) begin
          band_d   = search_band_i;
          state_d  = Acq;
          settle_d = '0;
          acqwin_d = '0;
          steps_d  = '0;
          good_d   = '0;
        end
      end
      Acq: begin
        if (win_i) begin
          acqwin_d = acqwin_q + 8'd1;
          if (settle_q < 8'(SettleWindows)) begin
            settle_d = settle_q + 8'd1;
            good_d   = '0;
          end else if (lo_i || hi_i) begin
            good_d = '0;
            if (!man_band_i) begin
              if ((lo_i && band_q == 5'd31) || (!lo_i && band_q == 5'd0)) begin
                state_d = Fail;                        // end code, vtune out (R6)
              end else if (steps_q == 4'(MaxSteps)) begin
                fail_try = 1'b1;
              end else begin
                band_d   = lo_i ? band_q + 5'd1 : band_q - 5'd1;
                steps_d  = steps_q + 4'd1;
                settle_d = '0;
              end
            end
          end else if (exact_i) begin
            if (good_q == 2'd1) begin
              state_d = Locked;
              age_d   = '0;
            end else begin
              good_d = good_q + 2'd1;
            end
          end else begin
            good_d = '0;
          end
          if (acqwin_q == 8'(AcqMaxWindows - 1)) begin
            fail_try = 1'b1;
          end
          if (fail_try && state_d != Fail && state_d != Locked) begin
            if (tries_q == 4'(MaxTries - 1)) begin
              state_d = Fail;
            end else begin
              tries_d = tries_q + 4'd1;
              state_d = Park;
              timer_d = 16'(ParkCycles - 1);
            end
          end
        end
      end
      Locked: begin
        if (win_i) begin
          if (!exact_i) begin
            lol_d = 1'b1;                                // any window not exactly M (S3)
            if (age_q == 11'(LockAgeWindows)) begin
              tries_d = '0;
              state_d = Park;
              timer_d = 16'(ParkCycles - 1);
            end else if (tries_q == 4'(MaxTries - 1)) begin
              state_d = Fail;
            end else begin
              tries_d = tries_q + 4'd1;
              state_d = Park;
              timer_d = 16'(ParkCycles - 1);
            end
          end else if (age_q != 11'(LockAgeWindows)) begin
            age_d = age_q + 11'd1;
          end
        end
      end
      Fail: ;
      default: state_d = Idle;
    endcase

    // A start (re)starts the calibration; enable low stops everything.
    if (start_i) begin
      state_d = PowerUp;
      timer_d = 16'(StartupCycles - 1);
      tries_d = '0;
    end
    if (!enable_i) begin
      state_d = Idle;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= Idle;
      timer_q      <= '0;
      band_q       <= 5'd16;
      settle_q     <= '0;
      acqwin_q     <= '0;
      steps_q      <= '0;
      tries_q      <= '0;
      good_q       <= '0;
      age_q        <= '0;
      start_srch_q <= 1'b0;
      lol_q        <= 1'b0;
    end else begin
      state_q      <= state_d;
      timer_q      <= timer_d;
      band_q       <= band_d;
      settle_q     <= settle_d;
      acqwin_q     <= acqwin_d;
      steps_q      <= steps_d;
      tries_q      <= tries_d;
      good_q       <= good_d;
      age_q        <= age_d;
      start_srch_q <= start_srch_d;
      lol_q        <= lol_d;
    end
  end

  // Outputs to the analog and the flags come straight from flops (no decode glitch reaches the
  // bank, the pump's hold or the MASH's asynchronous reset).
  logic       en_q, fast_q, hold_q, srch_q, lock_q, fail_q;
  logic [4:0] bout_q, bout_d;

  assign bout_d = man_band_i          ? man_band_val_i :
                  (state_d == Search) ? search_band_i  : band_d;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      en_q   <= 1'b0;
      fast_q <= 1'b0;
      hold_q <= 1'b0;
      srch_q <= 1'b1;
      lock_q <= 1'b0;
      fail_q <= 1'b0;
      bout_q <= 5'd16;
    end else begin
      en_q   <= (state_d != Idle);
      fast_q <= (state_d == PowerUp);
      hold_q <= (state_d == PowerUp) || (state_d == Park) || (state_d == Search) ||
                (state_d == Fail);
      srch_q <= (state_d != Acq) && (state_d != Locked);
      lock_q <= (state_d == Locked);
      fail_q <= (state_d == Fail);
      bout_q <= bout_d;
    end
  end

  assign search_start_o = start_srch_q;
  assign en_o           = en_q;
  assign fast_o         = fast_q;
  assign hold_o         = hold_q;
  assign search_o       = srch_q;
  assign band_o         = bout_q;
  assign lock_o         = lock_q;
  assign lol_o          = lol_q;
  assign cal_fail_o     = fail_q;

endmodule
