// logic_counts_tb: known-answer bench of the logic's two counts (tests/test_logic_counts.py).
//
// 1. hl_cgcount: cg[1:0] steps through the Johnson count on every rising edge of a pck of period
//    PckPs (first edge at PckPhasePs); every 144 reference cycles the bench prints the count over
//    the window: "cg_window = N". Known answer: 144 x 10000 / PckPs, within +-1.
// 2. hl_fbcount + hl_lockdet (LockWindow 32): one fb edge a reference cycle, each at the rising
//    edge plus an offset drawn evenly from -JitPs..+JitPs (fixed seed), one extra fb edge after
//    window ExtraWin (0: none). Prints "lock_window exact = 0/1" at each window's end.

`timescale 1ps / 1fs

module logic_counts_tb;

  parameter real         PckPs      = 1600.0;
  parameter real         PckPhasePs = 123.0;
  parameter int unsigned JitPs      = 800;
  parameter int unsigned ExtraWin   = 0;
  parameter int unsigned Windows    = 40;

  logic clk, rst_n, fb;
  logic [1:0] cg;
  logic [11:0] cnt, cnt0;
  logic [7:0] fbcnt;
  logic win, exact, in_w, lo_w, hi_w;

  hl_cgcount u_cg (.clk_i(clk), .rst_ni(rst_n), .cg_i(cg), .cnt_o(cnt));
  hl_fbcount u_fb (.clk_i(clk), .rst_ni(rst_n), .fb_i(fb), .cnt_o(fbcnt));
  hl_lockdet #(.LockWindow(32)) u_ld (
    .clk_i(clk), .rst_ni(rst_n), .fbcnt_i(fbcnt), .lo_i(1'b0), .hi_i(1'b0),
    .win_o(win), .exact_o(exact), .in_o(in_w), .lo_o(lo_w), .hi_o(hi_w)
  );

  initial clk = 1'b1;
  always #5000 clk = ~clk;

  // pck as a Johnson count
  initial begin
    cg = 2'b00;
    #(PckPhasePs);
    forever begin
      case (cg)
        2'b00: cg = 2'b01;
        2'b01: cg = 2'b11;
        2'b11: cg = 2'b10;
        default: cg = 2'b00;
      endcase
      #(PckPs);
    end
  end

  // fb: one edge a reference cycle about the rising edge
  int unsigned seed = 7;
  int unsigned k = 0;
  initial begin
    fb = 1'b0;
    #(15000);                                    // edges from the third rising edge (20 ns) on
    forever begin
      int off;
      off = int'($urandom(seed) % (2 * JitPs + 1)) - int'(JitPs);
      seed = seed + 1;
      #(5000 + off);                             // rising edge at 20 ns + k x 10 ns, plus off
      fb = 1'b1;
      #(1000);
      fb = 1'b0;
      #(4000 - off);
      k++;
    end
  end

  int unsigned w = 0;
  initial begin
    rst_n = 1'b0;
    #(12000);
    rst_n = 1'b1;
    // lock windows
    fork
      begin
        repeat (Windows + 2) begin
          @(posedge clk); #1;
          while (!win) begin @(posedge clk); #1; end
          if (w >= 2) $display("lock_window exact = %0d", exact);
          w++;
        end
      end
      begin
        // an extra fb edge 3 ns into a cycle of window ExtraWin
        if (ExtraWin != 0) begin
          #(ExtraWin * 320000 + 101000);         // 3 ns after a rising edge
          fb = 1'b1; #(500); fb = 1'b0;
        end
      end
      begin
        repeat (20) @(posedge clk);
        repeat (8) begin
          @(posedge clk); #1 cnt0 = cnt;
          repeat (144) @(posedge clk);
          #1 $display("cg_window = %0d", 12'(cnt - cnt0));
        end
      end
    join
    $display("counts_tb_done");
    $finish;
  end

endmodule
