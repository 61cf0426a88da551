// lavrel_seq: the training sequencer. Every time-out is counted in 312.5 MHz words.
//   ST_IDLE     train_en low (or just restarted): nothing runs.
//   ST_CAL_1    input quiet: the three calibration engines walk e0, o0 (seen through the lsb streams,
//               e2 and o2 held at 127 so that lsb = t0) and e1 to their toggle points. Ends when all
//               three have crossed; CAL_TIMEOUT -> flag_cal, ST_FAIL.
//   ST_AVG_1    CAL_AVG_TICKS more steps, averaged: the zero codes of those three (latched with the
//               last step; the state ends once the engines' pipeline has taken it).
//   ST_CAL_2/ST_AVG_2  e2, o2 (e0, o0 held at 127: lsb = t2) and o1.
//   ST_CAL_3/ST_AVG_3  ee, oe, er (their own streams).
//   ST_WAIT     tx_ready rises: the far end may send. The error slicer watches for signal.
//   ST_LOCK     the clock recovery runs; ends at lock. LOCK_TIMEOUT words from tx_ready (WAIT and LOCK
//               together) -> flag_lock, ST_FAIL.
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
//               1/8 code.
//   ST_FAIL     held until restart or train_en low. The flags stay until then.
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
  output logic [15:0] train_words           // words from the start of training to traffic
);
  localparam int CB = $clog2(CAL_STEP_WORDS);
  logic [CB-1:0] cal_wc;
  logic [4:0]    ticks;
  logic [15:0]   tmo;                        // words in the current phase (saturating)
  logic          tmo_cal, tmo_lock, tmo_adapt;  // its time-outs reached (registered: a word late)
  logic [3:0]    nstate;
  logic          go, fresh;                   // a decision is pending; the first cycle of a state
  logic [3:0]    nst;                         // the decided next state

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
  assign avg_last_tick = cal_tick && ticks == 5'(CAL_AVG_TICKS - 1);
  assign avg_done = (ticks == 5'(CAL_AVG_TICKS)) && (cal_wc == CB'(CAL_WALK_LATENCY + 1));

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
                  else if (tmo_lock && !fresh) nstate = ST_FAIL;
      ST_LOCK:    if (locked) nstate = ST_ADAPT;
                  else if (tmo_lock && !fresh) nstate = ST_FAIL;
      ST_ADAPT:   if (adapt_done) nstate = ST_REFINE;
                  else if (tmo_adapt && !fresh) nstate = ST_FAIL;
      ST_REFINE:  if (fine_done) nstate = ST_TRAFFIC;
                  else if (tmo_adapt && !fresh && !refine_fine) nstate = ST_FAIL;
      ST_TRAFFIC: nstate = ST_TRAFFIC;
      default:    nstate = ST_FAIL;
    endcase
  end

  // The decision is registered (go, nst) and applied on the next edge: every control below and every
  // counter starts from registers. A time-out flag computed from the last state's counter is ignored
  // in the first cycle of a state (fresh).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= ST_IDLE; nst <= ST_IDLE; go <= 1'b0; fresh <= 1'b1;
      cal_wc <= '0; ticks <= '0; tmo <= '0; cal_phase <= 2'd0;
      lv_init <= 1'b0; lv_seed_outer <= 1'b0;
      flag_cal <= 1'b0; flag_lock <= 1'b0; flag_adapt <= 1'b0; train_words <= '0;
      tmo_cal <= 1'b0; tmo_lock <= 1'b0; tmo_adapt <= 1'b0;
      refine_fine <= 1'b0; fine_wc <= '0;
    end else if (!train_en || restart) begin
      state <= ST_IDLE; nst <= ST_IDLE; go <= 1'b0; fresh <= 1'b1;
      cal_wc <= '0; ticks <= '0; tmo <= '0; cal_phase <= 2'd0;
      lv_init <= 1'b0; lv_seed_outer <= 1'b0;
      flag_cal <= 1'b0; flag_lock <= 1'b0; flag_adapt <= 1'b0; train_words <= '0;
      tmo_cal <= 1'b0; tmo_lock <= 1'b0; tmo_adapt <= 1'b0;
      refine_fine <= 1'b0; fine_wc <= '0;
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
      fresh <= go;
      tmo_cal   <= (tmo >= 16'(CAL_TIMEOUT - 1));
      tmo_lock  <= (tmo >= 16'(LOCK_TIMEOUT - 1));
      tmo_adapt <= (tmo >= 16'(ADAPT_TIMEOUT - 1));
      lv_init       <= go && (nst == ST_ADAPT);
      lv_seed_outer <= go && (nst == ST_REFINE);
      if (go) begin
        state     <= nst;
        cal_phase <= phase_of(nst);
        if (nst == ST_FAIL && state != ST_FAIL) begin
          if (state == ST_CAL_1 || state == ST_CAL_2 || state == ST_CAL_3) flag_cal <= 1'b1;
          if (state == ST_WAIT || state == ST_LOCK)                         flag_lock <= 1'b1;
          if (state == ST_ADAPT || state == ST_REFINE)                      flag_adapt <= 1'b1;
        end
        // the phase counter runs through WAIT and LOCK together (LOCK_TIMEOUT from tx_ready)
        if (!(state == ST_WAIT && nst == ST_LOCK)) tmo <= '0;
        else if (tmo != 16'hffff) tmo <= tmo + 16'd1;
        cal_wc <= '0;
        ticks  <= '0;
      end else begin
        if (tmo != 16'hffff) tmo <= tmo + 16'd1;
        // calibration step counter: restarts with each calibration state
        if (in_cal) begin
          cal_wc <= cal_tick ? '0 : cal_wc + CB'(1);
          if (cal_tick) ticks <= ticks + 5'd1;
        end
      end
      if (state != ST_TRAFFIC && state != ST_FAIL && train_words != 16'hffff) train_words <= train_words + 16'd1;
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
    end
  end
`endif
endmodule
