// hl_trim: the trim engine (architecture, "Logic" and "monitor"; design review R4, R30, S1).
//
// Runs once lock is flagged (start_i), stops at once when lock drops (abort_i). Twelve codes in
// this order (design review R4: duty first, the delay pass, then duty re-checked):
//   duty   sel 4..7 -> dty_i, dty_ib, dty_q, dty_qb
//   delay  sel 0..3 -> dly_i, dly_ib, dly_q, dly_qb   (each phase against the other pair, S1)
//   duty   sel 4..7 again
// Each code is found by four binary searches over its six bits on the monitor's decision, one in
// each of the monitor's four states (chop, rot) = (0,0), (0,1), (1,0), (1,1), in that order: the
// rotations 0, 2, 1, 3 of the phases over the monitor's input lanes (r = chop + 2 rot). The code is
// set to the mean of the four results, (sum + 2) >> 2 (half rounded up), so the monitor's offsets
// that change sign with chop and those that change sign with rot (the lanes' part) cancel (R30 with
// four states: a rule that stopped where the states disagree would leave anything inside the offset
// untrimmed, and one that ignored rot would leave the lanes' part).
// Senses (block interfaces): a higher dly code delays the phase's rising edge, a higher dty code
// lengthens its high time; dec = 1 says that the selected quantity is above its null (the phase
// late against the other pair, or high for more than half its period) in every state (the
// monitor applies chop to its own decision; rot does not turn it). A binary search keeps a bit
// while dec = 0, so it ends on the highest code that still reads below the null.
// A decision: code, sel, chop and rot set; MonSettleCycles for the averages (two poles near 5 MHz,
// about 150 ns); mon_clk high for two cycles (rising edge decides); dec read through two flops
// three cycles after the rising edge. 12 codes x 4 x 6 decisions x (MonSettleCycles + 7) cycles,
// 6624 cycles, about 66 us at 100 MHz with the default 16.
// Abort: the code under search goes back to what it was before its first search; the codes set
// before it stay.
// codes_o: {dty_qb, dty_q, dty_ib, dty_i, dly_qb, dly_q, dly_ib, dly_i}, 6 bits each.

