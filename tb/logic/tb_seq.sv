// tb_seq: the training sequencer (lavrel_seq) alone, its inputs driven by this bench, against the state
// table of docs/logic.md (independent answer: the list of states each scenario must pass through, the
// flags and counters each event must leave, the time-outs counted here in words).
// Scenarios, in order:
//   1. cold start with signal at once: IDLE, CAL_1 .. AVG_3, WAIT, LOCK, ADAPT, REFINE, TRAFFIC, each
//      state once and in that order; tx_ready from WAIT on, trained in TRAFFIC only;
//   2. loss of signal in traffic (los for one word): IDLE at once (tx_ready and trained low), flag_los,
//      one LOS event, no LOL; training from the start again (the same list of states), TRAIN counted
//      from the retrain;
//   3. los and lol held high in every state but TRAFFIC during that training: no event, no retrain;
//   4. loss of lock in traffic: flag_lol, one LOL event, flag_los kept;
//   5. los and lol together: one event of each;
//   6. link_clear: flags and counters to 0; link_clear in the cycle of an event: that event counted (1);
//   7. a far end that starts late: no signal in WAIT for WAIT_TIMEOUT + 2000 words: flag_lock and nosig
//      rise at WAIT_TIMEOUT (+-3 words), the state stays WAIT; signal: LOCK, both clear; no lock: FAIL
//      LOCK_TIMEOUT (+-3 words) after entering LOCK, with flag_lock;
//   8. restart from FAIL: IDLE, every flag and counter 0;
//   9. 300 losses of signal in traffic: the LOS counter saturates at 255;
//  10. train_en low in traffic: IDLE, flags and counters cleared, no event recorded.
// The sequencer's own assertions (a_seq_trans, a_retrain_traffic, a_retrain_flagged) watch every
// transition: in Icarus as immediate assertions, in Verilator as concurrent properties
// (tests/test_seq_assertions.py builds this bench in both, also with the planted bugs of tests/faults/).
// Plusargs: +quick leaves out scenario 9. Prints `name = number` lines and `failures = N`.
`timescale 1ps/1ps
`default_nettype none

