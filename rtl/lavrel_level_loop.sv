// lavrel_level_loop: the roaming error slicer (er, even phase). It estimates the PAM4 levels at the
// sampling instant, one level at a time, with a sign-sign loop, in codes relative to er's own zero.
// Level index i = 0..3 stands for -3, -1, +1, +3 (Gray bits 00, 01, 11, 10).
// Modes:
//   LV_HOLD    er at its zero; estimates kept.
//   LV_SIGDET  er at zero + SD_TH, for the signal detect.
//   LV_BLIND   acquisition, no data decisions needed: er roams between the -1 and +1 estimates; each
//              estimate walks to a quantile of all even symbols: with four equally likely levels the
//              median of the +1 level has 3/8 of the symbols above it, that of -1 has 5/8. The count
//              8 n_above - 16 p x 8 over a word is the quantile error.
//   LV_DD      traffic, decision-directed: er roams over all four levels. The even symbols that the
//              data slicers decided as the level being measured are sorted into four classes by the
//              level decided in the symbol before each (its odd neighbour, whose first post-cursor
//              ISI splits the level into four clusters), and each class votes once a dwell: the first
//              symbol of that class in the dwell's measured words, +1 above er, -1 below. The dwell's
//              error is the sum of the four votes; a dwell in which a class held no symbol of the level
//              holds the estimate (no step, no reversal counted).
//              Principle: the estimate is the median of the level's samples with its four neighbour
//              classes weighted alike, which the first post-cursor cannot bias, whatever the data's
//              statistics: a run of equal symbols (one class) has one vote a dwell however long it is,
//              a mix of levels that is not balanced weighs no class more than another, and a repeating
//              pattern that never shows the level after each of the four levels leaves the estimate
//              where it stood. What the classes do not cancel (the later cursors, the front end's slow
//              tail) moves every class alike and so moves the estimate with the level itself.
// A dwell is ROAM_DWELL words: ROAM_BLANK words left out (the threshold change is in flight), then
// ROAM_MEAS words summed (each word's decisions, counts and error are registered first, so the sum
// runs three cycles behind, and the step comes two cycles after that: five in all). At the dwell's end the estimate steps one code by the sign of the sum (none
// on a tie), unless that would put er beyond code 0 or 127: then the level is out of range (sat).
// rev counts the reversals of each estimate (to ADAPT_MIN_REV): a settled estimate dithers.
// init loads the nominal inner levels (+-LV_NOM_IN) and clears the counts; seed_outer sets the outer
// estimates by equal spacing from the inner ones and clears every reversal count (the start of LV_DD).
// update pulses at each dwell's end, for the data thresholds that follow the estimates.
// A dwell starts ROAM_SETTLE words late after init, seed_outer or a mode that does not roam (and an
// interrupted dwell starts again from its first word): the new estimates reach er's code through two
// more registers (asum_r, thc_r) than a change of the level measured does, and without the wait the
// first measured words of REFINE's first dwell were decided in part with the old code (a_roam_th_still
// in lavrel_logic).
`default_nettype none

module lavrel_level_loop import lavrel_pkg::*; (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic [1:0]            mode,
  input  logic                  init,
  input  logic                  seed_outer,
  input  logic [TH_BITS-1:0]    zero_er,
  input  logic [SB-1:0]         em, el,    // even data decisions of the word
  input  logic [SB-1:0]         om, ol,    // odd data decisions of the word (odd j follows even j)
  input  logic [SB-1:0]         er,        // error slicer decisions of the word
  output logic [TH_BITS-1:0]    th_er,     // error slicer code (registered)
  output logic [4*LV_BITS-1:0]  lvl_flat,  // estimates, level i at [8 i +: 8], signed codes
  output logic [3:0]            sat,       // level i out of the DAC's range
  output logic [3:0]            settled,   // level i has reversed ADAPT_MIN_REV times
  output logic                  update     // a dwell ended (one cycle)
);
  localparam int DB = $clog2(ROAM_DWELL);
  localparam int AB = 12;                     // dwell sum: |8 x 16 x 4| = 512 at most in LV_BLIND

  logic signed [LV_BITS-1:0] lvl [4];
  logic [1:0]      rsel;                      // level being measured
  logic [DB-1:0]   dcount;
  logic signed [AB-1:0] acc;
  logic [1:0]      last_dir [4];              // 01 up, 10 down
  logic [1:0]      rev [4];
  logic [1:0]      settle;                    // words before a dwell may start (ROAM_SETTLE)

  // Gray bits of level i: -3 00, -1 01, +1 11, +3 10 (msb, lsb)
  function automatic logic [1:0] gray(input logic [1:0] i);
    case (i)
      2'd0: gray = 2'b00;
      2'd1: gray = 2'b01;
      2'd2: gray = 2'b11;
      default: gray = 2'b10;
    endcase
  endfunction

  // er code for an estimate, and whether it lies within the DAC's range
  function automatic logic signed [LV_BITS+1:0] abs_code(input logic [TH_BITS-1:0] z, input logic signed [LV_BITS-1:0] v);
    abs_code = $signed({3'b000, z}) + (LV_BITS+2)'(v);
  endfunction

  function automatic logic [TH_BITS-1:0] clamp_code(input logic signed [LV_BITS+1:0] a);
    if (a < 0) clamp_code = '0;
    else if (a > TH_MAX) clamp_code = TH_BITS'(TH_MAX);
    else clamp_code = a[TH_BITS-1:0];
  endfunction

  // the word's counts for the level being measured (registered, stage 1): symbols above er (all even
  // symbols, blind) or, among those decided as the level, above and below in each class of the symbol
  // before (decision-directed). The symbol before even j is odd j - 1, and odd 15 of the previous word
  // for j = 0 (the capture puts even j before odd j).
  logic [SB-1:0] mask, mask_0, er_0;
  logic [SB-1:0] pm, pl;                      // the previous symbol's msb and lsb, for each even j
  logic          om_last, ol_last;            // odd 15 of the previous word
  logic [SB-1:0] cmask [4], cmask_0 [4];      // decided as the level, after a symbol of level c
  logic [4:0] n_hi_r;
  logic [3:0] c_hi_r, c_lo_r;                 // class c's first symbol of the word: above / below er
  logic       blind_0, blind_r, meas_0, last_0;
  logic [1:0] rsel_0, rsel_r;
  always_comb begin
    logic [1:0] gb, gc;
    gb = gray(rsel);
    pm = {om[SB-2:0], om_last};
    pl = {ol[SB-2:0], ol_last};
    for (int j = 0; j < SB; j++) mask[j] = (em[j] == gb[1]) && (el[j] == gb[0]);
    for (int c = 0; c < 4; c++) begin
      gc = gray(2'(c));
      for (int j = 0; j < SB; j++) cmask[c][j] = mask[j] && (pm[j] == gc[1]) && (pl[j] == gc[0]);
    end
  end
  // stage 2: the error of that word in blind acquisition (the quantile count; 0 decision-directed,
  // where the class votes below make the dwell's sum)
  logic signed [AB-1:0] word_err;
  always_comb begin
    if (blind_r)
      word_err = AB'({n_hi_r, 3'b000}) - ((rsel_r == 2'd1) ? AB'(80) : AB'(48));  // 8 n - 16 p x 8: p = 5/8 or 3/8
    else
      word_err = '0;
  end

  logic roaming;
  assign roaming = (mode == LV_BLIND) || (mode == LV_DD);

  // next level to measure
  function automatic logic [1:0] next_sel(input logic [1:0] cur, input logic [1:0] md);
    if (md == LV_BLIND) next_sel = (cur == 2'd1) ? 2'd2 : 2'd1;
    else next_sel = cur + 2'd1;
  endfunction

  // Pipeline: the counts (stage 1) and the word's error (stage 2) are registered with the dwell
  // position they belong to; the dwell's total is registered (stage 3) and the step taken from it
  // (stage 4), with the range flags of the level measured also from registers.
  logic signed [AB-1:0] err_r, tot_r;
  logic [3:0]           seen_2;               // stage 2: the classes that have voted in the dwell so far
  logic [3:0]           cls_r, cls_tot_r;     // the classes that voted in the dwell up to this word, and in it
  logic signed [3:0]    cvote, cvote_r;       // the word's votes of classes that had not yet voted (-4..+4)
  logic                 blind_2;              // stage 2: the word was measured blind
  logic                 meas_1, last_1, meas_r, last_r, last_rr;
  logic [1:0]           msel_1, msel, msel_rr;
  logic                 at_top_r, at_bot_r;   // the measured level's er code is at 127 or at 0
  logic signed [LV_BITS-1:0] seed0_r, seed3_r, lvl_inc_r, lvl_dec_r;
  logic signed [LV_BITS+1:0] x0_r, x3_r, asum_r [4], nz_r, hz_r;   // nz_r, hz_r: the relative range
  logic [1:0]           doff_r [4];           // each level's dither for the next code: {on, minus} (LV_DD)
  logic [TH_BITS-1:0]   thc_r [4];
  logic [1:0]           dph [4];              // dither phase of each level's next visit: +D, 0, -D, 0

  // each class votes once a dwell: its first symbol of the level in the dwell's measured words (the
  // classes that have voted are kept at stage 2, so that stage 3 adds one registered number)
  always_comb begin
    cvote = '0;
    for (int c = 0; c < 4; c++)
      if (!seen_2[c]) cvote = cvote + (c_hi_r[c] ? 4'sd1 : c_lo_r[c] ? -4'sd1 : 4'sd0);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 4; i++) begin
        lvl[i] <= '0; last_dir[i] <= 2'b00; rev[i] <= '0;
      end
      lvl[1] <= -LV_BITS'(LV_NOM_IN); lvl[2] <= LV_BITS'(LV_NOM_IN);
      lvl[0] <= -LV_BITS'(3 * LV_NOM_IN); lvl[3] <= LV_BITS'(3 * LV_NOM_IN);
      sat <= '0; rsel <= 2'd1; dcount <= '0; acc <= '0; update <= 1'b0;
      n_hi_r <= '0; blind_r <= 1'b0; rsel_r <= 2'd1;
      for (int c = 0; c < 4; c++) cmask_0[c] <= '0;
      c_hi_r <= '0; c_lo_r <= '0; om_last <= 1'b0; ol_last <= 1'b0;
      seen_2 <= '0; cls_r <= '0; cvote_r <= '0; cls_tot_r <= '0; blind_2 <= 1'b0;
      mask_0 <= '0; er_0 <= '0; blind_0 <= 1'b0; rsel_0 <= 2'd1; meas_0 <= 1'b0; last_0 <= 1'b0;
      seed0_r <= '0; seed3_r <= '0; x0_r <= '0; x3_r <= '0; nz_r <= '0; hz_r <= '0;
      lvl_inc_r <= '0; lvl_dec_r <= '0;
      for (int i = 0; i < 4; i++) begin thc_r[i] <= TH_BITS'(TH_ZERO); asum_r[i] <= '0; doff_r[i] <= '0; end
      for (int i = 0; i < 4; i++) dph[i] <= '0;
      err_r <= '0; tot_r <= '0; meas_1 <= 1'b0; last_1 <= 1'b0; meas_r <= 1'b0; last_r <= 1'b0;
      last_rr <= 1'b0; msel_1 <= 2'd1; msel <= 2'd1; msel_rr <= 2'd1; at_top_r <= 1'b0; at_bot_r <= 1'b0;
      th_er <= TH_BITS'(TH_ZERO); settle <= 2'(ROAM_SETTLE);
    end else begin
      logic live;
      live = roaming && !init && !seed_outer;
      update <= 1'b0;
      // stage 0: the word's decisions, masked by the level measured
      mask_0  <= (mode == LV_BLIND) ? '1 : mask;
      for (int c = 0; c < 4; c++) cmask_0[c] <= (mode == LV_BLIND) ? '0 : cmask[c];
      om_last <= om[SB-1];
      ol_last <= ol[SB-1];
      er_0    <= er;
      blind_0 <= (mode == LV_BLIND);
      rsel_0  <= rsel;
      meas_0  <= live && (dcount >= DB'(ROAM_BLANK));
      last_0  <= live && (dcount == DB'(ROAM_DWELL - 1));
      // stage 1
      n_hi_r  <= popcount16(er_0 & mask_0);
      for (int c = 0; c < 4; c++) begin
        logic [SB-1:0] first;
        first = cmask_0[c] & (~cmask_0[c] + SB'(1));   // the class's first symbol in the word
        c_hi_r[c] <= |(first & er_0);
        c_lo_r[c] <= |(first & ~er_0);
      end
      blind_r <= blind_0;
      rsel_r  <= rsel_0;
      meas_1  <= meas_0 && live;
      last_1  <= last_0 && live;
      msel_1  <= rsel_0;
      // stage 2
      err_r  <= word_err;
      blind_2 <= blind_r;
      // the class votes: a class votes in the first measured word of the dwell that holds it
      if (meas_1 && live) begin
        cvote_r <= cvote;
        cls_r   <= seen_2 | c_hi_r | c_lo_r;
        seen_2  <= last_1 ? 4'b0000 : (seen_2 | c_hi_r | c_lo_r);
      end else begin
        cvote_r <= '0;
        cls_r   <= seen_2;
        if (!live) seen_2 <= '0;
      end
      meas_r <= meas_1 && live;
      last_r <= last_1 && live;
      msel   <= msel_1;
      // the outer seeds (equal spacing from the inner estimates) and each level's er code, ready in
      // registers: the inner estimates move at most once a dwell
      // (two stages each: the sums, then their clamps and range flags)
      x3_r <= (LV_BITS+2)'(lvl[2]) + (LV_BITS+2)'(lvl[2]) - (LV_BITS+2)'(lvl[1]);
      x0_r <= (LV_BITS+2)'(lvl[1]) + (LV_BITS+2)'(lvl[1]) - (LV_BITS+2)'(lvl[2]);
      nz_r <= -$signed({3'b000, zero_er});
      hz_r <= (LV_BITS+2)'(TH_MAX) - $signed({3'b000, zero_er});
      seed3_r <= (x3_r < nz_r) ? LV_BITS'(nz_r) : (x3_r > hz_r) ? LV_BITS'(hz_r) : LV_BITS'(x3_r);
      seed0_r <= (x0_r < nz_r) ? LV_BITS'(nz_r) : (x0_r > hz_r) ? LV_BITS'(hz_r) : LV_BITS'(x0_r);
      for (int i = 0; i < 4; i++) begin
        asum_r[i] <= abs_code(zero_er, lvl[i]);
        // the dither choice is registered beside the sum and added with the clamp, so the sum and
        // the dither are not two adds in one cycle: the same codes at the same edges
        doff_r[i] <= {mode == LV_DD && !dph[i][0], dph[i][1]};
        thc_r[i]  <= clamp_code(!doff_r[i][1] ? asum_r[i] :
                                doff_r[i][0] ? asum_r[i] - (LV_BITS+2)'(LV_DITHER) :
                                               asum_r[i] + (LV_BITS+2)'(LV_DITHER));
      end
      // the measured level's estimate one up and one down, ready for the step
      lvl_inc_r <= lvl[msel] + LV_BITS'(1);
      lvl_dec_r <= lvl[msel] - LV_BITS'(1);
      // range flags of the level measured (its estimate moves only at the step below)
      at_top_r <= (asum_r[msel] >= TH_MAX);
      at_bot_r <= (asum_r[msel] <= 0);
      if (init) begin
        lvl[1] <= -LV_BITS'(LV_NOM_IN); lvl[2] <= LV_BITS'(LV_NOM_IN);
        lvl[0] <= -LV_BITS'(3 * LV_NOM_IN); lvl[3] <= LV_BITS'(3 * LV_NOM_IN);
        for (int i = 0; i < 4; i++) begin last_dir[i] <= 2'b00; rev[i] <= '0; end
        sat <= '0; rsel <= 2'd1; dcount <= '0; acc <= '0; last_rr <= 1'b0;
        for (int i = 0; i < 4; i++) dph[i] <= '0;
        settle <= 2'(ROAM_SETTLE);
      end else if (seed_outer) begin
        lvl[3] <= seed3_r;
        lvl[0] <= seed0_r;
        for (int i = 0; i < 4; i++) begin last_dir[i] <= 2'b00; rev[i] <= '0; end
        sat[0] <= 1'b0; sat[3] <= 1'b0;
        rsel <= 2'd0; dcount <= '0; acc <= '0; last_rr <= 1'b0;
        for (int i = 0; i < 4; i++) dph[i] <= '0;
        settle <= 2'(ROAM_SETTLE);
      end else if (roaming) begin
        // dwell position and the level measured (held at the dwell's first word while er's code settles)
        if (settle != 2'd0) begin
          settle <= settle - 2'd1;
          dcount <= '0;
        end else if (dcount == DB'(ROAM_DWELL - 1)) begin
          dcount <= '0;
          rsel   <= next_sel(rsel, mode);
        end else begin
          dcount <= dcount + DB'(1);
        end
        // stage 3: the dwell's sum; its total after the last word
        last_rr <= last_r;
        msel_rr <= msel;
        if (last_r) begin
          tot_r     <= acc + (blind_2 ? err_r : AB'(cvote_r));
          cls_tot_r <= blind_2 ? 4'b1111 : cls_r;
          acc       <= '0;
        end else if (meas_r) begin
          acc <= acc + (blind_2 ? err_r : AB'(cvote_r));
        end
        // stage 4: the step on the level that dwell measured
        if (last_rr) begin
          update <= 1'b1;
          dph[msel_rr] <= dph[msel_rr] + 2'd1;  // the next visit of this level: the next dither phase
          if (cls_tot_r != 4'b1111) begin
            // a class held no symbol of the level in the dwell: the decisions did not show the level
            // after each of the four levels; hold the estimate (no step, no reversal, range flag as it stood)
          end else if (tot_r > 0) begin
            if (at_top_r) sat[msel_rr] <= 1'b1;
            else begin lvl[msel_rr] <= lvl_inc_r; sat[msel_rr] <= 1'b0; end
            if (last_dir[msel_rr] == 2'b10 && rev[msel_rr] != 2'(ADAPT_MIN_REV)) rev[msel_rr] <= rev[msel_rr] + 2'd1;
            last_dir[msel_rr] <= 2'b01;
          end else if (tot_r < 0) begin
            if (at_bot_r) sat[msel_rr] <= 1'b1;
            else begin lvl[msel_rr] <= lvl_dec_r; sat[msel_rr] <= 1'b0; end
            if (last_dir[msel_rr] == 2'b01 && rev[msel_rr] != 2'(ADAPT_MIN_REV)) rev[msel_rr] <= rev[msel_rr] + 2'd1;
            last_dir[msel_rr] <= 2'b10;
          end else begin
            sat[msel_rr] <= 1'b0;
            if (rev[msel_rr] != 2'(ADAPT_MIN_REV)) rev[msel_rr] <= rev[msel_rr] + 2'd1;
          end
        end
      end else begin
        // no roaming (LV_HOLD, LV_SIGDET): the next dwell starts from its first word, with no step pending
        dcount <= '0; acc <= '0; last_rr <= 1'b0;
        settle <= 2'(ROAM_SETTLE);
      end
      // the error slicer's code follows the level being measured
      case (mode)
        LV_SIGDET: th_er <= clamp_code($signed({3'b000, zero_er}) + (LV_BITS+2)'(SD_TH));
        LV_HOLD:   th_er <= zero_er;
        default:   th_er <= thc_r[rsel];
      endcase
    end
  end

  always_comb begin
    for (int i = 0; i < 4; i++) begin
      lvl_flat[LV_BITS*i +: LV_BITS] = lvl[i];
      settled[i] = (rev[i] == 2'(ADAPT_MIN_REV));
    end
  end

`ifndef SYNTHESIS
  initial a_roam_blank: assert (ROAM_BLANK >= TH_LATENCY_WORDS && ROAM_MEAS > 0)
    else $error("lavrel_level_loop: the dwell leaves fewer blank words than the threshold latency");
  always @(posedge clk) begin
    if (rst_n && mode == LV_DD && !init && !seed_outer) begin
      a_levels_ordered: assert (lvl[0] <= lvl[1] && lvl[1] <= lvl[2] && lvl[2] <= lvl[3])
        else $warning("lavrel_level_loop: level estimates out of order (%0d %0d %0d %0d)",
                      lvl[0], lvl[1], lvl[2], lvl[3]);
    end
  end
`endif
endmodule