module hl_trim #(
  parameter int unsigned MonSettleCycles = 16   // averages' settling before a decision
) (
  input  logic        clk_i,     // reference clock
  input  logic        rst_ni,    // asynchronous reset, active low
  input  logic        start_i,   // one-cycle pulse: trim from the present codes
  input  logic        abort_i,   // lock lost: stop, keep the codes found so far
  input  logic        dec_i,     // monitor decision (asynchronous)
  output logic [47:0] codes_o,   // the eight codes
  output logic [2:0]  sel_o,     // monitor selection
  output logic        chop_o,    // monitor chop state
  output logic        rot_o,     // monitor lane rotation (second chop bit)
  output logic        mon_clk_o, // comparator clock
  output logic        busy_o,    // trimming
  output logic        done_o     // one cycle: all twelve codes set
);

  typedef enum logic [2:0] {
    Idle,
    Settle,
    Clock,
    Wait,
    Decide,
    Next
  } state_e;

  state_e      state_q, state_d;
  logic [47:0] codes_q, codes_d;
  logic [3:0]  step_q, step_d;       // 0..11: which code
  logic [1:0]  st_q, st_d;           // monitor state 0..3: {chop, rot}
  logic [2:0]  bit_q, bit_d;         // bit under test, 5..0
  logic [5:0]  res_q, res_d;         // bits kept so far in this state
  logic [7:0]  sum_q, sum_d;         // the earlier states' results added up (at most 3 x 63)
  logic [5:0]  orig_q, orig_d;       // the code as it stood before its search (kept on abort)
  logic        mclk_q;
  logic [2:0]  sel_q;
  logic [7:0]  timer_q, timer_d;
  logic        done_d, done_q;
  logic        dec_s;
  logic [2:0]  sel;
  logic [5:0]  trial;
  logic [7:0]  msum;
  logic [5:0]  mean;

  hl_sync #(.Width(1)) u_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (dec_i),
    .q_o    (dec_s)
  );

  // steps 0..3 duty (sel 4..7), 4..7 delay (sel 0..3), 8..11 duty again; the code under
  // selection sel is codes_q[6 sel +: 6]
  function automatic logic [2:0] sel_of(input logic [3:0] step);
    return (step[3:2] == 2'b01) ? {1'b0, step[1:0]} : {1'b1, step[1:0]};
  endfunction

  assign sel = sel_of(step_q);

  assign trial = res_q | (6'd1 << bit_q);
  // mean of the four, half rounded up: (sum + 2) >> 2; at most 4 x 63 + 2 = 254, no overflow
  assign msum  = sum_q + {2'b00, res_q} + 8'd2;
  assign mean  = msum[7:2];

  logic [1:0] unused_msum;           // the quarters dropped by the division
  assign unused_msum = msum[1:0];

  always_comb begin
    state_d = state_q;
    codes_d = codes_q;
    step_d  = step_q;
    st_d    = st_q;
    bit_d   = bit_q;
    res_d   = res_q;
    sum_d   = sum_q;
    orig_d  = orig_q;
    timer_d = timer_q;
    done_d  = 1'b0;
    unique case (state_q)
      Idle: begin
        if (start_i) begin
          state_d = Settle;
          step_d  = '0;
          st_d    = 2'd0;
          bit_d   = 3'd5;
          res_d   = '0;
          sum_d   = '0;
          orig_d  = codes_q[6*sel_of(4'd0) +: 6];
          timer_d = 8'(MonSettleCycles - 1);
        end
      end
      Settle: begin
        codes_d[6*sel +: 6] = trial;
        if (timer_q == '0) begin
          state_d = Clock;
          timer_d = 8'd1;
        end else begin
          timer_d = timer_q - 8'd1;
        end
      end
      Clock: begin                       // mon_clk high for two cycles
        if (timer_q == '0) begin
          state_d = Wait;
          timer_d = 8'd2;
        end else begin
          timer_d = timer_q - 8'd1;
        end
      end
      Wait: begin                        // dec through the synchroniser
        if (timer_q == '0) begin
          state_d = Decide;
        end else begin
          timer_d = timer_q - 8'd1;
        end
      end
      Decide: begin
        if (!dec_s) begin
          res_d = trial;                 // still below the null: keep the bit
        end
        state_d = Next;
      end
      Next: begin
        timer_d = 8'(MonSettleCycles - 1);
        if (bit_q != 3'd0) begin
          bit_d   = bit_q - 3'd1;
          state_d = Settle;
        end else if (st_q != 2'd3) begin
          sum_d   = sum_q + {2'b00, res_q};  // this state done: the same code in the next state
          res_d   = '0;
          bit_d   = 3'd5;
          st_d    = st_q + 2'd1;
          state_d = Settle;
        end else begin
          codes_d[6*sel +: 6] = mean;   // mean of the four states (R30)
          st_d   = 2'd0;
          bit_d  = 3'd5;
          res_d  = '0;
          sum_d  = '0;
          if (step_q == 4'd11) begin
            state_d = Idle;
            done_d  = 1'b1;
          end else begin
            step_d  = step_q + 4'd1;
            orig_d  = codes_q[6*sel_of(step_q + 4'd1) +: 6];
            state_d = Settle;
          end
        end
      end
      default: state_d = Idle;
    endcase
    // Lock lost: stop, and put back the code under search as it stood before its search.
    if (abort_i && state_q != Idle) begin
      state_d             = Idle;
      codes_d             = codes_q;
      codes_d[6*sel +: 6] = orig_q;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= Idle;
      codes_q <= {8{6'd32}};
      step_q  <= '0;
      st_q    <= 2'd0;
      bit_q   <= 3'd5;
      res_q   <= '0;
      sum_q   <= '0;
      orig_q  <= 6'd32;
      mclk_q  <= 1'b0;
      sel_q   <= 3'd4;
      timer_q <= '0;
      done_q  <= 1'b0;
    end else begin
      state_q <= state_d;
      codes_q <= codes_d;
      step_q  <= step_d;
      st_q    <= st_d;
      bit_q   <= bit_d;
      res_q   <= res_d;
      sum_q   <= sum_d;
      orig_q  <= orig_d;
      mclk_q  <= (state_d == Clock);     // a flop drives the comparator's clock
      sel_q   <= sel_of(step_d);
      timer_q <= timer_d;
      done_q  <= done_d;
    end
  end

  assign codes_o   = codes_q;
  assign sel_o     = sel_q;
  assign chop_o    = st_q[1];         // states in order (0,0), (0,1), (1,0), (1,1)
  assign rot_o     = st_q[0];
  assign mon_clk_o = mclk_q;
  assign busy_o    = (state_q != Idle);
  assign done_o    = done_q;

endmodule
