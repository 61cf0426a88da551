// lavrel_los: loss-of-signal detector, from the data slicers' activity.
// A PAM4 symbol's lsb is 0 for an outer level (-3, +3) and 1 for an inner one (lsb = t0 xor t2). A quiet
// line (zero differential, a few mV of noise) lies between the outer thresholds (+-2/3 of the outer
// level, about +-213 mV), so every decision is inner (t0 = 1, t2 = 0: lsb = 1); PRBS7 gives 63 outer
// symbols of 127, scrambled data about half.
// Measure: the outer decisions (lsb = 0) of both lsb streams (the even and odd symbols: 32 a word),
// counted over windows of LOS_WIN words (256 words, 819 ns, 8192 decisions).
// Threshold and hysteresis: a window with fewer than LOS_LOW outer decisions (512, 1/16 of the window)
// is low; one with at least LOS_HIGH (1024, 1/8) is high; one in between is neither and breaks either
// run. LOS asserts after LOS_SET_WINDOWS low windows in a row (2) and deasserts after LOS_CLR_WINDOWS
// high windows in a row (2).
// Detection time: a window in which the line falls quiet after more than 32 words of data is not low,
// so LOS asserts at most 3 windows (768 words, 2.46 us) plus 4 cycles (its pipeline) after the line
// falls quiet, at least 2 windows (512 words, 1.64 us) after. It deasserts 2 to 3 windows after data
// return.
// run low clears it (no LOS, the counts restarted): the sequencer runs it where the data slicers carry
// data thresholds (WAIT to TRAFFIC).
// Pipeline: each stream's count in two halves (a popcount of 8 decisions each, four registered), their
// sum (registered), then the
// window's accumulator in two parts (the low six bits with their carry, the upper part counting the
// carries a cycle later), so that no add is wider than seven bits in one cycle. LOS_LOW and LOS_HIGH are
// multiples of 64: the window's judgement reads the upper part (and the last carry) only.
`default_nettype none

module lavrel_los import lavrel_pkg::*; (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          run,
  input  logic [SB-1:0] el, ol,      // the even and odd lsb streams of the word (1: inner, 0: outer)
  output logic          los
);
  localparam int WB   = $clog2(LOS_WIN);
  localparam int U_LO = LOS_LOW / 64;          // the thresholds in units of 64 decisions
  localparam int U_HI = LOS_HIGH / 64;
  localparam int HB   = $clog2(U_HI + 1);      // the upper part saturates at U_HI (the judgement
                                               // needs no more)
  logic [3:0]    pe_a, pe_b, po_a, po_b;       // outer decisions of the word's halves: even, odd (0..8)
  logic          v1, v2;                       // the halves, cnt hold a counted word
  logic [5:0]    cnt;                          // outer decisions of the word (0..32)
  logic [5:0]    s_lo;                         // the window's count: low six bits
  logic          s_c;                          // their carry, not yet in s_hi
  logic [HB-1:0] s_hi;                         // units of 64, saturating at U_HI
  logic [WB-1:0] wc;                           // words of the window accumulated
  logic          fin;                          // the window's last word is in: judge it
  logic [1:0]    n_low, n_high;                // low (high) windows in a row
  logic [6:0]    lo_sum;
  logic          w_low, w_high;                // the finished window's judgement

  function automatic logic [3:0] pop8(input logic [7:0] x);
    pop8 = {1'b0, popcount4(x[3:0])} + {1'b0, popcount4(x[7:4])};
  endfunction

  assign lo_sum = {1'b0, s_lo} + {1'b0, cnt};
  // the finished window: s_hi + s_c units of 64, plus s_lo < 64
  assign w_low  = (s_hi < HB'(U_LO - 1)) || (s_hi == HB'(U_LO - 1) && !s_c);
  assign w_high = (s_hi >= HB'(U_HI)) || (s_hi == HB'(U_HI - 1) && s_c);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pe_a <= '0; pe_b <= '0; po_a <= '0; po_b <= '0; v1 <= 1'b0; cnt <= '0; v2 <= 1'b0;
      s_lo <= '0; s_c <= 1'b0; s_hi <= '0; wc <= '0; fin <= 1'b0;
      n_low <= '0; n_high <= '0; los <= 1'b0;
    end else if (!run) begin
      pe_a <= '0; pe_b <= '0; po_a <= '0; po_b <= '0; v1 <= 1'b0; cnt <= '0; v2 <= 1'b0;
      s_lo <= '0; s_c <= 1'b0; s_hi <= '0; wc <= '0; fin <= 1'b0;
      n_low <= '0; n_high <= '0; los <= 1'b0;
    end else begin
      // a popcount of 16 in one cycle from the capture registers was the flow's worst path at slow
      // (-0.175 ns in run 13, the .ci/run of a commit no longer in the repository: docs/failures.md,
      // section 'Run 13: the .ci/run of a commit not in this repository, SIGNOFF FAIL at the flow's setup
      // at slow'): halves of 8, the same count at the same cycle
      pe_a <= pop8(~el[7:0]);
      pe_b <= pop8(~el[15:8]);
      po_a <= pop8(~ol[7:0]);
      po_b <= pop8(~ol[15:8]);
      v1  <= 1'b1;
      cnt <= ({2'b00, pe_a} + {2'b00, pe_b}) + ({2'b00, po_a} + {2'b00, po_b});
      v2  <= v1;
      fin <= v2 && (wc == WB'(LOS_WIN - 1));
      if (v2) wc <= wc + WB'(1);
      if (fin) begin
        // the new window starts with this word's count; the old one is judged
        s_lo <= v2 ? cnt : '0;
        s_c  <= 1'b0;
        s_hi <= '0;
        if (w_low) begin
          n_high <= '0;
          if (n_low != 2'(LOS_SET_WINDOWS)) n_low <= n_low + 2'd1;
          if (n_low + 2'd1 >= 2'(LOS_SET_WINDOWS)) los <= 1'b1;
        end else if (w_high) begin
          n_low <= '0;
          if (n_high != 2'(LOS_CLR_WINDOWS)) n_high <= n_high + 2'd1;
          if (n_high + 2'd1 >= 2'(LOS_CLR_WINDOWS)) los <= 1'b0;
        end else begin
          n_low <= '0; n_high <= '0;
        end
      end else begin
        if (v2) begin
          s_lo <= lo_sum[5:0];
          s_c  <= lo_sum[6];
        end else begin
          s_c  <= 1'b0;
        end
        if (s_c && s_hi != HB'(U_HI)) s_hi <= s_hi + HB'(1);
      end
    end
  end

`ifndef SYNTHESIS
  initial begin
    a_los_win_pow2: assert (LOS_WIN == (1 << WB))
      else $error("lavrel_los: LOS_WIN %0d is not a power of two", LOS_WIN);
    a_los_units: assert (LOS_LOW % 64 == 0 && LOS_HIGH % 64 == 0 && LOS_LOW >= 64 && LOS_HIGH > LOS_LOW)
      else $error("lavrel_los: LOS_LOW %0d and LOS_HIGH %0d must be multiples of 64, LOS_HIGH the larger",
                  LOS_LOW, LOS_HIGH);
    a_los_runs: assert (LOS_SET_WINDOWS >= 1 && LOS_SET_WINDOWS <= 3 && LOS_CLR_WINDOWS >= 1 && LOS_CLR_WINDOWS <= 3)
      else $error("lavrel_los: the window runs must be 1 to 3 (two-bit counters)");
  end
`endif
endmodule