module tb_seq;
  import lavrel_pkg::*;

  logic clk = 1'b0, rst_n = 1'b0;
  always #1600 clk = ~clk;

  logic train_en = 1'b1, restart = 1'b0, track_en = 1'b1;
  logic crossed = 1'b0, sig = 1'b0, locked = 1'b0;
  logic [3:0] settled = '0, sat = '0;
  logic spacing_ok = 1'b0, at_target = 1'b0;
  logic los = 1'b0, lol = 1'b0, link_clear = 1'b0;
  logic [3:0] state;
  logic walk_start, cal_tick, cal_meas, cal_walk, cal_avg, cal_latch;
  logic [1:0] cal_phase;
  logic tx_ready, cdr_run, sig_clear, lock_clear;
  logic [1:0] lv_mode;
  logic lv_init, lv_seed_outer, th_init, th_run, th_outer_known, th_fine, trained;
  logic flag_cal, flag_lock, flag_adapt, nosig, flag_los, flag_lol;
  logic [LINK_EV_BITS-1:0] ev_los, ev_lol;
  logic [15:0] train_words;

  lavrel_seq dut (
    .clk(clk), .rst_n(rst_n), .train_en(train_en), .restart(restart), .track_en(track_en),
    .crossed(crossed), .sig(sig), .locked(locked), .settled(settled), .sat(sat),
    .spacing_ok(spacing_ok), .at_target(at_target), .los(los), .lol(lol), .link_clear(link_clear),
    .state(state), .walk_start(walk_start), .cal_tick(cal_tick), .cal_meas(cal_meas),
    .cal_walk(cal_walk), .cal_avg(cal_avg), .cal_latch(cal_latch), .cal_phase(cal_phase),
    .tx_ready(tx_ready), .cdr_run(cdr_run), .sig_clear(sig_clear), .lock_clear(lock_clear),
    .lv_mode(lv_mode), .lv_init(lv_init), .lv_seed_outer(lv_seed_outer), .th_init(th_init),
    .th_run(th_run), .th_outer_known(th_outer_known), .th_fine(th_fine), .trained(trained),
    .flag_cal(flag_cal), .flag_lock(flag_lock), .flag_adapt(flag_adapt), .nosig(nosig),
    .flag_los(flag_los), .flag_lol(flag_lol), .ev_los(ev_los), .ev_lol(ev_lol),
    .train_words(train_words));

  int failures = 0;
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("tb_seq: FAIL: %s", what);
    end
  endtask

  // ---- the environment: each input follows the state as a well-behaved slice would, unless a
  // scenario holds it (sig_mode 0: signal at once, 1: none; lock_ok: lock found) ----
  int  sig_mode = 0;
  bit  lock_ok = 1'b1;
  bit  noise_sup = 1'b0;           // scenario 3: los and lol high outside TRAFFIC
  int  in_state;                   // words in the present state
  logic [3:0] last_state = ST_IDLE;
  always @(posedge clk) begin
    if (state != last_state) in_state = 0; else in_state++;
    last_state = state;
  end
  always @(negedge clk) begin
    crossed    <= (state == ST_CAL_1 || state == ST_CAL_2 || state == ST_CAL_3) && in_state > 40;
    sig        <= (state == ST_WAIT) && sig_mode == 0 && in_state > 64;
    locked     <= (state == ST_LOCK) && lock_ok && in_state > 256;
    settled    <= (state == ST_ADAPT || state == ST_REFINE) ? 4'b1111 : 4'b0000;
    spacing_ok <= (state == ST_ADAPT || state == ST_REFINE);
    at_target  <= (state == ST_ADAPT || state == ST_REFINE);
    if (noise_sup) begin            // low in REFINE's fine part, so that none is high on entering TRAFFIC
      los <= (state != ST_TRAFFIC) && !(state == ST_REFINE && dut.refine_fine);
      lol <= (state != ST_TRAFFIC) && !(state == ST_REFINE && dut.refine_fine);
    end
  end

  // the states passed, in order
  logic [3:0] seen [$];
  always @(posedge clk) if (rst_n && (seen.size() == 0 || seen[$] != state)) seen.push_back(state);

  // the training's states in order (codes 0 to 11)
  localparam logic [47:0] TRAIN_LIST = {ST_TRAFFIC, ST_REFINE, ST_ADAPT, ST_LOCK, ST_WAIT, ST_AVG_3,
                                        ST_CAL_3, ST_AVG_2, ST_CAL_2, ST_AVG_1, ST_CAL_1, ST_IDLE};

  task automatic wait_state(input logic [3:0] st, input int limit, output int n);
    n = 0;
    while (state != st && n < limit) begin @(posedge clk); n++; end
    #1;
  endtask

  task automatic check_training(input string what);
    bit ok;
    while (seen.size() > 0 && seen[0] != ST_IDLE) seen.delete(0);   // the state the list began in
    ok = (seen.size() == 12);
    for (int i = 0; i < 12 && ok; i++) ok = (seen[i] == TRAIN_LIST[4*i +: 4]);
    if (!ok) begin
      $write("tb_seq: %s: states", what);
      foreach (seen[i]) $write(" %0d", seen[i]);
      $write("\n");
    end
    check(ok, $sformatf("%s: not the training's list of states", what));
  endtask

  // a one-word pulse of los (which 0), lol (1), both (2), link_clear (3) or restart (4)
  task automatic pulse(input int which);
    @(negedge clk);
    case (which)
      0: los = 1'b1;
      1: lol = 1'b1;
      2: begin los = 1'b1; lol = 1'b1; end
      3: link_clear = 1'b1;
      default: restart = 1'b1;
    endcase
    @(negedge clk);
    los = 1'b0; lol = 1'b0; link_clear = 1'b0; restart = 1'b0;
  endtask

  // a loss in traffic, then the training again to TRAFFIC
  task automatic lose_and_retrain(input int which, output int n);
    pulse(which);
    n = 0;
    while (state == ST_TRAFFIC && n < 10) begin @(posedge clk); n++; end
    #1;
    check(state != ST_TRAFFIC, "a loss in traffic did not leave TRAFFIC");
    wait_state(ST_TRAFFIC, 20000, n);
    check(state == ST_TRAFFIC, "no traffic again after a retrain");
  endtask

  initial begin
    int n, t_wait, t_lock, t_flag;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    // 1. cold start
    wait_state(ST_WAIT, 20000, n);
    check(tx_ready, "tx_ready low in WAIT");
    wait_state(ST_TRAFFIC, 20000, n);
    check(state == ST_TRAFFIC && trained, "1: not in traffic");
    check_training("1 cold start");
    check(!flag_cal && !flag_lock && !flag_adapt && !nosig && !flag_los && !flag_lol && ev_los == 0 && ev_lol == 0,
          "1: a flag or counter set after a clean training");
    $display("train_words_1 = %0d", train_words);
    repeat (100) @(posedge clk);
    check(state == ST_TRAFFIC, "1: left traffic without a loss");

    // 2. loss of signal in traffic
    seen.delete();
    pulse(0);
    repeat (4) @(posedge clk);
    #1;
    check(state == ST_IDLE || state == ST_CAL_1, $sformatf("2: state %0d after los, not IDLE or CAL_1", state));
    check(!tx_ready && !trained, "2: tx_ready or trained high after the retrain");
    check(flag_los && !flag_lol && ev_los == 1 && ev_lol == 0,
          $sformatf("2: flags los %0d lol %0d, events %0d %0d (want 1 0 1 0)", flag_los, flag_lol, ev_los, ev_lol));
    check(train_words < 8, $sformatf("2: TRAIN %0d not counted from the retrain", train_words));
    // 3. los and lol high in every state but traffic: nothing may happen
    noise_sup = 1'b1;
    wait_state(ST_TRAFFIC, 20000, n);
    noise_sup = 1'b0;
    @(negedge clk) begin los = 1'b0; lol = 1'b0; end
    repeat (50) @(posedge clk);
    #1;
    check_training("2 retrain");
    check(state == ST_TRAFFIC, "3: not in traffic");
    check(ev_los == 1 && ev_lol == 0, $sformatf("3: events %0d %0d after los/lol outside traffic (want 1 0)", ev_los, ev_lol));
    $display("train_words_2 = %0d", train_words);

    // 4. loss of lock
    lose_and_retrain(1, n);
    check(flag_los && flag_lol && ev_los == 1 && ev_lol == 1,
          $sformatf("4: flags los %0d lol %0d, events %0d %0d (want 1 1 1 1)", flag_los, flag_lol, ev_los, ev_lol));
    // 5. both at once
    lose_and_retrain(2, n);
    check(ev_los == 2 && ev_lol == 2, $sformatf("5: events %0d %0d (want 2 2)", ev_los, ev_lol));
    // 6. a LOS event in the cycle of a link_clear: that event counts (LOS 1, LOL 0); the sequencer
    // decides on los at one edge and moves (and counts) at the next, where link_clear is high
    @(negedge clk) los = 1'b1;
    @(negedge clk) begin los = 1'b0; link_clear = 1'b1; end
    @(negedge clk) link_clear = 1'b0;
    check(ev_los == 1 && flag_los && ev_lol == 0 && !flag_lol,
          $sformatf("6: the event in link_clear's cycle: LOS %0d flag %0d, LOL %0d flag %0d (want 1 1 0 0)",
                    ev_los, flag_los, ev_lol, flag_lol));
    wait_state(ST_TRAFFIC, 20000, n);
    // then link_clear alone
    pulse(3);
    @(posedge clk); #1;
    check(!flag_los && !flag_lol && ev_los == 0 && ev_lol == 0, "6: link_clear left a flag or counter");
    check(state == ST_TRAFFIC, "6: link_clear moved the sequencer");

    // 7. a far end that starts late, then a lock that never comes
    sig_mode = 1;
    lock_ok = 1'b0;
    pulse(0);
    wait_state(ST_WAIT, 20000, n);
    t_wait = $time / 3200;
    t_flag = -1;
    for (int k = 0; k < WAIT_TIMEOUT + 2000; k++) begin
      @(posedge clk); #1;
      if (t_flag < 0 && flag_lock) t_flag = $time / 3200;
      if (state != ST_WAIT) break;
    end
    $display("wait_flag_words = %0d", t_flag - t_wait);
    check(state == ST_WAIT, "7: WAIT left with no signal");
    check(flag_lock && nosig, "7: flag_lock or nosig low after WAIT_TIMEOUT");
    check(t_flag - t_wait >= WAIT_TIMEOUT - 3 && t_flag - t_wait <= WAIT_TIMEOUT + 3,
          $sformatf("7: flag_lock %0d words into WAIT (WAIT_TIMEOUT %0d)", t_flag - t_wait, WAIT_TIMEOUT));
    sig_mode = 0;
    wait_state(ST_LOCK, 1000, n);
    t_lock = $time / 3200;
    check(state == ST_LOCK && !flag_lock && !nosig, "7: signal seen: not LOCK, or flag_lock or nosig still high");
    wait_state(ST_FAIL, LOCK_TIMEOUT + 100, n);
    $display("lock_fail_words = %0d", $time / 3200 - t_lock);
    check(state == ST_FAIL && flag_lock, "7: no FAIL with flag_lock after LOCK_TIMEOUT");
    check($time / 3200 - t_lock >= LOCK_TIMEOUT - 3 && $time / 3200 - t_lock <= LOCK_TIMEOUT + 3,
          $sformatf("7: FAIL %0d words after entering LOCK (LOCK_TIMEOUT %0d)", $time / 3200 - t_lock, LOCK_TIMEOUT));
    check(tx_ready, "7: tx_ready low in FAIL after calibration passed");

    // 8. restart from FAIL
    lock_ok = 1'b1;
    seen.delete();
    pulse(4);
    @(posedge clk); #1;
    check(!flag_lock && !nosig && !flag_los && !flag_lol && ev_los == 0 && ev_lol == 0,
          "8: restart left a flag or counter");
    wait_state(ST_TRAFFIC, 20000, n);
    check_training("8 restart");

    // 9. the LOS counter saturates (left out with +quick: the planted-bug runs of
    // tests/test_seq_assertions.py, whose bugs show in the scenarios before)
    for (int k = 0; k < 300 && !$test$plusargs("quick"); k++) begin
      lose_and_retrain(0, n);
      if (state != ST_TRAFFIC) break;
    end
    if (!$test$plusargs("quick")) begin
      $display("ev_los_after_300 = %0d", ev_los);
      check(ev_los == 255 && ev_lol == 0, $sformatf("9: LOS events %0d after 300 (want 255), LOL %0d", ev_los, ev_lol));
    end

    // 10. train_en low in traffic
    @(negedge clk) train_en = 1'b0;
    repeat (3) @(posedge clk); #1;
    check(state == ST_IDLE && !flag_los && ev_los == 0, "10: train_en low: not IDLE with flags and counters cleared");
    @(negedge clk) train_en = 1'b1;
    wait_state(ST_TRAFFIC, 20000, n);
    check(ev_los == 0 && ev_lol == 0 && !flag_los && !flag_lol, "10: an event recorded by train_en low");

    $display("failures = %0d", failures);
    $finish;
  end
endmodule
