// lavrel_offset_walk: one offset-calibration engine, input quiet. It walks one slicer's DAC code to the
// slicer's toggle point, where the slicer decides 1 and 0 equally often on the quiet input: there the
// threshold equals zero less the slicer's own offset, and that code is the slicer's zero. Three engines
// serve the nine slicers in three phases (lavrel_seq, lavrel_logic).
// Each step (tick, every CAL_STEP_WORDS words) uses the ones among the slicer's decisions in the
// measured words (meas): more than half -> the threshold is below the input: code up; fewer -> down;
// exactly half -> stay. The step reaches the code CAL_WALK_LATENCY (3) cycles after the tick (pipeline
// below). crossed is set at the first reversal or stay (the toggle point is reached); stuck is set when
// the walk pushes against code 0 or 127 (no toggle point in range).
// While avg is high every step also adds the code to a sum; latch takes the mean over CAL_AVG_TICKS
// steps as zero_f, with TH_FRAC_BITS fraction bits, and pulses zf_valid (4 cycles after the latch).
// The sum is kept in two parts, so that no add in its loop is wider than the code: the low LOB bits
// with the carry of their last add (sum_c), and the high part, which takes each carry one step later;
// the carry still held is added in when the mean is taken. The sum is the same (the flow's setup at
// slow on the 12-bit sum, on a commit of branch stress no longer in the repository, missed by 0.115 ns
// at its loop: docs/failures.md, section 'The flow on the 32-step calibration average: setup at slow').
// The walk dithers by a code or two about the toggle point, and the mean centres it; the fraction lets
// the data thresholds (zero_f plus a fractional target, rounded once) reach the nearest code.
// Why CAL_AVG_TICKS = 32: with the toggle point on a code, the walk steps from that code up or down with
// even odds at every other step, so the mean of N steps scatters by sqrt(N/2)/N code: 0.18 code at 16,
// and a rounded zero more than a code from the toggle point then needs only a 2.9-sigma mean (about 1 in
// 250 a slicer). At 32 it is 0.125 code, 4.2 sigma. (On the model with the typical parameters of
// 825ac8b, 16 steps gave o1 the zero 65 against its toggle point 63.98 in the logic bench's
// loss-of-signal case: docs/failures.md, section 'Run 12: the .ci/run of a commit not in this repository
// (the class-vote level loop), SIGNOFF FAIL'.) The cost: 16 x 11 = 176 words
// more in each of the three calibration phases, 1.7 us of training.
// start loads the code TH_ZERO and clears the rest.
`default_nettype none

module lavrel_offset_walk import lavrel_pkg::*; (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               step_en,   // walking (or averaging): steps on tick
  input  logic               avg,       // averaging: sum the code each tick
  input  logic               tick,      // last word of a step interval
  input  logic               meas,      // this word is measured
  input  logic [SB-1:0]      bits,      // the slicer's decisions in this word
  input  logic               latch,     // take the mean as zero
  output logic [TH_BITS-1:0] code,      // code applied while walking
  output logic [TH_BITS+TH_FRAC_BITS-1:0] zero_f,  // the mean, TH_FRAC_BITS fraction bits
  output logic               zf_valid,  // zero_f has just been taken (one cycle)
  output logic               crossed,
  output logic               stuck
);
  localparam int MEAS_BITS = (CAL_STEP_WORDS - CAL_BLANK) * SB;   // decisions a step: 32
  localparam int NB = $clog2(MEAS_BITS + 1);
  localparam int SUMB = TH_BITS + CAL_AVG_SHIFT;

  // Pipeline: the word's decisions and the controls are registered (stage 0); the word's count, its
  // measure and tick flags (stage 1); the interval's total at its tick (stage 2); the step is taken
  // from the registered total (stage 3): CAL_WALK_LATENCY = 3 cycles from a tick to its code.
  logic [4:0]      cnt_r;
  logic [SB-1:0]   bits_0;
  logic            step_0, meas_0, tick_0, avg_0, latch_0;
  logic            meas_r, tick_r, tick_rr, avg_r, avg_rr, latch_r, latch_rr, latch_rrr;
  logic [NB-1:0]   ones, tot_r;
  localparam int LOB = 5;                      // bits of the sum's low part
  logic [LOB-1:0]  sum_lo;
  logic [SUMB-LOB-1:0] sum_hi;
  logic            sum_c;                      // the low part's carry, not yet in the high part
  logic [SUMB-1:0] sum;                        // the whole sum, as the mean reads it
  assign sum = {sum_hi + (SUMB-LOB)'(sum_c), sum_lo};
  logic [1:0]      last_dir;   // 01 up, 10 down, 00 none yet
  logic            go_up, go_dn;

  assign go_up = (tot_r > NB'(MEAS_BITS / 2));
  assign go_dn = (tot_r < NB'(MEAS_BITS / 2));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= TH_BITS'(TH_ZERO); zero_f <= (TH_BITS+TH_FRAC_BITS)'(TH_ZERO << TH_FRAC_BITS); zf_valid <= 1'b0;
      cnt_r <= '0; meas_r <= 1'b0; tick_r <= 1'b0; tick_rr <= 1'b0; avg_r <= 1'b0; avg_rr <= 1'b0;
      latch_r <= 1'b0; latch_rr <= 1'b0; latch_rrr <= 1'b0;
      bits_0 <= '0; step_0 <= 1'b0; meas_0 <= 1'b0; tick_0 <= 1'b0; avg_0 <= 1'b0; latch_0 <= 1'b0;
      ones <= '0; tot_r <= '0; sum_lo <= '0; sum_hi <= '0; sum_c <= 1'b0; last_dir <= 2'b00; crossed <= 1'b0; stuck <= 1'b0;
    end else if (start) begin
      code <= TH_BITS'(TH_ZERO); zf_valid <= 1'b0;
      bits_0 <= '0; step_0 <= 1'b0; meas_0 <= 1'b0; tick_0 <= 1'b0; avg_0 <= 1'b0; latch_0 <= 1'b0;
      cnt_r <= '0; meas_r <= 1'b0; tick_r <= 1'b0; tick_rr <= 1'b0; avg_r <= 1'b0; avg_rr <= 1'b0;
      latch_r <= 1'b0; latch_rr <= 1'b0; latch_rrr <= 1'b0;
      ones <= '0; tot_r <= '0; sum_lo <= '0; sum_hi <= '0; sum_c <= 1'b0; last_dir <= 2'b00; crossed <= 1'b0; stuck <= 1'b0;
    end else begin
      // stage 0
      bits_0  <= bits;
      step_0  <= step_en;
      meas_0  <= meas;
      tick_0  <= tick;
      avg_0   <= avg;
      latch_0 <= latch;
      // stage 1
      cnt_r   <= popcount16(bits_0);
      meas_r  <= step_0 && meas_0;
      tick_r  <= step_0 && tick_0;
      avg_r   <= step_0 && tick_0 && avg_0;
      latch_r <= latch_0;
      // stage 2
      if (tick_r) begin
        tot_r <= ones + (meas_r ? NB'(cnt_r) : '0);
        ones  <= '0;
      end else if (meas_r) begin
        ones  <= ones + NB'(cnt_r);
      end
      tick_rr  <= tick_r;
      avg_rr   <= avg_r;
      latch_rr <= latch_r;
      // stage 3: the step; the average takes the code as it stood at the step
      if (tick_rr) begin
        if (avg_rr) begin
          {sum_c, sum_lo} <= (LOB+1)'(sum_lo) + (LOB+1)'(code[LOB-1:0]);
          sum_hi <= sum_hi + (SUMB-LOB)'(code[TH_BITS-1:LOB]) + (SUMB-LOB)'(sum_c);
        end
        if (go_up) begin
          if (code == TH_BITS'(TH_MAX)) stuck <= 1'b1; else code <= code + 1'b1;
          if (last_dir == 2'b10) crossed <= 1'b1;
          last_dir <= 2'b01;
        end else if (go_dn) begin
          if (code == '0) stuck <= 1'b1; else code <= code - 1'b1;
          if (last_dir == 2'b01) crossed <= 1'b1;
          last_dir <= 2'b10;
        end else begin
          crossed <= 1'b1;
        end
      end
      // the latch comes with the last averaged step: the mean is taken a cycle later, from the sum
      // that step completed
      latch_rrr <= latch_rr;
      zf_valid  <= latch_rrr;
      if (latch_rrr) zero_f <= (TH_BITS+TH_FRAC_BITS)'((sum + SUMB'(1 << (CAL_AVG_SHIFT - TH_FRAC_BITS - 1)))
                                                      >> (CAL_AVG_SHIFT - TH_FRAC_BITS));
    end
  end

`ifndef SYNTHESIS
  initial a_walk_meas: assert (CAL_STEP_WORDS > CAL_BLANK && (1 << CAL_AVG_SHIFT) == CAL_AVG_TICKS &&
                               CAL_AVG_SHIFT > TH_FRAC_BITS && LOB < TH_BITS)
    else $error("lavrel_offset_walk: step interval, blank or average count inconsistent");
`endif
endmodule
