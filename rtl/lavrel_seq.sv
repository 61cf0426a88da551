// lavrel_seq: the training sequencer. Every time-out is counted in 312.5 MHz words.
//   ST_IDLE     train_en low (or just restarted): nothing runs.
//   ST_CAL_1    input quiet: the three calibration engines walk e0, o0 (seen through the lsb streams,
//               e2 and o2 held at 127 so that lsb = t0) and e1 to their toggle points. Ends when all
//               three have crossed; CAL_TIMEOUT -> flag_cal, ST_FAIL.
//   ST_AVG_1    CAL_AVG_TICKS more steps, averaged: the zero codes of those three (latched with the
//               last step; the state ends once the engines' pipeline has taken it).
//   ST_CAL_2/ST_AVG_2  e2, o2 (e0, o0 held at 127: lsb = t2) and o1.
//   ST_CAL_3/ST_AVG_3  ee, oe, er (their own streams).
//   ST_WAIT     tx_ready rises: the far end may send, at any time. The error slicer watches for signal;
//               WAIT lasts until it is seen. WAIT_TIMEOUT words without it raise flag_lock and nosig
//               (STATUS[15], no signal yet) and WAIT goes on; signal seen: ST_LOCK, both cleared.
//   ST_LOCK     the clock recovery runs; ends at lock. LOCK_TIMEOUT words from entering LOCK ->
//               flag_lock, ST_FAIL.
//   ST_ADAPT    blind level acquisition; the data thresholds move to the midpoints. Ends when both
//               inner estimates have settled in range, lie at least MIN_LEVEL_SPACING apart and the
//               thresholds are at their targets (and ADAPT_MIN_WORDS have passed). ADAPT_TIMEOUT ->
//               flag_adapt, ST_FAIL.
//   ST_REFINE   decision-directed level estimates over all four levels, thresholds in whole-code
//               steps, until the same conditions hold again: the decision-directed estimates can
//               differ from the blind ones by several codes, and traffic starts only once the
//               thresholds have followed them (ADAPT_TIMEOUT -> flag_adapt, ST_FAIL); then REFINE_FINE_WORDS
//               more with the thresholds in steps of 1/8 code (as in traffic), so that they settle on
//               the estimates' mean before traffic (no time-out in that part: it ends by its count).
//   ST_TRAFFIC  trained: decision-directed level tracking stays on (track_en), thresholds in steps of
//               1/8 code. Supervised: a loss of signal (los, lavrel_los) or of lock (lol, lavrel_lol)
//               sets its sticky flag (flag_los, flag_lol), counts one event (ev_los, ev_lol: 8 bits,
//               saturating) and retrains: ST_IDLE, then training from the start (tx_ready and trained
//               fall; the far end must fall quiet until tx_ready rises again, as at the first start).
//   ST_FAIL     held until restart or train_en low. The flags stay until then.
// Successors (the assertion a_seq_trans checks them; every state also goes to ST_IDLE on restart or
// train_en low): IDLE -> CAL_1; CAL_k -> AVG_k or FAIL; AVG_1 -> CAL_2; AVG_2 -> CAL_3; AVG_3 -> WAIT;
// WAIT -> LOCK; LOCK, ADAPT, REFINE -> the next or FAIL; TRAFFIC -> IDLE (LOS or LOL); FAIL -> none.
// flag_los, flag_lol and the event counters are cleared by restart, train_en low or link_clear (a write
// to the LINK register); the time-out flags and nosig by restart or train_en low (flag_lock and nosig
// also when WAIT sees signal).
// Assertions (simulation only, under ifndef SYNTHESIS; yosys-slang reads the flow with SYNTHESIS
// defined and --ignore-assertions): a_seq_trans (each state only to its successors above),
// a_retrain_traffic (a LOS or LOL event is recorded only on the move from TRAFFIC to IDLE) and
// a_retrain_flagged (a move from TRAFFIC to IDLE not made by the host records an event) are concurrent
// properties, run by Verilator 5 (the model benches of tb/model; tb/logic/tb_seq.sv in
// tests/test_seq_assertions.py). Icarus 13 has no concurrent assertions ("sorry:
// concurrent_assertion_item not supported"): under __ICARUS__ the same three checks are immediate
// assertions on the last cycle's sampled values (tb/logic).
// Calibration steps: a word counter (cal_wc) runs 0..CAL_STEP_WORDS-1; words from CAL_BLANK on are
// measured, the last one is the tick. cal_phase (0..2) names the phase of a CAL or AVG state.
`default_nettype none

module lavrel_seq import lavrel_pkg::*; (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       train_en,
  input  logic       restart,
  input  logic       track_en,
  input  logic       crossed,                // every engine of the phase has crossed
  input  logic       sig,
  input  logic       locked,
  input  logic [3:0] settled, sat,
  input  logic       spacing_ok, at_target,
  input  logic       los, lol,              // supervision in traffic: loss of signal, loss of lock
  input  logic       link_clear,            // one cycle: clear flag_los, flag_lol and the event counters
  output logic [3:0] state,
  // calibration
  output logic       walk_start,             // the engines start a phase's walk
  output logic       cal_tick, cal_meas,
  output logic       cal_walk, cal_avg,      // a phase's walk, its averaging
  output logic       cal_latch,              // the phase's last averaged step: take the means
  output logic [1:0] cal_phase,
  // run controls
  output logic       tx_ready, cdr_run, sig_clear, lock_clear,
  output logic [1:0] lv_mode,
  output logic       lv_init, lv_seed_outer, th_init, th_run, th_outer_known, th_fine,
  output logic       trained,
  output logic       flag_cal, flag_lock, flag_adapt,
  output logic       nosig,                  // WAIT_TIMEOUT passed in WAIT with no signal (STATUS[15])
  output logic       flag_los, flag_lol,     // sticky: a loss of signal, of lock, in traffic
  output logic [LINK_EV_BITS-1:0] ev_los, ev_lol,  // events of each in traffic (saturating)
  output logic [15:0] train_words           // words from the start of training to traffic
);
  localparam int CB = $clog2(CAL_STEP_WORDS);
  logic [CB-1:0] cal_wc;
  localparam int TB = $clog2(CAL_AVG_TICKS + 1);
  logic [TB-1:0] ticks;
  logic [15:0]   tmo;                        // words in the current phase (saturating)
  logic          tmo_cal, tmo_wait, tmo_lock, tmo_adapt;  // its time-outs reached (registered: a word late)
  logic          cause_los, cause_lol;        // los and lol as the decision (nst) was taken
  logic          lost;                        // the move from TRAFFIC to IDLE is applied now
  logic [3:0]    nstate;
  logic          go, fresh;                   // a decision is pending; the first cycle of a state
  logic [3:0]    nst;                         // the decided next state
  logic          st_traffic, nst_idle;        // state == ST_TRAFFIC and nst == ST_IDLE, registered with them

  assign cal_tick = (cal_wc == CB'(CAL_STEP_WORDS - 1));
  assign cal_meas = (cal_wc >= CB'(CAL_BLANK));
  logic in_cal;
  assign in_cal = (state >= ST_CAL_1) && (state <= ST_AVG_3);
  assign cal_walk = in_cal;
  assign cal_avg  = (state == ST_AVG_1) || (state == ST_AVG_2) || (state == ST_AVG_3);
  // the phase, registered alongside the state (it selects the engines' input streams)
  function automatic logic [1:0] phase_of(input logic [3:0] st);
    phase_of = (st == ST_CAL_1 || st == ST_AVG_1) ? 2'd0 : (st == ST_CAL_2 || st == ST_AVG_2) ? 2'd1 : 2'd2;
  endfunction

  // averaging ends CAL_WALK_LATENCY + 1 words after its last step's tick, when the engines have
  // taken that step and latched their zeros
  logic avg_done, avg_last_tick;
  assign avg_last_tick = cal_tick && ticks == TB'(CAL_AVG_TICKS - 1);
  assign avg_done = (ticks == TB'(CAL_AVG_TICKS)) && (cal_wc == CB'(CAL_WALK_LATENCY + 1));

  logic adapt_done;
  logic refine_fine;                          // REFINE's last part: fine threshold steps
  logic [11:0] fine_wc;                       // its words
  logic fine_done;
  assign fine_done = refine_fine && (fine_wc == 12'(REFINE_FINE_WORDS - 1));
  assign adapt_done = settled[1] && settled[2] && !sat[1] && !sat[2] && spacing_ok && at_target &&
                      (tmo >= 16'(ADAPT_MIN_WORDS));

  always_comb begin
    nstate = state;
    case (state)
      ST_IDLE:    nstate = ST_CAL_1;
      ST_CAL_1:   if (crossed) nstate = ST_AVG_1;
                  else if (tmo_cal && !fresh) nstate = ST_FAIL;
      ST_AVG_1:   if (avg_done) nstate = ST_CAL_2;
      ST_CAL_2:   if (crossed) nstate = ST_AVG_2;
                  else if (tmo_cal && !fresh) nstate = ST_FAIL;
      ST_AVG_2:   if (avg_done) nstate = ST_CAL_3;
      ST_CAL_3:   if (crossed) nstate = ST_AVG_3;
                  else if (tmo_cal && !fresh) nstate = ST_FAIL;
      ST_AVG_3:   if (avg_done) nstate = ST_WAIT;
      ST_WAIT:    if (sig) nstate = ST_LOCK;
      ST_LOCK:    if (locked) nstate = ST_ADAPT;
                  else if (tmo_lock && !fresh) nstate = ST_FAIL;
      ST_ADAPT:   if (adapt_done) nstate = ST_REFINE;
                  else if (tmo_adapt && !fresh) nstate = ST_FAIL;
      ST_REFINE:  if (fine_done) nstate = ST_TRAFFIC;
                  else if (tmo_adapt && !fresh && !refine_fine) nstate = ST_FAIL;
      ST_TRAFFIC: if (los || lol) nstate = ST_IDLE;
      default:    nstate = ST_FAIL;
    endcase
  end

  // The decision is registered (go, nst) and applied on the next edge: every control below and every
  // counter starts from registers. A time-out flag computed from the last state's counter is ignored
  // in the first cycle of a state (fresh). lost comes from two decodes registered with state and nst, so
  // that the event counters and flags it moves start from three registers (timing at the kit's slow
  // corner: docs/failures.md, The flow's setup repair); a_lost_decode checks them.
  assign lost = go && st_traffic && nst_idle;
  function automatic logic [LINK_EV_BITS-1:0] ev_inc(input logic [LINK_EV_BITS-1:0] n, input logic clr);
    if (clr) ev_inc = LINK_EV_BITS'(1);
    else     ev_inc = (n == '1) ? n : n + LINK_EV_BITS'(1);
  endfunction
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= ST_IDLE; nst <= ST_IDLE; go <= 1'b0; fresh <= 1'b1; st_traffic <= 1'b0; nst_idle <= 1'b1;
      cal_wc <= '0; ticks <= '0; tmo <= '0; cal_phase <= 2'd0;
      lv_init <= 1'b0; lv_seed_outer <= 1'b0;
      flag_cal <= 1'b0; flag_lock <= 1'b0; flag_adapt <= 1'b0; train_words <= '0;
      tmo_cal <= 1'b0; tmo_wait <= 1'b0; tmo_lock <= 1'b0; tmo_adapt <= 1'b0;
      refine_fine <= 1'b0; fine_wc <= '0;
      nosig <= 1'b0; flag_los <= 1'b0; flag_lol <= 1'b0; ev_los <= '0; ev_lol <= '0;
      cause_los <= 1'b0; cause_lol <= 1'b0;
    end else if (!train_en || restart) begin
      state <= ST_IDLE; nst <= ST_IDLE; go <= 1'b0; fresh <= 1'b1; st_traffic <= 1'b0; nst_idle <= 1'b1;
      cal_wc <= '0; ticks <= '0; tmo <= '0; cal_phase <= 2'd0;
      lv_init <= 1'b0; lv_seed_outer <= 1'b0;
      flag_cal <= 1'b0; flag_lock <= 1'b0; flag_adapt <= 1'b0; train_words <= '0;
      tmo_cal <= 1'b0; tmo_wait <= 1'b0; tmo_lock <= 1'b0; tmo_adapt <= 1'b0;
      refine_fine <= 1'b0; fine_wc <= '0;
      nosig <= 1'b0; flag_los <= 1'b0; flag_lol <= 1'b0; ev_los <= '0; ev_lol <= '0;
      cause_los <= 1'b0; cause_lol <= 1'b0;
    end else begin
      go    <= (nstate != state) && !go;
      // REFINE's fine part starts at its first adapt_done and runs REFINE_FINE_WORDS words
      if (state != ST_REFINE || go) begin
        refine_fine <= 1'b0; fine_wc <= '0;
      end else if (!refine_fine) begin
        refine_fine <= adapt_done;
      end else if (fine_wc != 12'(REFINE_FINE_WORDS - 1)) begin
        fine_wc <= fine_wc + 12'd1;
      end
      nst   <= nstate;
      nst_idle <= (nstate == ST_IDLE);
      fresh <= go;
      tmo_cal   <= (tmo >= 16'(CAL_TIMEOUT - 1));
      tmo_wait  <= (tmo >= 16'(WAIT_TIMEOUT - 1));
      tmo_lock  <= (tmo >= 16'(LOCK_TIMEOUT - 1));
      tmo_adapt <= (tmo >= 16'(ADAPT_TIMEOUT - 1));
      lv_init       <= go && (nst == ST_ADAPT);
      lv_seed_outer <= go && (nst == ST_REFINE);
      cause_los     <= los;
      cause_lol     <= lol;
      // WAIT: no signal for WAIT_TIMEOUT words raises flag_lock and nosig; WAIT goes on
      if (state == ST_WAIT && tmo_wait && !fresh) begin
        flag_lock <= 1'b1;
        nosig     <= 1'b1;
      end
      // supervision: a write to LINK clears its flags and counters; an event in the same cycle counts
      if (link_clear) begin
        flag_los <= 1'b0; flag_lol <= 1'b0; ev_los <= '0; ev_lol <= '0;
      end
      if (lost) begin
        if (cause_los) begin flag_los <= 1'b1; ev_los <= ev_inc(ev_los, link_clear); end
        if (cause_lol) begin flag_lol <= 1'b1; ev_lol <= ev_inc(ev_lol, link_clear); end
      end
      if (go) begin
        state     <= nst;
        st_traffic <= (nst == ST_TRAFFIC);
        cal_phase <= phase_of(nst);
        if (nst == ST_FAIL && state != ST_FAIL) begin
          if (state == ST_CAL_1 || state == ST_CAL_2 || state == ST_CAL_3) flag_cal <= 1'b1;
          if (state == ST_LOCK)                                             flag_lock <= 1'b1;
          if (state == ST_ADAPT || state == ST_REFINE)                      flag_adapt <= 1'b1;
        end
        // signal seen: the attempt goes on, flag_lock and nosig clear (LOCK times out on its own)
        if (state == ST_WAIT && nst == ST_LOCK) begin
          flag_lock <= 1'b0;
          nosig     <= 1'b0;
        end
        tmo    <= '0;
        cal_wc <= '0;
        ticks  <= '0;
      end else begin
        if (tmo != 16'hffff) tmo <= tmo + 16'd1;
        // calibration step counter: restarts with each calibration state
        if (in_cal) begin
          cal_wc <= cal_tick ? '0 : cal_wc + CB'(1);
          if (cal_tick) ticks <= ticks + TB'(1);
        end
      end
      // TRAIN counts the words of the training in progress: a retrain starts it again
      if (lost) train_words <= '0;
      else if (state != ST_TRAFFIC && state != ST_FAIL && train_words != 16'hffff) train_words <= train_words + 16'd1;
    end
  end

  // controls
  // walk_start clears the engines on the edge that enters a CAL state (so that no engine's crossed
  // flag of the last phase is seen in the new one). lv_init and lv_seed_outer are pulses in the first
  // cycle of ADAPT and of REFINE. All come from registers.
  assign walk_start    = (state == ST_IDLE) || (go && (nst == ST_CAL_1 || nst == ST_CAL_2 || nst == ST_CAL_3));
  assign cal_latch     = cal_avg && avg_last_tick;
  assign tx_ready      = (state == ST_WAIT) || (state == ST_LOCK) || (state == ST_ADAPT) ||
                         (state == ST_REFINE) || (state == ST_TRAFFIC) || (state == ST_FAIL && !flag_cal);
  assign cdr_run       = (state == ST_LOCK) || (state == ST_ADAPT) || (state == ST_REFINE) ||
                         (state == ST_TRAFFIC);
  assign sig_clear     = (state != ST_WAIT);
  assign lock_clear    = !cdr_run;
  assign lv_mode       = (state == ST_WAIT) ? LV_SIGDET :
                         (state == ST_ADAPT) ? LV_BLIND :
                         (state == ST_REFINE || (state == ST_TRAFFIC && track_en)) ? LV_DD : LV_HOLD;

  assign th_init       = (state == ST_WAIT);
  assign th_run        = (state == ST_ADAPT) || (state == ST_REFINE) || (state == ST_TRAFFIC && track_en);
  assign th_outer_known = (state == ST_REFINE) || (state == ST_TRAFFIC);
  assign th_fine       = (state == ST_TRAFFIC) || refine_fine;
  assign trained       = (state == ST_TRAFFIC);

`ifndef SYNTHESIS
  always @(posedge clk) begin
    if (rst_n) begin
      a_state_legal: assert (state <= ST_TRAFFIC || state == ST_FAIL)
        else $error("lavrel_seq: illegal state %0d", state);
      a_fail_flagged: assert (state != ST_FAIL || flag_cal || flag_lock || flag_adapt)
        else $error("lavrel_seq: in ST_FAIL with no flag");
      a_lost_decode: assert (st_traffic == (state == ST_TRAFFIC) && nst_idle == (nst == ST_IDLE))
        else $error("lavrel_seq: registered decodes %0b %0b against state %0d, nst %0d", st_traffic, nst_idle,
                    state, nst);
    end
  end

  // the legal successors of each state (the header's list); the host's restart or train_en low may
  // also send any state to ST_IDLE
  function automatic logic seq_legal(input logic [3:0] a, input logic [3:0] b);
    case (a)
      ST_IDLE:    seq_legal = (b == ST_CAL_1);
      ST_CAL_1:   seq_legal = (b == ST_AVG_1) || (b == ST_FAIL);
      ST_AVG_1:   seq_legal = (b == ST_CAL_2);
      ST_CAL_2:   seq_legal = (b == ST_AVG_2) || (b == ST_FAIL);
      ST_AVG_2:   seq_legal = (b == ST_CAL_3);
      ST_CAL_3:   seq_legal = (b == ST_AVG_3) || (b == ST_FAIL);
      ST_AVG_3:   seq_legal = (b == ST_WAIT);
      ST_WAIT:    seq_legal = (b == ST_LOCK);
      ST_LOCK:    seq_legal = (b == ST_ADAPT) || (b == ST_FAIL);
      ST_ADAPT:   seq_legal = (b == ST_REFINE) || (b == ST_FAIL);
      ST_REFINE:  seq_legal = (b == ST_TRAFFIC) || (b == ST_FAIL);
      ST_TRAFFIC: seq_legal = (b == ST_IDLE);
      default:    seq_legal = 1'b0;           // FAIL: only the host leaves it
    endcase
  endfunction
  logic host;                                 // the host's restart or train_en low
  assign host = !train_en || restart;
  // a note in the simulation's log at each retrain (benches that must see none can look for it)
  always @(posedge clk)
    if (rst_n && lost)
      $display("# lavrel_seq: link lost in traffic at %0t (los %0d, lol %0d): training again", $time,
               cause_los, cause_lol);

