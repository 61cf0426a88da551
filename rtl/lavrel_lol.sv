// lavrel_lol: loss-of-lock detector in traffic (run = the sequencer in TRAFFIC). Two criteria; LOL is
// their OR, registered.
// 1. The PRBS7 checker, where it runs (prbs_en high): after LOL_GRACE_WORDS words of traffic (256 words,
//    819 ns: the checker locks on clean PRBS7 within about 10 words), LOL asserts once the checker has
//    been unlocked for LOL_PRBS_WORDS words in a row (1024 words, 3.28 us). A bit error does not unlock
//    the checker (only a word with PRBS_LOSS mismatches or more does, and it seeds again at once), so it
//    stays unlocked that long only on a stream that is not PRBS7 (a constant level, a line gone quiet, a
//    clock that slips on every word) or at a bit error rate of several per cent. LOL_PRBS_WORDS exceeds
//    the LOS detector's longest detection time (772 words): a line fallen quiet is reported as LOS.
// 2. The clock recovery's activity, in either mode (it needs no PRBS: with prbs_en low it is the only
//    criterion), over windows of LOL_WIN words (512 words, 1.64 us): a window fails when fewer than
//    LOL_MIN_ACTIVE of its words vote (64, 1/8: PRBS7 has 32 symmetric transitions in 127 symbols,
//    about 8 a word, and in traffic 96 to 98 % of the words voted in tb/logic's bench; a constant
//    level has no symmetric transition and votes in none), or when the frequency register sits at its
//    saturation (+-F_MAX, 977 ppm: beyond the loop's range) in every word of the window. It asserts after
//    LOL_WINDOWS failing windows in a row (2) and deasserts after a passing window.
// Detection time: criterion 1, LOL_PRBS_WORDS plus the checker's loss (a few words) and 2 cycles
// after the loss, at most LOL_GRACE_WORDS + LOL_PRBS_WORDS + 2 (1282 words, 4.1 us) from the start of
// traffic; criterion 2, about 960 to 1540 words (3.1 to 4.9 us) after the loss (two windows, the first
// of them failing too when fewer than about 66 of its words carried data, at most three).
// The vote balance is not used: under sinusoidal jitter (1.2 UIpp at 1 MHz in the model's jitter
// tolerance test) the loop slews legitimately and its votes share a sign for half a period.
// run low clears the detector; a change of prbs_en clears criterion 1 (its grace starts again).
`default_nettype none

module lavrel_lol import lavrel_pkg::*; (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     run,          // in traffic
  input  logic                     prbs_en,      // the checker runs: watch it
  input  logic                     prbs_locked,
  input  logic                     vote,         // the clock recovery voted in this word (up or dn)
  input  logic signed [F_BITS-1:0] freq,         // the frequency register
  output logic                     lol
);
  localparam int GB = $clog2(LOL_GRACE_WORDS + 1);
  localparam int UB = $clog2(LOL_PRBS_WORDS + 1);
  localparam int WB = $clog2(LOL_WIN);
  localparam int AB = $clog2(LOL_MIN_ACTIVE + 1);

  logic          prbs_r, run_r;                 // registered, so that a change clears
  logic          clr, clr_p;                    // clear the detector, criterion 1
  logic [GB-1:0] grace;                         // words of the checker's grace (saturates)
  logic [UB-1:0] unl;                           // words in a row with the checker unlocked (saturates)
  logic          lol_p;                         // criterion 1
  logic          f_sat;                         // freq at +-F_MAX (registered compare)
  logic          vote_r;
  logic [WB-1:0] wc;                            // words of the activity window
  logic [AB-1:0] act;                           // voting words in it (saturates at LOL_MIN_ACTIVE)
  logic          act_ok;                        // enough votes, the window's last word included
  logic          sat_all;                       // f_sat in every word of it so far
  logic [1:0]    n_fail;                        // failing windows in a row
  logic          lol_c;                         // criterion 2

  assign clr    = !run || !run_r;
  assign clr_p  = clr || !prbs_en || !prbs_r;
  assign act_ok = (act == AB'(LOL_MIN_ACTIVE)) || (act == AB'(LOL_MIN_ACTIVE - 1) && vote_r);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prbs_r <= 1'b0; run_r <= 1'b0; grace <= '0; unl <= '0; lol_p <= 1'b0;
      f_sat <= 1'b0; vote_r <= 1'b0; wc <= '0; act <= '0; sat_all <= 1'b1; n_fail <= '0; lol_c <= 1'b0;
      lol <= 1'b0;
    end else begin
      prbs_r <= prbs_en;
      run_r  <= run;
      f_sat  <= (freq == F_BITS'(F_MAX)) || (freq == -F_BITS'(F_MAX));
      vote_r <= vote;
      // 1. the checker, where it runs
      if (clr_p) begin
        grace <= '0; unl <= '0; lol_p <= 1'b0;
      end else begin
        if (grace != GB'(LOL_GRACE_WORDS)) grace <= grace + GB'(1);
        if (grace != GB'(LOL_GRACE_WORDS) || prbs_locked) unl <= '0;
        else if (unl != UB'(LOL_PRBS_WORDS)) unl <= unl + UB'(1);
        lol_p <= (unl == UB'(LOL_PRBS_WORDS));
      end
      // 2. the clock recovery's activity
      if (clr) begin
        wc <= '0; act <= '0; sat_all <= 1'b1; n_fail <= '0; lol_c <= 1'b0;
      end else begin
        wc <= wc + WB'(1);
        if (wc == WB'(LOL_WIN - 1)) begin
          act <= '0; sat_all <= 1'b1;
          if (!act_ok || (sat_all && f_sat)) begin
            if (n_fail != 2'(LOL_WINDOWS)) n_fail <= n_fail + 2'd1;
            if (n_fail + 2'd1 >= 2'(LOL_WINDOWS)) lol_c <= 1'b1;
          end else begin
            n_fail <= '0;
            lol_c  <= 1'b0;
          end
        end else begin
          if (vote_r && act != AB'(LOL_MIN_ACTIVE)) act <= act + AB'(1);
          sat_all <= sat_all && f_sat;
        end
      end
      lol <= !clr && (lol_p || lol_c);
    end
  end

`ifndef SYNTHESIS
  initial begin
    a_lol_win_pow2: assert (LOL_WIN == (1 << WB))
      else $error("lavrel_lol: LOL_WIN %0d is not a power of two", LOL_WIN);
    a_lol_runs: assert (LOL_WINDOWS >= 1 && LOL_WINDOWS <= 3)
      else $error("lavrel_lol: LOL_WINDOWS must be 1 to 3 (a two-bit counter)");
  end
`endif
endmodule
