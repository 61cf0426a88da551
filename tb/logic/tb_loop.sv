// tb_loop: lavrel_logic with its loops closed around the behavioural slice of tb/logic/slice_bm.sv.
// Cold start with the line quiet, offset calibration, tx_ready, lock, adaptation, traffic, then
// TRAFFIC_WORDS words of PRBS7 counted by the logic's own checker.
// Independent answers: each slicer's toggle code from its offset and LSB (64 - offset / LSB); the
// level midpoints (0, +-2A/3) against each slicer's threshold in mV from its own LSB and offset; the
// eye centre from the transmitter's timing; the bits sent (PRBS7 from all ones).
// Plusargs: +amp=mV (320) +ppm=N (0) +seed=N (1) +traffic=N (2000 words)
//   +small   a swing too small for the threshold range: expect no training and a time-out flag
//   +stuck   the edge slicer ee offset by +400 mV, beyond its DAC's range: expect flag_cal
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
  logic tx_ready, locked, trained, flag_cal, flag_lock, flag_adapt, prbs_locked;
  logic [5:0] reg_addr = '0; logic reg_wr = 1'b0; logic [15:0] reg_wdata = '0, reg_rdata;

  lavrel_logic dut (
    .ckw(ckw), .rst_n(rst_n), .q(q), .boost(boost),
    .dsi(dsi), .dsq(dsq), .dwi(dwi), .dwq(dwq), .esi(esi), .esq(esq), .ewi(ewi), .ewq(ewq),
    .th_e0(th[0]), .th_e1(th[1]), .th_e2(th[2]), .th_ee(th[3]), .th_er(th[4]),
    .th_o0(th[5]), .th_o1(th[6]), .th_o2(th[7]), .th_oe(th[8]),
    .word_data(word_data), .word_edge(word_edge), .word_err(word_err), .word_valid(word_valid),
    .prbs_gen(prbs_gen), .state(state), .tx_ready(tx_ready), .locked(locked), .trained(trained),
    .flag_cal(flag_cal), .flag_lock(flag_lock), .flag_adapt(flag_adapt), .prbs_locked(prbs_locked),
    .reg_addr(reg_addr), .reg_wr(reg_wr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata));

  real amp, ppm, lsb [9], off [9], dphase, t0, lsb_common;
  real worst_err;
  int  seed, traffic, failures, small_case, stuck_case;
  integer rs;
  logic tx_on = 1'b0, meas_clear = 1'b0;
  real lmean [4];

  slice_bm #(.SEED(7)) u_slice (
    .ckw(ckw), .tx_on(tx_on), .amp_mv(amp), .ppm(ppm), .sj_pp_ui(0.0), .sj_mhz(1.0), .rj_ps(1.32),
    .noise_mv(1.5), .lsb_mv(lsb), .off_mv(off),
    .dsi(dsi), .dsq(dsq), .dwi(dwi), .dwq(dwq), .esi(esi), .esq(esq), .ewi(ewi), .ewq(ewq),
    .th(th), .q(q), .meas_clear(meas_clear), .level_mean_mv(lmean), .data_phase_ps(dphase), .tx_t0_ps(t0));

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("tb_loop: FAIL: %s", what);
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
      check(tx_ready, "tx_ready never rose");
      // calibrated zeros against each slicer's toggle code
      for (int s = 0; s < 9; s++) begin
        real want;
        int got;
        want = 64.0 - off[s] / lsb[s];
        got = dut.zero[s];
        $display("zero_code_%0d = %0d", s, got);
        $display("zero_code_expected_%0d = %.2f", s, want);
        check(got >= want - 1.0 && got <= want + 1.0, $sformatf("slicer %0d zero %0d, toggle code %.2f", s, got, want));
      end
      tx_on = 1'b1;
      n = 0;
      while (!trained && state != ST_FAIL && n < 20000) begin @(posedge ckw); n++; end
      words_to_trained = words_to_ready + n;
      $display("train_words = %0d", words_to_trained);
      $display("state = %0d", state);
      $display("flags = %0d", {flag_cal, flag_lock, flag_adapt});
      if (small_case) begin
        check(!trained, "trained with a swing too small for the threshold range");
        check(flag_lock || flag_adapt, "no time-out flag with a swing too small for the threshold range");
        $display("calibration_flagged = %0d", (flag_cal || flag_lock || flag_adapt) ? 1 : 0);
      end else begin
        check(trained, "not trained");
        check(!(flag_cal || flag_lock || flag_adapt), "a time-out flag is set");
        // traffic; the level statistics of the second half
        repeat (traffic / 2) @(posedge ckw);
        meas_clear = 1'b1;
        @(posedge ckw);
        meas_clear = 1'b0;
        repeat (traffic / 2) @(posedge ckw);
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
      end
    end
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