`ifdef __ICARUS__
  // Icarus 13: the three properties below as immediate assertions on the last cycle's sampled values
  logic [3:0] state_q;
  logic [LINK_EV_BITS-1:0] ev_los_q, ev_lol_q;
  logic       host_q, clr_q, flag_los_q, flag_lol_q, past_ok;
  initial past_ok = 1'b0;
  always @(posedge clk) begin
    if (rst_n && past_ok) begin
      a_seq_trans: assert (state == state_q || (host_q && state == ST_IDLE) || seq_legal(state_q, state))
        else $error("lavrel_seq: illegal transition %0d -> %0d", state_q, state);
      a_retrain_traffic: assert (!(((flag_los && !flag_los_q) || (flag_lol && !flag_lol_q) ||
                                    ev_los != ev_los_q || ev_lol != ev_lol_q) && !clr_q && !host_q) ||
                                 (state_q == ST_TRAFFIC && state == ST_IDLE))
        else $error("lavrel_seq: a LOS or LOL event recorded on the move %0d -> %0d, not TRAFFIC -> IDLE",
                    state_q, state);
      a_retrain_flagged: assert (!(state_q == ST_TRAFFIC && state == ST_IDLE && !host_q) || flag_los || flag_lol)
        else $error("lavrel_seq: TRAFFIC -> IDLE without the host and with no LOS or LOL flag");
    end
    past_ok <= rst_n; state_q <= state; host_q <= host; clr_q <= link_clear;
    flag_los_q <= flag_los; flag_lol_q <= flag_lol; ev_los_q <= ev_los; ev_lol_q <= ev_lol;
  end
`else
  // a state changes only to a successor, or to IDLE by the host
  a_seq_trans: assert property (@(posedge clk) disable iff (!rst_n)
      (state != $past(state)) |-> (($past(host) && state == ST_IDLE) || seq_legal($past(state), state)))
    else $error("lavrel_seq: illegal transition %0d -> %0d", $past(state), state);
  // a LOS or LOL event (a flag rising, a counter moving; the host's clears aside) only on the move
  // from TRAFFIC to IDLE
  a_retrain_traffic: assert property (@(posedge clk) disable iff (!rst_n)
      (($rose(flag_los) || $rose(flag_lol) || ev_los != $past(ev_los) || ev_lol != $past(ev_lol)) &&
       !$past(link_clear) && !$past(host))
      |-> ($past(state) == ST_TRAFFIC && state == ST_IDLE))
    else $error("lavrel_seq: a LOS or LOL event recorded on the move %0d -> %0d, not TRAFFIC -> IDLE",
                $past(state), state);
  // the move from TRAFFIC to IDLE, not by the host, is a LOS or LOL retrain: flagged
  a_retrain_flagged: assert property (@(posedge clk) disable iff (!rst_n)
      ($past(state) == ST_TRAFFIC && state == ST_IDLE && !$past(host)) |-> (flag_los || flag_lol))
    else $error("lavrel_seq: TRAFFIC -> IDLE without the host and with no LOS or LOL flag");
`endif
`endif
endmodule
