// lavrel_prbs7_chk: PRBS7 checker on the 64 data bits of each 312.5 MHz word (bit 2k the msb of symbol
// k, bit 0 the oldest). It aligns itself at any bit offset: unlocked, it seeds its state from the last
// seven bits received and compares the next word with the sequence that state continues; a word with
// no mismatch locks it. Locked, the state runs on from its own sequence, so a bit error in the line
// costs one count (a self-synchronising checker would count three); a word with PRBS_LOSS mismatches
// or more (not PRBS7, or a slip) unlocks it and it seeds again.
// Degenerate streams: x^7 + x^6 + 1 is also satisfied by all zeros, the one state that PRBS7 never
// visits (its longest run of zeros is six), and from state 0 the sequence continues with zeros. So a
// seed of seven zeros is never used: a word whose last seven bits are zero leaves the checker unseeded
// (`seeded` low), the word compared against that state is not judged, and lock is taken only while the
// state in use came from a nonzero seed. Every nonzero state continues the one PRBS7 sequence, which has
// runs of at most seven and no alternating stretch longer than a few bits, so no constant word (all
// zeros, all ones) and no alternating word (0101..., 1010...) can be judged clean: such a stream never
// locks the checker. Locked, the state runs on from a nonzero state and never becomes zero; such a
// stream gives about 32 mismatches a word (at least PRBS_LOSS), so the first such word unlocks it (six
// cycles after that word: the compare and the count below) and the checker stays unlocked while the
// stream lasts.
// Counters (32 bits; the upper 24 saturate): errors = mismatches while locked, that word included;
// words = words compared while locked. clear zeroes both. en low holds the counters and unlocks.
// Latency: a word's mismatches reach the counters six cycles after it (compare, counts of groups of
// four, quarter counts, half counts, count, add), the error counter's bits 7:4 a cycle later and its
// upper 24 bits a cycle after that; lock and loss are decided from the registered count.
// Outputs: errors and words are aligned copies of the counters, so that all their bits count the same
// words at every edge: errors' bits 3:0 delayed by two cycles and bits 7:4 by one (each meets the carry
// it gave the part above), words' bits 7:0 by two and bits 31:8 by one; a word's count reaches both
// outputs eight cycles after it. A reading of errors and words taken at one edge (the register port's
// snapshot) is exact: no carry is in flight between its parts, and both count the same words.
`default_nettype none

module lavrel_prbs7_chk import lavrel_pkg::*; (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        clear,
  input  logic [63:0] bits,
  output logic        locked,
  output logic [31:0] errors,      // aligned with words: both count the same words (registers)
  output logic [31:0] words
);
  logic [6:0]  st, exp_next, rx_last;
  logic [63:0] exp_bits, mism;
  logic        seeded, cmp_valid;   // seeded: st came from a nonzero seed (or runs on from one)
  logic        seed_ok;             // the last seven bits received are not all zero
  logic [6:0]  nmis;

  lavrel_prbs7_step #(.N(64)) u_step (.state(st), .out(exp_bits), .next(exp_next));

  always_comb for (int i = 0; i < 7; i++) rx_last[i] = bits[63 - i];   // rx_last[0] the newest
  assign seed_ok = |rx_last;

  // the count in stages: each group of four bits' count (g4), the quarters' counts (q0..q3), the
  // halves' (h_lo, h_hi), and their sum (nmis_r)
  logic [2:0] g4 [16];
  logic [4:0] q0, q1, q2, q3;
  logic [5:0] h_lo, h_hi;
  logic       cmp_valid_g, cmp_valid_r, cmp_valid_rr;
  assign nmis = {1'b0, h_lo} + {1'b0, h_hi};
  function automatic logic [4:0] sum4(input logic [2:0] a, b, c, d);
    sum4 = ({2'b00, a} + {2'b00, b}) + ({2'b00, c} + {2'b00, d});
  endfunction

  logic [6:0] nmis_r;
  logic       cnt_r;                 // nmis_r belongs to a word compared while locked
  logic       judge_r;               // nmis_r belongs to a compared word
  logic       cnt_next;              // the word whose count nmis_r takes next is counted
  // the count the error counter adds (cnt_r ? nmis_r : 0), in a register of its own: the counter's
  // adder has no enable, and nmis_r drives only the lock decisions
  logic [6:0] inc_r;
  logic [2:0] inc_m_r;               // inc_r[6:4] a cycle later, added with err_l's carry
  assign cnt_next = en && cmp_valid_rr && locked;
  // Counters in parts, so that no carry runs far in one cycle. errors: bits 3:0 (err_l) add inc_r's low
  // four bits; bits 7:4 (err_m) add its upper three bits and err_l's carry a cycle later; the upper 24
  // bits (err_hi) count err_m's carries a cycle after that. words: the low byte counts, its carry goes
  // into the upper 24 bits one cycle later. The upper parts saturate. err_l (at most 15 + 15) and err_m
  // (at most 15 + 7 + 1) keep each carry in their sum's fifth bit, so no count is lost.
  logic [4:0]  err_l_sum, err_m_sum;
  logic        err_l_carry, err_carry, word_carry;
  logic [23:0] err_hi, word_hi;
  logic [3:0]  err_l, err_m;
  logic [7:0]  word_lo;
  // the aligned copies behind the outputs (see the header)
  logic [3:0]  err_l_d1, err_l_d2, err_m_d1;
  logic [7:0]  word_lo_d1, word_lo_d2;
  logic [23:0] word_hi_d1;
  assign err_l_sum = {1'b0, err_l} + {1'b0, inc_r[3:0]};
  assign err_m_sum = {1'b0, err_m} + {2'b00, inc_m_r} + {4'b0000, err_l_carry};
  assign errors = {err_hi, err_m_d1, err_l_d2};
  assign words  = {word_hi_d1, word_lo_d2};

  // the lock decisions use the registered count (nmis_r, of the word compared four cycles earlier)
  logic lose;
  assign lose = cnt_r && (nmis_r >= 7'(PRBS_LOSS));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st <= 7'h7f; seeded <= 1'b0; cmp_valid <= 1'b0; mism <= '0; locked <= 1'b0;
      err_l <= '0; err_m <= '0; err_hi <= '0; err_l_carry <= 1'b0; err_carry <= 1'b0;
      inc_r <= '0; inc_m_r <= '0; word_lo <= '0; word_hi <= '0; word_carry <= 1'b0;
      nmis_r <= '0; cnt_r <= 1'b0; judge_r <= 1'b0; h_lo <= '0; h_hi <= '0; cmp_valid_r <= 1'b0;
      q0 <= '0; q1 <= '0; q2 <= '0; q3 <= '0; cmp_valid_rr <= 1'b0; cmp_valid_g <= 1'b0;
      for (int g = 0; g < 16; g++) g4[g] <= '0;
      err_l_d1 <= '0; err_l_d2 <= '0; err_m_d1 <= '0; word_lo_d1 <= '0; word_lo_d2 <= '0; word_hi_d1 <= '0;
    end else begin
      if (!en) begin
        seeded <= 1'b0; cmp_valid <= 1'b0; locked <= 1'b0;
      end else if (judge_r && !locked && nmis_r == '0 && seeded) begin
        // the word judged clean was compared against a nonzero state seeded from the data, and the
        // state in use now also comes from a nonzero seed; from here it runs on from its own sequence
        mism      <= bits ^ exp_bits;
        cmp_valid <= seeded;
        st        <= exp_next;
        locked    <= 1'b1;
      end else begin
        mism      <= bits ^ exp_bits;
        cmp_valid <= seeded;
        if (!locked || lose) begin
          // (re)seed from the data; seven zeros are no seed: the next word is not judged
          st     <= rx_last;
          seeded <= seed_ok;
        end else begin
          st     <= exp_next;
        end
        if (lose) locked <= 1'b0;
      end
      for (int g = 0; g < 16; g++) g4[g] <= popcount4(mism[4*g +: 4]);
      cmp_valid_g <= en && cmp_valid;
      q0      <= sum4(g4[0], g4[1], g4[2], g4[3]);
      q1      <= sum4(g4[4], g4[5], g4[6], g4[7]);
      q2      <= sum4(g4[8], g4[9], g4[10], g4[11]);
      q3      <= sum4(g4[12], g4[13], g4[14], g4[15]);
      h_lo    <= {1'b0, q0} + {1'b0, q1};
      h_hi    <= {1'b0, q2} + {1'b0, q3};
      cmp_valid_r  <= en && cmp_valid_g;
      cmp_valid_rr <= en && cmp_valid_r;
      nmis_r  <= nmis;
      cnt_r   <= cnt_next;
      inc_r   <= cnt_next ? nmis : '0;
      judge_r <= en && cmp_valid_rr;
      if (clear) begin
        // the word in inc_r is dropped whole (its upper bits too), as it is from the word counter
        err_l <= '0; err_m <= '0; err_hi <= '0; err_l_carry <= 1'b0; err_carry <= 1'b0; inc_m_r <= '0;
        word_lo <= '0; word_hi <= '0; word_carry <= 1'b0;
        err_l_d1 <= '0; err_l_d2 <= '0; err_m_d1 <= '0; word_lo_d1 <= '0; word_lo_d2 <= '0; word_hi_d1 <= '0;
      end else begin
        err_l       <= err_l_sum[3:0];
        err_l_carry <= err_l_sum[4];
        inc_m_r     <= inc_r[6:4];
        err_m       <= err_m_sum[3:0];
        err_carry   <= err_m_sum[4];
        word_carry <= cnt_r && (word_lo == 8'hff);
        if (cnt_r) word_lo <= word_lo + 8'd1;
        if (err_carry && err_hi != 24'hffffff)  err_hi  <= err_hi + 24'd1;
        if (word_carry && word_hi != 24'hffffff) word_hi <= word_hi + 24'd1;
        err_l_d1   <= err_l;   err_l_d2   <= err_l_d1;  err_m_d1 <= err_m;
        word_lo_d1 <= word_lo; word_lo_d2 <= word_lo_d1; word_hi_d1 <= word_hi;
      end
    end
  end
endmodule
