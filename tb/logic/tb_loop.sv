// tb_loop: lavrel_logic with its loops closed around the behavioural slice of tb/logic/slice_bm.sv.
// Cold start with the line quiet, offset calibration, tx_ready, lock, adaptation, traffic, then
// TRAFFIC_WORDS words of PRBS7 counted by the logic's own checker.
// Independent answers: each slicer's toggle code from its offset and LSB (64 - offset / LSB); the
// level midpoints (0, +-2A/3) against each slicer's threshold in mV from its own LSB and offset; the
// eye centre from the transmitter's timing; the bits sent (PRBS7 from all ones).
// Plusargs: +amp=mV (320) +ppm=N (0) +seed=N (1) +traffic=N (2000 words)
//   +small   a swing too small for the threshold range: expect no training and a time-out flag
//   +nosig   (with +small) the swing is below signal detect: expect WAIT to stay, with flag_lock and
//            STATUS[15] (nosig)
//   +stuck   the edge slicer ee offset by +400 mV, beyond its DAC's range: expect flag_cal
//   +late=N  the transmitter starts N words after tx_ready (the line quiet until then): expect
//            flag_lock and nosig while WAIT goes on past WAIT_TIMEOUT, then training as usual
//   +los     after the traffic checks the line falls quiet: expect link_lost within LOS_DETECT_WORDS,
//            flag_los and one LOS event (no LOL), tx_ready and trained low, calibration again on the
//            quiet line; the transmitter sends again once tx_ready is high (the handshake): expect
//            training, the zero codes found again, and traffic without PRBS error
//   +const=L after the traffic checks a constant level L (-3, -1, +1, +3) in place of data: expect
//            link_lost within DEAD_DETECT_WORDS (flag_los for an inner level, flag_lol for an outer
//            one), then neither trained nor the PRBS checker locked for CONST_WORDS words
//   +noprbs  (with +const) CTRL.prbs_en written low 2000 words before the constant level (no LOL
//            on data without the checker): LOL from the clock recovery's activity alone
// Every case but +los and +const also checks that link_lost stays low.
// Prints `name = number` lines and `failures = N`; exits via $finish in every case.
`timescale 1ps/1ps
`default_nettype none

module tb_loop;
  import lavrel_pkg::*;

  logic ckw = 1'b0, rst_n = 1'b0;
  always #1600 ckw = ~ckw;

  logic [111:0] q;
  logic [1:0] boost;
  logic dsi, dsq, esi, esq;
  logic [5:0] dwi, dwq, ewi, ewq;
  logic [6:0] th [9];
  logic [127:0] word_data; logic [63:0] word_edge; logic [31:0] word_err; logic word_valid;
  logic [63:0] prbs_gen;
  logic [3:0] state;
  logic tx_ready, locked, trained, flag_cal, flag_lock, flag_adapt, prbs_locked, link_lost;
  logic [5:0] reg_addr = '0; logic reg_wr = 1'b0; logic [15:0] reg_wdata = '0, reg_rdata;

  lavrel_logic dut (
    .ckw(ckw), .rst_n(rst_n), .q(q), .boost(boost),
    .dsi(dsi), .dsq(dsq), .dwi(dwi), .dwq(dwq), .esi(esi), .esq(esq), .ewi(ewi), .ewq(ewq),
    .th_e0(th[0]), .th_e1(th[1]), .th_e2(th[2]), .th_ee(th[3]), .th_er(th[4]),
    .th_o0(th[5]), .th_o1(th[6]), .th_o2(th[7]), .th_oe(th[8]),
    .word_data(word_data), .word_edge(word_edge), .word_err(word_err), .word_valid(word_valid),
    .prbs_gen(prbs_gen), .state(state), .tx_ready(tx_ready), .locked(locked), .trained(trained),
    .flag_cal(flag_cal), .flag_lock(flag_lock), .flag_adapt(flag_adapt), .prbs_locked(prbs_locked),
    .link_lost(link_lost), .reg_addr(reg_addr), .reg_wr(reg_wr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata));

  real amp, ppm, lsb [9], off [9], dphase, t0, lsb_common;
  real worst_err;
  int  seed, traffic, failures, small_case, stuck_case, nosig_case, late_words, los_case, const_level;
  int  noprbs_case;
  integer rs;
  logic tx_on = 1'b0, meas_clear = 1'b0, tx_quiet = 1'b0;
  int   tx_const = 0;
  // bounds of the supervision cases, in words (docs/logic.md, Supervision: LOS at most 772 words after
  // the line falls quiet, LOL at most 1536 + 2 after a loss in traffic), with a margin
  localparam int LOS_DETECT_WORDS  = 1000;
  localparam int DEAD_DETECT_WORDS = 1800;
  localparam int CONST_WORDS       = 4000;
  real lmean [4];

  slice_bm #(.SEED(7)) u_slice (
    .ckw(ckw), .tx_on(tx_on), .tx_quiet(tx_quiet), .tx_const(tx_const), .amp_mv(amp), .ppm(ppm), .sj_pp_ui(0.0), .sj_mhz(1.0), .rj_ps(1.32),
    .noise_mv(1.5), .lsb_mv(lsb), .off_mv(off),
    .dsi(dsi), .dsq(dsq), .dwi(dwi), .dwq(dwq), .esi(esi), .esq(esq), .ewi(ewi), .ewq(ewq),
    .th(th), .q(q), .meas_clear(meas_clear), .level_mean_mv(lmean), .data_phase_ps(dphase), .tx_t0_ps(t0));

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("tb_loop: FAIL: %s", what);
    end
  endtask

  // the register port: a write, then two edges for it to land
  task automatic reg_write(input logic [5:0] a, input logic [15:0] d);
    @(negedge ckw);
    reg_addr = a; reg_wdata = d; reg_wr = 1'b1;
    @(negedge ckw);
    reg_wr = 1'b0;
    repeat (2) @(posedge ckw);
  endtask

  // words in which the clock recovery voted, while counting
  logic   count_votes = 1'b0;
  longint vote_words = 0, vote_all = 0;
  always @(posedge ckw) if (count_votes) begin
    vote_all++;
    if (dut.up || dut.dn) vote_words++;
  end

  // the zero codes found against each slicer's toggle code
  task automatic check_zeros(input string what);
    for (int s = 0; s < 9; s++) begin
      real want;
      int got;
      want = 64.0 - off[s] / lsb[s];
      got = dut.zero[s];
      $display("%szero_code_%0d = %0d", what, s, got);
      if (what == "") $display("zero_code_expected_%0d = %.2f", s, want);
      check(got >= want - 1.0 && got <= want + 1.0, $sformatf("%sslicer %0d zero %0d, toggle code %.2f", what, s, got, want));
    end
  endtask

  int words_to_ready, words_to_trained;
  initial begin
    int n;
    failures = 0;
    if (!$value$plusargs("amp=%f", amp)) amp = 320.0;
    if (!$value$plusargs("ppm=%f", ppm)) ppm = 0.0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("traffic=%d", traffic)) traffic = 2000;
    small_case = $test$plusargs("small");
    stuck_case = $test$plusargs("stuck");
    nosig_case = $test$plusargs("nosig");
    los_case = $test$plusargs("los");
    noprbs_case = $test$plusargs("noprbs");
    if (!$value$plusargs("late=%d", late_words)) late_words = 0;
    if (!$value$plusargs("const=%d", const_level)) const_level = 0;
    // slicers: a common LSB of 4.1 to 4.7 mV (the corners), each slicer within +-2 % of it (mismatch;
    // the logic assumes matched DAC LSBs), offsets within +-15 mV, all from the seed
    rs = seed;
    lsb_common = 4.1 + 0.6 * (($urandom(rs) % 1000) / 999.0);
    rs = rs + 1;
    for (int s = 0; s < 9; s++) begin
      lsb[s] = lsb_common * (0.98 + 0.04 * (($urandom(rs) % 1000) / 999.0));
      rs = rs + 1;
      off[s] = -15.0 + 30.0 * (($urandom(rs) % 1000) / 999.0);
      rs = rs + 1;
    end
    // the tdacs' fixed offsets (spice/lavrel_rx.py, TDAC_OFFSET_UNITS): er +26 LSB (its zero near code
    // 38, so that its range reaches the -1, +1 and +3 levels), e2 and o2 +24, e0 and o0 -24
    off[4] = off[4] + 26.0 * lsb[4];
    off[2] = off[2] + 24.0 * lsb[2]; off[7] = off[7] + 24.0 * lsb[7];
    off[0] = off[0] - 24.0 * lsb[0]; off[5] = off[5] - 24.0 * lsb[5];
    if (stuck_case) off[3] = 400.0;
    repeat (3) @(posedge ckw);
    #100 rst_n = 1'b1;
    // wait for tx_ready (bounded by words)
    n = 0;
    while (!tx_ready && state != ST_FAIL && n < 8000) begin @(posedge ckw); n++; end
    words_to_ready = n;
    if (stuck_case) begin
      $display("state = %0d", state);
      $display("flags = %0d", {flag_cal, flag_lock, flag_adapt});
      check(flag_cal && state == ST_FAIL && !tx_ready, "a slicer with no toggle point in range did not fail calibration");
      $display("calibration_flagged = %0d", flag_cal ? 1 : 0);
    end else begin
      // (the other cases in an else: the one $display of failures and $finish below ends every case)
      check(tx_ready, "tx_ready never rose");
      // calibrated zeros against each slicer's toggle code
      check_zeros("");
      // a far end that starts late: WAIT goes on, with flag_lock and nosig once WAIT_TIMEOUT has passed
      if (late_words > 0) begin
        repeat (late_words) @(posedge ckw);
        #1;
        $display("late_state = %0d", state);
        $display("late_flag_lock = %0d", flag_lock);
        $display("late_nosig = %0d", dut.nosig);
        check(state == ST_WAIT, "a far end that starts late: WAIT left before any signal");
        if (late_words > WAIT_TIMEOUT + 8) begin
          check(flag_lock && dut.nosig && dut.status[15], "a far end that starts late: no flag_lock and STATUS[15] after WAIT_TIMEOUT");
          check(tx_ready, "a far end that starts late: tx_ready fell in WAIT");
        end
      end
      tx_on = 1'b1;
      n = 0;
      while (!trained && state != ST_FAIL && n < 20000 && !(small_case && (flag_lock || flag_adapt))) begin
        @(posedge ckw); n++;
      end
      words_to_trained = words_to_ready + n;
      $display("train_words = %0d", words_to_trained);
      $display("state = %0d", state);
      $display("flags = %0d", {flag_cal, flag_lock, flag_adapt});
      if (small_case) begin
        check(!trained, "trained with a swing too small for the threshold range");
        check(flag_lock || flag_adapt, "no time-out flag with a swing too small for the threshold range");
        if (nosig_case) begin
          // the sequencer stays in WAIT, flagged: a few hundred words more change nothing
          repeat (500) @(posedge ckw);
          #1;
          $display("nosig = %0d", dut.nosig);
          check(state == ST_WAIT && flag_lock && dut.nosig && tx_ready,
                "a swing below signal detect: not WAIT with flag_lock, STATUS[15] and tx_ready");
        end
        $display("calibration_flagged = %0d", (flag_cal || flag_lock || flag_adapt) ? 1 : 0);
      end else begin
        check(trained, "not trained");
        check(!(flag_cal || flag_lock || flag_adapt), "a time-out flag is set");
        check(!dut.nosig, "STATUS[15] (no signal yet) high in traffic");
        // traffic; the level statistics of the second half
        repeat (traffic / 2) @(posedge ckw);
        meas_clear = 1'b1;
        count_votes = 1'b1;
        @(posedge ckw);
        meas_clear = 1'b0;
        repeat (traffic / 2) @(posedge ckw);
        count_votes = 1'b0;
        $display("vote_share = %.3f", real'(vote_words) / real'(vote_all));
        check(!link_lost, "link_lost in traffic on clean data");
        $display("prbs_locked = %0d", prbs_locked);
        $display("prbs_errors = %0d", dut.prbs_errors);
        $display("prbs_words = %0d", dut.prbs_words);
        check(prbs_locked, "PRBS checker not locked in traffic");
        check(dut.prbs_errors == 0, "PRBS errors in traffic");
        check(dut.prbs_words > traffic / 2, "too few PRBS words compared");
        // thresholds in mV against the midpoints of the levels as sampled (the slice's own statistics:
        // the mean input at the even data samples for each level sent)
        begin
          real want [3];
          int idx [6];
          for (int i = 0; i < 4; i++) $display("level_mean_mv_%0d = %.2f", i, lmean[i]);
          for (int i = 0; i < 3; i++) want[i] = (lmean[i] + lmean[i + 1]) / 2.0;
          idx = '{0, 1, 2, 5, 6, 7};
          worst_err = 0.0;
          for (int i = 0; i < 6; i++) begin
            int s;
            real mv, tol;
            s = idx[i];
            mv = (real'(th[s]) - 64.0) * lsb[s] + off[s];
            $display("threshold_mv_%0d = %.2f", s, mv);
            $display("threshold_error_mv_%0d = %.2f", s, mv - want[i % 3]);
            // the logic's bound: 1.5 codes (half a code of rounding, a code of calibration and
            // estimate dither) plus the LSB mismatch against er, which measured the levels, and
            tol = 1.5 * lsb[s] + ((lsb[s] > lsb[4]) ? lsb[s] / lsb[4] - 1.0 : 1.0 - lsb[s] / lsb[4]) *
                  ((want[i % 3] > 0) ? want[i % 3] : -want[i % 3]);
            // outer thresholds: the logic assumes the outer spacing 61/64 of the inner (lavrel_pkg);
            // this bench's line is linear, so they sit up to 3/64 of half the inner spacing inside
            if (i % 3 != 1) tol = tol + 3.0 / 64.0 * (lmean[2] - lmean[1]) / 2.0;
            $display("threshold_tolerance_mv_%0d = %.2f", s, tol);
            if ((mv - want[i % 3]) > worst_err || (want[i % 3] - mv) > worst_err)
              worst_err = (mv > want[i % 3]) ? mv - want[i % 3] : want[i % 3] - mv;
            check(mv - want[i % 3] <= tol && mv - want[i % 3] >= -tol,
                  $sformatf("slicer %0d threshold %.1f mV, midpoint %.1f mV (bound %.1f mV)", s, mv, want[i % 3], tol));
          end
          $display("threshold_error_worst_mv = %.2f", worst_err);
        end
        // sampling phase against the eye centre: symbol k's centre lies at t0 + k UI' (UI' with the
        // offset); the even samples of this word at t + 200 j + phase
        begin
          real ui, u, err_ui, worst;
          ui = 100.0 * (1.0 + ppm * 1.0e-6);
          worst = 0.0;
          for (int k = 0; k < 64; k++) begin
            @(posedge ckw);
            #1;
            u = ($realtime - 1.0 + dphase - t0) / ui;
            err_ui = u - $floor(u + 0.5);
            if (err_ui > worst || -err_ui > worst) worst = (err_ui > 0) ? err_ui : -err_ui;
          end
          $display("phase_error_ui = %.3f", worst);
          check(worst < 0.15, $sformatf("sampling phase %.3f UI from the eye centre", worst));
          for (int i = 0; i < 4; i++) begin
            $display("level_code_%0d = %0d", i, $signed(dut.lvl_flat[8*i +: 8]));
            $display("level_code_expected_%0d = %.2f", i, (2 * i - 3) * amp / 3.0 / lsb[4] + (64.0 - off[4] / lsb[4]) - dut.zero[4]);
          end
          $display("data_code = %0d", dut.dcode);
          $display("freq_register = %0d", dut.freq);
        end
        if (los_case) begin
          int det, back;
          // the line falls quiet in traffic
          tx_quiet = 1'b1;
          det = 0;
          while (!link_lost && det < LOS_DETECT_WORDS) begin @(posedge ckw); det++; end
          #1;
          $display("los_detect_words = %0d", det);
          $display("los_link_status = %0d", dut.link_status);
          $display("los_link_events = %0d", dut.link_events);
          check(link_lost, "the line fell quiet in traffic: no link_lost");
          check(dut.link_status[2:1] == 2'b01 && dut.link_status[15:4] == 0,
                $sformatf("the line fell quiet: LINK %h, not flag_los alone", dut.link_status));
          check(dut.link_events == 16'h0001, $sformatf("the line fell quiet: EVENTS %h, not one LOS event", dut.link_events));
          check(!trained && !tx_ready, "the line fell quiet: trained or tx_ready still high");
          // calibration again on the quiet line; the transmitter sends again once tx_ready is high
          back = 0;
          while (!tx_ready && state != ST_FAIL && back < 8000) begin @(posedge ckw); back++; end
          check(tx_ready, "after the loss: tx_ready did not rise again");
          check_zeros("retrain_");
          tx_quiet = 1'b0;
          while (!trained && state != ST_FAIL && back < 28000) begin @(posedge ckw); back++; end
          #1;
          $display("los_retrain_words = %0d", back);
          check(trained && !(flag_cal || flag_lock || flag_adapt), "after the loss: not trained again, or a time-out flag");
          // traffic after the return: the counters cleared (ERR_LO written), then checked
          reg_write(6'h05, 16'h0000);
          repeat (traffic) @(posedge ckw);
          #1;
          $display("los_prbs_locked = %0d", prbs_locked);
          $display("los_prbs_errors = %0d", dut.prbs_errors);
          $display("los_prbs_words = %0d", dut.prbs_words);
          check(prbs_locked && dut.prbs_errors == 0 && dut.prbs_words > traffic / 2,
                "after the return: the PRBS checker not locked, errors, or too few words");
          check(trained && link_lost && dut.link_events == 16'h0001,
                $sformatf("after the return: trained %0d, link_lost %0d, EVENTS %h (want 1 1 0001)", trained, link_lost,
                          dut.link_events));
        end else if (const_level != 0) begin
          int det, bad;
          if (noprbs_case) begin
            // train_en, cdr_en, track_en high, prbs_en low, boost as it was
            reg_write(6'h00, 16'h0007 | (16'(boost) << 8));
            repeat (2000) @(posedge ckw);
            #1;
            check(trained && !link_lost, "prbs_en low on data: traffic lost");
          end
          tx_const = const_level;
          det = 0;
          while (!link_lost && det < DEAD_DETECT_WORDS) begin @(posedge ckw); det++; end
          #1;
          $display("dead_detect_words = %0d", det);
          $display("dead_link_status = %0d", dut.link_status);
          $display("dead_link_events = %0d", dut.link_events);
          check(link_lost, "a constant level in traffic: no link_lost");
          if (const_level == 1 || const_level == -1)
            check(dut.link_status[1], "a constant inner level: no flag_los");
          else
            check(dut.link_status[2], "a constant outer level: no flag_lol");
          // no traffic while it lasts (a few words for the registers to follow)
          repeat (8) @(posedge ckw);
          bad = 0;
          for (int k = 0; k < CONST_WORDS; k++) begin
            @(posedge ckw);
            if (trained || prbs_locked) bad++;
          end
          $display("dead_words_trained_or_locked = %0d", bad);
          $display("dead_state = %0d", state);
          $display("dead_flags = %0d", {flag_cal, flag_lock, flag_adapt});
          check(bad == 0, $sformatf("a constant level: trained or the checker locked in %0d words", bad));
        end
        if (!los_case && const_level == 0) check(!link_lost, "link_lost in a case with no loss");
      end
    end
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
