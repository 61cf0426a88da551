// lavrel_logic: the logic of the Lavrel receive slice, on the slice's word clock ckw (312.5 MHz), one
// clock domain. It takes the slice's word q[111:0] and drives the slice's control pins: the CTLE boost,
// both phase interpolators' code pins (the edge PI 16 codes after the data PI) and the nine threshold
// codes. It contains the last 1:2 (the 64-symbol word at 156.25 MHz), the clock recovery (half-rate
// Alexander detector on symmetric transitions, a majority vote a word, a proportional-plus-integral
// filter with a fractional phase accumulator), offset calibration and threshold adaptation with the
// roaming error slicer, the training sequencer with its time-outs and handshake, a PRBS7 generator and
// checker, the supervision of traffic (loss of signal, lavrel_los; loss of lock, lavrel_lol; either
// retrains) and a synchronous register port. docs/logic.md gives the ports, the register map, the
// sequence and the latencies.
// Reset: rst_n asserts asynchronously and is released on ckw (lavrel_rstsync); every output is a
// register output reset to a known value.
`default_nettype none

module lavrel_logic import lavrel_pkg::*; #(
  parameter PI_TABLE = "tables/pi_codes.hex"   // the one PI weight table, from the project's root
) (
  input  logic              ckw,
  input  logic              rst_n,
  // the slice's word
  input  logic [Q_BITS-1:0] q,
  // the slice's control pins
  output logic [1:0]        boost,
  output logic              dsi, dsq,
  output logic [5:0]        dwi, dwq,
  output logic              esi, esq,
  output logic [5:0]        ewi, ewq,
  output logic [TH_BITS-1:0] th_e0, th_e1, th_e2, th_ee, th_er, th_o0, th_o1, th_o2, th_oe,
  // the 156.25 MHz word
  output logic [127:0]      word_data,
  output logic [63:0]       word_edge,
  output logic [31:0]       word_err,
  output logic              word_valid,
  // PRBS7 generator (64 bits a ckw cycle, bit 2k the msb of symbol k)
  output logic [63:0]       prbs_gen,
  // status
  output logic [3:0]        state,
  output logic              tx_ready,     // the far end may send (offset calibration is done)
  output logic              locked,
  output logic              trained,      // in traffic
  output logic              flag_cal, flag_lock, flag_adapt,
  output logic              prbs_locked,
  output logic              link_lost,    // sticky: a loss of signal or of lock in traffic (flag_los | flag_lol)
  // register port
  input  logic [5:0]        reg_addr,
  input  logic              reg_wr,
  input  logic [15:0]       reg_wdata,
  output logic [15:0]       reg_rdata
);
  logic rst_i_n;
  lavrel_rstsync u_rst (.clk(ckw), .rst_n(rst_n), .rst_i_n(rst_i_n));

  // ---- registers ----
  logic train_en, cdr_en, track_en, prbs_en, odd_lead, force_pi, force_th, restart, prbs_clear;
  logic [1:0] boost_reg;
  logic [PI_BITS-1:0] force_pi_code;
  logic [N_SL*TH_BITS-1:0] force_th_flat, th_flat, zero_flat;
  logic [15:0] status, train_words;
  logic [31:0] prbs_errors, prbs_words;
  logic [4*LV_BITS-1:0] lvl_flat;
  logic [ACC_BITS-1:0] acc;
  logic signed [F_BITS-1:0] freq;
  logic [3:0] sat, settled;
  logic sig;

  // ---- capture ----
  logic [SB-1:0] em, el, om, ol, ee, oe, er;
  lavrel_capture u_cap (.clk(ckw), .rst_n(rst_i_n), .q(q), .odd_lead(odd_lead),
                        .em(em), .el(el), .om(om), .ol(ol), .ee(ee), .oe(oe), .er(er));

  // ---- sequencer ----
  logic walk_start, cal_tick, cal_meas, cal_walk, cal_avg, cal_latch;
  logic [1:0] cal_phase;
  logic cdr_run, sig_clear, lock_clear, lv_init, lv_seed_outer, th_init, th_run, th_outer_known, th_fine;
  logic crossed, spacing_ok, at_target;
  logic [1:0] lv_mode;
  logic flag_cal_i, flag_lock_i, flag_adapt_i, tx_ready_i, trained_i;
  logic [3:0] state_i;
  // supervision (docs/logic.md, Supervision): the detectors, the sequencer's flags and event counters,
  // and what the registers LINK (0x0C) and EVENTS (0x0D) and STATUS[15] show
  logic los, lol, nosig, flag_los, flag_lol;
  logic [LINK_EV_BITS-1:0] ev_los, ev_lol;
  logic [15:0] link_status;               // LINK: [0] LOS now [1] flag_los [2] flag_lol [3] LOL now
  logic [15:0] link_events;               // EVENTS: [7:0] LOS events in traffic [15:8] LOL events
  // link_clear: one cycle, a write to LINK or EVENTS (the register port's)
  logic link_clear;

  lavrel_seq u_seq (
    .clk(ckw), .rst_n(rst_i_n), .train_en(train_en), .restart(restart), .track_en(track_en),
    .crossed(crossed), .sig(sig), .locked(locked),
    .settled(settled), .sat(sat), .spacing_ok(spacing_ok), .at_target(at_target),
    .state(state_i), .walk_start(walk_start), .cal_tick(cal_tick), .cal_meas(cal_meas),
    .cal_walk(cal_walk), .cal_avg(cal_avg), .cal_latch(cal_latch), .cal_phase(cal_phase),
    .tx_ready(tx_ready_i), .cdr_run(cdr_run), .sig_clear(sig_clear), .lock_clear(lock_clear),
    .lv_mode(lv_mode), .lv_init(lv_init), .lv_seed_outer(lv_seed_outer), .th_init(th_init),
    .th_run(th_run), .th_outer_known(th_outer_known), .th_fine(th_fine), .trained(trained_i),
    .los(los), .lol(lol), .link_clear(link_clear),
    .flag_cal(flag_cal_i), .flag_lock(flag_lock_i), .flag_adapt(flag_adapt_i),
    .nosig(nosig), .flag_los(flag_los), .flag_lol(flag_lol), .ev_los(ev_los), .ev_lol(ev_lol),
    .train_words(train_words));

  // ---- offset calibration: three engines, three phases ----
  // Phase 1: e0 (even lsb, e2 held at 127), o0 (odd lsb, o2 held at 127), e1 (even msb).
  // Phase 2: e2 (even lsb, e0 held at 127), o2 (odd lsb, o0 held at 127), o1 (odd msb).
  // Phase 3: ee, oe, er (their own streams). Engine k of phase p walks slicer cal_sl(p, k).
  function automatic int cal_sl(input logic [1:0] p, input int k);
    case (p)
      2'd0:    cal_sl = (k == 0) ? SL_E0 : (k == 1) ? SL_O0 : SL_E1;
      2'd1:    cal_sl = (k == 0) ? SL_E2 : (k == 1) ? SL_O2 : SL_O1;
      default: cal_sl = (k == 0) ? SL_EE : (k == 1) ? SL_OE : SL_ER;
    endcase
  endfunction
  logic [SB-1:0] wbits [CAL_ENGINES];
  logic [TH_BITS-1:0] wcode [CAL_ENGINES], zero [N_SL];
  logic [TH_BITS+TH_FRAC_BITS-1:0] wzf [CAL_ENGINES], zero_f [N_SL];
  logic [CAL_ENGINES-1:0] wcrossed, wstuck, wvalid;
  logic [1:0] latch_phase;                 // the phase whose means the engines are taking

  always_comb begin
    case (cal_phase)
      2'd0:    begin wbits[0] = el; wbits[1] = ol; wbits[2] = em; end
      2'd1:    begin wbits[0] = el; wbits[1] = ol; wbits[2] = om; end
      default: begin wbits[0] = ee; wbits[1] = oe; wbits[2] = er; end
    endcase
  end

  genvar gk;
  generate
    for (gk = 0; gk < CAL_ENGINES; gk++) begin : g_walk
      lavrel_offset_walk u_walk (
        .clk(ckw), .rst_n(rst_i_n), .start(walk_start), .step_en(cal_walk), .avg(cal_avg),
        .tick(cal_tick), .meas(cal_meas), .bits(wbits[gk]), .latch(cal_latch),
        .code(wcode[gk]), .zero_f(wzf[gk]), .zf_valid(wvalid[gk]), .crossed(wcrossed[gk]),
        .stuck(wstuck[gk]));
    end
  endgenerate
  assign crossed = &wcrossed;

  // each slicer's zero, kept with its fraction (zero_f) and rounded (zero). The rounded value is taken
  // from the engine's fraction as it is written (zero_n, one adder an engine) and moved to zero a cycle
  // later, so that zero is still the rounding of zero_f one cycle before, with no adder behind zero_f's
  // fan-out (the flow's worst path at slow on a commit of branch stress no longer in the repository, the
  // class votes summed at stage 2, ran from zero_f through that adder: docs/failures.md, section 'The
  // logic's flow on the class-vote level loop: setup at slow').
  logic [TH_BITS-1:0] zero_n [N_SL];
  function automatic logic [TH_BITS-1:0] zround(input logic [TH_BITS+TH_FRAC_BITS-1:0] zf);
    logic [TH_BITS+TH_FRAC_BITS:0] zr;
    zr = {1'b0, zf} + (TH_BITS+TH_FRAC_BITS+1)'(1 << (TH_FRAC_BITS - 1));
    zround = zr[TH_BITS+TH_FRAC_BITS] ? TH_BITS'(TH_MAX) : zr[TH_BITS+TH_FRAC_BITS-1:TH_FRAC_BITS];
  endfunction
  always_ff @(posedge ckw or negedge rst_i_n) begin
    if (!rst_i_n) begin
      latch_phase <= '0;
      for (int s = 0; s < N_SL; s++) begin
        zero_f[s] <= (TH_BITS+TH_FRAC_BITS)'(TH_ZERO << TH_FRAC_BITS);
        zero_n[s] <= TH_BITS'(TH_ZERO);
        zero[s]   <= TH_BITS'(TH_ZERO);
      end
    end else begin
      if (cal_latch) latch_phase <= cal_phase;
      for (int k = 0; k < CAL_ENGINES; k++)
        if (wvalid[k]) begin
          zero_f[cal_sl(latch_phase, k)] <= wzf[k];
          zero_n[cal_sl(latch_phase, k)] <= zround(wzf[k]);
        end
      for (int s = 0; s < N_SL; s++) zero[s] <= zero_n[s];
    end
  end

  // ---- signal detect, lock detect ----
  lavrel_sigdet u_sig (.clk(ckw), .rst_n(rst_i_n), .clear(sig_clear), .er(er), .sig(sig));

  logic up, dn;
  lavrel_bbpd u_pd (.clk(ckw), .rst_n(rst_i_n), .em(em), .el(el), .om(om), .ol(ol), .ee(ee), .oe(oe),
                    .up(up), .dn(dn));

  lavrel_lockdet u_lock (.clk(ckw), .rst_n(rst_i_n), .clear(lock_clear), .up(up), .dn(dn), .locked(locked));

  // ---- loop filter and the PI pins ----
  // f_clear: the sequencer in IDLE (every training passes through it, a retrain after a loss in traffic
  // too): the loop starts each training from no frequency offset
  lavrel_loopfilter u_lf (.clk(ckw), .rst_n(rst_i_n), .run(cdr_run && cdr_en), .up(up), .dn(dn),
                          .f_clear(state_i == ST_IDLE), .force_en(force_pi), .force_code(force_pi_code),
                          .acc(acc), .freq(freq));

  logic [PI_BITS-1:0] dcode_n, ecode_n, dcode, ecode;
  assign dcode_n = acc[ACC_BITS-1 -: PI_BITS];
  assign ecode_n = dcode_n + PI_BITS'(EDGE_OFFSET);
  logic d_si, d_sq, e_si, e_sq;
  logic [5:0] d_wi, d_wq, e_wi, e_wq;
  lavrel_pi_rom #(.TABLE(PI_TABLE)) u_rom_d (.code(dcode_n), .si(d_si), .sq(d_sq), .wi(d_wi), .wq(d_wq));
  lavrel_pi_rom #(.TABLE(PI_TABLE)) u_rom_e (.code(ecode_n), .si(e_si), .sq(e_sq), .wi(e_wi), .wq(e_wq));

  always_ff @(posedge ckw or negedge rst_i_n) begin
    if (!rst_i_n) begin
      dsi <= 1'b0; dsq <= 1'b0; dwi <= 6'd63; dwq <= 6'd0;      // code 0: I alone (table row 0)
      esi <= 1'b0; esq <= 1'b0; ewi <= 6'd0;  ewq <= 6'd63;     // code 16: Q alone (table row 16)
      dcode <= '0; ecode <= PI_BITS'(EDGE_OFFSET);
    end else begin
      dsi <= d_si; dsq <= d_sq; dwi <= d_wi; dwq <= d_wq;
      esi <= e_si; esq <= e_sq; ewi <= e_wi; ewq <= e_wq;
      dcode <= dcode_n; ecode <= ecode_n;
    end
  end

  // ---- threshold adaptation ----
  logic lv_update;
  logic [TH_BITS-1:0] th_er_lv;
  lavrel_level_loop u_lv (.clk(ckw), .rst_n(rst_i_n), .mode(lv_mode), .init(lv_init),
                          .seed_outer(lv_seed_outer), .zero_er(zero[SL_ER]), .em(em), .el(el), .om(om), .ol(ol), .er(er),
                          .th_er(th_er_lv), .lvl_flat(lvl_flat), .sat(sat), .settled(settled),
                          .update(lv_update));

  localparam int RW = LV_BITS + TH_FRAC_BITS;      // relative thresholds, 1/8 codes
  logic [3*RW-1:0] rt_flat;
  logic signed [TH_FRAC_BITS+1:0] zcorr;          // registered: er's zero moves only at calibration
  always_ff @(posedge ckw or negedge rst_i_n) begin
    if (!rst_i_n) zcorr <= '0;
    else zcorr <= (TH_FRAC_BITS+2)'($signed({1'b0, zero[SL_ER], {TH_FRAC_BITS{1'b0}}}) - $signed({1'b0, zero_f[SL_ER]}));
  end
  lavrel_th_ctrl u_th (.clk(ckw), .rst_n(rst_i_n), .init(th_init), .run(th_run), .update(lv_update), .zcorr(zcorr),
                       .fine(th_fine), .slow(trained_i), .outer_known(th_outer_known), .lvl_flat(lvl_flat), .sat(sat), .rt_flat(rt_flat),
                       .at_target(at_target), .spacing_ok(spacing_ok));

  // a data slicer's code: its fractional zero plus a fractional relative threshold, rounded once
  function automatic logic [TH_BITS-1:0] rel_clamp(input logic signed [RW+2:0] a);
    if (a < 0) rel_clamp = '0;
    else if (a > TH_MAX) rel_clamp = TH_BITS'(TH_MAX);
    else rel_clamp = a[TH_BITS-1:0];
  endfunction

  // ---- threshold codes to the slice ----
  // the data slicers' codes in traffic, registered (one cycle: they move at most once a dwell)
  // (two stages: the sum, then its clamp; they move at most once a dwell)
  logic [TH_BITS-1:0] th_data [6];                  // e0 e1 e2 o0 o1 o2
  logic signed [RW+2:0] th_sum [6];
  logic [RW+2:0] zfr [6];                          // each data slicer's zero plus half a code
  logic [6:0] ts_lo [6];                            // low six bits of zero + 1/2 + target, and carry
  logic [RW-4:0] ts_h0 [6], ts_h1 [6];              // the upper bits for either carry
  function automatic int th_src(input int i);       // the slicer of data threshold i
    case (i)
      0: th_src = SL_E0; 1: th_src = SL_E1; 2: th_src = SL_E2;
      3: th_src = SL_O0; 4: th_src = SL_O1; default: th_src = SL_O2;
    endcase
  endfunction
  always_ff @(posedge ckw or negedge rst_i_n) begin
    if (!rst_i_n) begin
      for (int i = 0; i < 6; i++) begin
        th_data[i] <= TH_BITS'(TH_ZERO); th_sum[i] <= '0; ts_lo[i] <= '0; ts_h0[i] <= '0; ts_h1[i] <= '0;
        zfr[i] <= '0;
      end
    end else begin
      for (int i = 0; i < 6; i++) begin
        logic [RW+2:0] zx, rx, full;
        zfr[i] <= (RW+3)'(zero_f[th_src(i)]) + (RW+3)'(1 << (TH_FRAC_BITS - 1));   // the zero plus 1/2
        zx = zfr[i];
        rx = (RW+3)'($signed(rt_flat[(i % 3) * RW +: RW]));
        ts_lo[i] <= {1'b0, zx[5:0]} + {1'b0, rx[5:0]};
        ts_h0[i] <= zx[RW+2:6] + rx[RW+2:6];
        ts_h1[i] <= zx[RW+2:6] + rx[RW+2:6] + (RW-3)'(1);
        full = {ts_lo[i][6] ? ts_h1[i] : ts_h0[i], ts_lo[i][5:0]};
        th_sum[i]  <= $signed(full) >>> TH_FRAC_BITS;
        th_data[i] <= rel_clamp(th_sum[i]);
      end
    end
  end

  // the threshold multiplexer's mode, registered from the state (a cycle late: a state's first
  // word is blank for every slicer that it moves)
  logic m_idle, m_c1, m_c2, m_c3, m_fail;
  always_ff @(posedge ckw or negedge rst_i_n) begin
    if (!rst_i_n) begin
      m_idle <= 1'b1; m_c1 <= 1'b0; m_c2 <= 1'b0; m_c3 <= 1'b0; m_fail <= 1'b0;
    end else begin
      m_idle <= (state_i == ST_IDLE);
      m_c1   <= (state_i == ST_CAL_1) || (state_i == ST_AVG_1);
      m_c2   <= (state_i == ST_CAL_2) || (state_i == ST_AVG_2);
      m_c3   <= (state_i == ST_CAL_3) || (state_i == ST_AVG_3);
      m_fail <= (state_i == ST_FAIL);
    end
  end

  logic [TH_BITS-1:0] th_next [N_SL], th_q [N_SL];
  always_comb begin
    for (int s = 0; s < N_SL; s++) th_next[s] = zero[s];
    if (m_idle) begin
      for (int s = 0; s < N_SL; s++) th_next[s] = TH_BITS'(TH_ZERO);
    end else if (m_c1) begin
      th_next[SL_E0] = wcode[0]; th_next[SL_O0] = wcode[1]; th_next[SL_E1] = wcode[2];
      th_next[SL_E2] = TH_BITS'(CAL_HOLD_CODE);
      th_next[SL_O2] = TH_BITS'(CAL_HOLD_CODE);
    end else if (m_c2) begin
      th_next[SL_E2] = wcode[0]; th_next[SL_O2] = wcode[1]; th_next[SL_O1] = wcode[2];
      th_next[SL_E0] = TH_BITS'(CAL_HOLD_CODE);
      th_next[SL_O0] = TH_BITS'(CAL_HOLD_CODE);
    end else if (m_c3) begin
      th_next[SL_EE] = wcode[0]; th_next[SL_OE] = wcode[1]; th_next[SL_ER] = wcode[2];
    end else if (m_fail) begin
      for (int s = 0; s < N_SL; s++) th_next[s] = th_q[s];
    end else begin                          // WAIT, LOCK, ADAPT, TRAFFIC
      th_next[SL_E0] = th_data[0];
      th_next[SL_E1] = th_data[1];
      th_next[SL_E2] = th_data[2];
      th_next[SL_O0] = th_data[3];
      th_next[SL_O1] = th_data[4];
      th_next[SL_O2] = th_data[5];
      th_next[SL_ER] = th_er_lv;
    end
    if (force_th)
      for (int s = 0; s < N_SL; s++) th_next[s] = force_th_flat[TH_BITS*s +: TH_BITS];
  end

  always_ff @(posedge ckw or negedge rst_i_n) begin
    if (!rst_i_n) begin
      for (int s = 0; s < N_SL; s++) th_q[s] <= TH_BITS'(TH_ZERO);
      boost <= 2'(BOOST_DEFAULT);
    end else begin
      for (int s = 0; s < N_SL; s++) th_q[s] <= th_next[s];
      boost <= boost_reg;
    end
  end

  assign th_e0 = th_q[SL_E0]; assign th_e1 = th_q[SL_E1]; assign th_e2 = th_q[SL_E2];
  assign th_ee = th_q[SL_EE]; assign th_er = th_q[SL_ER]; assign th_o0 = th_q[SL_O0];
  assign th_o1 = th_q[SL_O1]; assign th_o2 = th_q[SL_O2]; assign th_oe = th_q[SL_OE];

  always_comb begin
    for (int s = 0; s < N_SL; s++) begin
      th_flat[TH_BITS*s +: TH_BITS]   = th_q[s];
      zero_flat[TH_BITS*s +: TH_BITS] = zero[s];
    end
  end

  // ---- the 156.25 MHz word ----
  lavrel_word12 u_w12 (.clk(ckw), .rst_n(rst_i_n), .em(em), .el(el), .om(om), .ol(ol), .ee(ee), .oe(oe),
                       .er(er), .data(word_data), .edge_bits(word_edge), .err(word_err),
                       .word_valid(word_valid));

  // ---- PRBS7 ----
  logic [63:0] prbs_bits;                 // serial order: bit 2k the msb of symbol k
  always_comb begin
    for (int j = 0; j < SB; j++) begin
      prbs_bits[4*j + 0] = em[j]; prbs_bits[4*j + 1] = el[j];
      prbs_bits[4*j + 2] = om[j]; prbs_bits[4*j + 3] = ol[j];
    end
  end
  logic prbs_run;
  assign prbs_run = prbs_en && trained_i;
  lavrel_prbs7_chk u_chk (.clk(ckw), .rst_n(rst_i_n), .en(prbs_run), .clear(prbs_clear || restart),
                          .bits(prbs_bits), .locked(prbs_locked), .errors(prbs_errors), .words(prbs_words));
  lavrel_prbs7_gen u_gen (.clk(ckw), .rst_n(rst_i_n), .en(prbs_en && !restart), .out(prbs_gen));

  // ---- supervision: loss of signal (WAIT to TRAFFIC, where the data thresholds apply) and loss of
  // lock (TRAFFIC); the sequencer acts on either in TRAFFIC only. Their run inputs are registered. ----
  logic los_run, lol_run;
  always_ff @(posedge ckw or negedge rst_i_n) begin
    if (!rst_i_n) begin
      los_run <= 1'b0; lol_run <= 1'b0;
    end else begin
      los_run <= (state_i >= ST_WAIT) && (state_i <= ST_TRAFFIC);
      lol_run <= (state_i == ST_TRAFFIC);
    end
  end
  lavrel_los u_los (.clk(ckw), .rst_n(rst_i_n), .run(los_run), .el(el), .ol(ol), .los(los));
  lavrel_lol u_lol (.clk(ckw), .rst_n(rst_i_n), .run(lol_run), .prbs_en(prbs_en), .prbs_locked(prbs_locked),
                    .vote(up || dn), .freq(freq), .lol(lol));
  assign link_status = {12'd0, lol, flag_lol, flag_los, los};
  assign link_events = {ev_lol, ev_los};

  // ---- status ----
  always_ff @(posedge ckw or negedge rst_i_n) begin
    if (!rst_i_n) begin
      state <= ST_IDLE; tx_ready <= 1'b0; trained <= 1'b0;
      flag_cal <= 1'b0; flag_lock <= 1'b0; flag_adapt <= 1'b0; link_lost <= 1'b0;
    end else begin
      state <= state_i; tx_ready <= tx_ready_i; trained <= trained_i;
      flag_cal <= flag_cal_i; flag_lock <= flag_lock_i; flag_adapt <= flag_adapt_i;
      link_lost <= flag_los || flag_lol;
    end
  end

  // STATUS[14]: an engine of the phase being walked is stuck at a range end; the reading is held
  // through FAIL (the walk's time-out), cleared by a restart or train_en low (registered: a cycle late)
  logic cal_stuck;
  always_ff @(posedge ckw or negedge rst_i_n) begin
    if (!rst_i_n)                   cal_stuck <= 1'b0;
    else if (restart || !train_en)  cal_stuck <= 1'b0;
    else if (state_i != ST_FAIL)    cal_stuck <= cal_walk && |wstuck;
  end
  assign status = {nosig, cal_stuck, sig, sat[3], sat[0], prbs_locked, flag_adapt_i, flag_lock_i, flag_cal_i,
                   trained_i, locked, tx_ready_i, state_i};

  // LINK and EVENTS (registers 0x0C, 0x0D): link_status and link_events from the supervision (above);
  // the register port's link_clear (a write to LINK or EVENTS) clears its flags and counters.

  lavrel_regs u_regs (
    .clk(ckw), .rst_n(rst_i_n), .reg_addr(reg_addr), .reg_wr(reg_wr), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata), .train_en(train_en), .cdr_en(cdr_en), .track_en(track_en), .prbs_en(prbs_en),
    .odd_lead(odd_lead), .force_pi(force_pi), .force_th(force_th), .boost(boost_reg), .restart(restart),
    .prbs_clear(prbs_clear), .link_clear(link_clear), .force_pi_code(force_pi_code), .force_th_flat(force_th_flat),
    .status(status), .pi_data(dcode), .pi_edge(ecode), .freq16(16'($signed(freq))),
    .prbs_errors(prbs_errors), .prbs_words(prbs_words), .lvl_flat(lvl_flat), .train_words(train_words),
    .link_status(link_status), .link_events(link_events),
    .th_flat(th_flat), .zero_flat(zero_flat));

`ifndef SYNTHESIS
`ifndef __ICARUS__
  // ---- Properties (concurrent assertions, simulation only) ----
  // Run by Verilator 5 with --assert: benches/model_sim.py builds every bench of the model with the
  // logic that way (signoff's benches logic, model and drift, in make test), and tb/logic/run_logic.py
  // builds tb/logic/tb_loop.sv that way for its Verilator cases (make logic). Icarus 13, which runs the
  // other benches of tb/logic, has no concurrent assertions ("sorry: concurrent_assertion_item not
  // supported"), so they are left out of its compile. tests/test_logic_props.py plants a bug for each
  // (tests/faults/logic_prop_*.patch, on a copy) and sees the property fire.

  // the PI pins decoded back to a code through the table (tables/pi_codes.hex: 64 distinct rows), not
  // through the codes kept inside; bit 6 set: the pins are no row of the table
  logic [15:0] pa_tab [0:PI_CODES-1];
  initial $readmemh(PI_TABLE, pa_tab);
  function automatic logic [6:0] pa_decode(input logic si_, input logic sq_, input logic [5:0] wi_,
                                           input logic [5:0] wq_);
    pa_decode = 7'h40;
    for (int c = 0; c < PI_CODES; c++)
      if (pa_tab[c][13:0] == {si_, sq_, wi_, wq_}) pa_decode = 7'(c);
  endfunction
  function automatic int pa_dist(input logic [5:0] a, input logic [5:0] b);   // codes apart, mod 64
    logic [5:0] d;
    d = a - b;
    pa_dist = (d > 6'd32) ? 64 - int'(d) : int'(d);
  endfunction
  logic [6:0] pa_d, pa_e;                  // the data and edge PI pins, decoded
  always_comb begin
    pa_d = pa_decode(dsi, dsq, dwi, dwq);
    pa_e = pa_decode(esi, esq, ewi, ewq);
  end

  // the threshold pins' history: pa_th[k] holds, at a sampling edge t, the pins as they stood after
  // edge t - 1 - k (slicer s at [TH_BITS s +: TH_BITS], the order of lavrel_pkg); pa_frc[k] force_th
  localparam int PA_H = TH_SLICE_WORDS + 2;
  logic [N_SL*TH_BITS-1:0] pa_pins, pa_th [1:PA_H];
  logic                    pa_frc [1:PA_H];
  assign pa_pins = {th_oe, th_o2, th_o1, th_o0, th_er, th_ee, th_e2, th_e1, th_e0};
  always_ff @(posedge ckw) begin
    pa_th[1] <= pa_pins;
    pa_frc[1] <= force_th;
    for (int k = 2; k <= PA_H; k++) begin pa_th[k] <= pa_th[k-1]; pa_frc[k] <= pa_frc[k-1]; end
  end
  // A word taken from q at edge n is decided wholly with one code of slicer s when s's pins did not
  // change at edges n - TH_SLICE_WORDS + 1 .. n - 1 (a change at edge c shows in every decision of the
  // word taken at c + TH_SLICE_WORDS, and may show in part in the words before it).
  // pa_cal_held: the word on the capture outputs (taken at n = t - 1): pins after t-2 .. t-1-TH_SLICE_WORDS.
  // pa_roam_held: the word the level loop measures at t (u_lv.meas_0 with er_0: taken at n = t - 2).
  logic pa_cal_held, pa_roam_held, pa_forced;
  always_comb begin
    pa_cal_held = 1'b1;
    pa_roam_held = 1'b1;
    pa_forced = force_th;
    for (int k = 1; k <= PA_H; k++) pa_forced = pa_forced || pa_frc[k];
    for (int k = 2; k <= TH_SLICE_WORDS; k++) pa_cal_held = pa_cal_held && (pa_th[k] == pa_th[1]);
    for (int k = 3; k <= TH_SLICE_WORDS + 1; k++)
      pa_roam_held = pa_roam_held && (pa_th[k][TH_BITS*SL_ER +: TH_BITS] == pa_th[2][TH_BITS*SL_ER +: TH_BITS]);
  end
  logic pa_cal_meas;                         // the word on the capture outputs is measured by the engines
  assign pa_cal_meas = cal_walk && cal_meas;

  // The data PI pins are a row of the table, and so are the edge PI pins.
  a_pi_pins_in_table: assert property (@(posedge ckw) disable iff (!rst_i_n) !pa_d[6] && !pa_e[6])
    else $error("lavrel_logic: PI pins data %b %b %0d %0d, edge %b %b %0d %0d: not rows of the table",
                dsi, dsq, dwi, dwq, esi, esq, ewi, ewq);
  // The edge PI pins are the table's row at data code + EDGE_OFFSET (both decoded from the pins).
  a_edge_pins: assert property (@(posedge ckw) disable iff (!rst_i_n)
      pa_e[5:0] == pa_d[5:0] + PI_BITS'(EDGE_OFFSET))
    else $error("lavrel_logic: edge PI pins decode to code %0d, data PI pins to %0d (not + %0d)",
                pa_e[5:0], pa_d[5:0], EDGE_OFFSET);
  // The data PI code at the pins steps at most PI_STEP_MAX codes a word (K_P and the saturated f),
  // unless the code is forced (force_pi in the last three words: the forced code's path to the pins).
  a_pi_step: assert property (@(posedge ckw) disable iff (!rst_i_n)
      !(force_pi || $past(force_pi, 1) || $past(force_pi, 2) || $past(force_pi, 3)) |->
        pa_dist(pa_d[5:0], $past(pa_d[5:0])) <= PI_STEP_MAX)
    else $error("lavrel_logic: data PI code stepped from %0d to %0d in one word (at most %0d)",
                $past(pa_d[5:0]), pa_d[5:0], PI_STEP_MAX);
  // Offset calibration: during a measured word every threshold pin held still over the words that reach
  // it (the walked slicers, their partners, and the rest), unless forced.
  a_cal_th_still: assert property (@(posedge ckw) disable iff (!rst_i_n)
      pa_cal_meas && !pa_forced |-> pa_cal_held)
    else $error("lavrel_logic: a threshold pin moved within %0d words before a measured calibration word",
                TH_SLICE_WORDS);
  // ... and the partner of a walked outer slicer sat at CAL_HOLD_CODE (lsb = t0 or t2 alone).
  a_cal_partner: assert property (@(posedge ckw) disable iff (!rst_i_n)
      pa_cal_meas && !pa_forced && cal_phase != 2'd2 |->
        (cal_phase == 2'd0 ?
           (pa_th[1][TH_BITS*SL_E2 +: TH_BITS] == TH_BITS'(CAL_HOLD_CODE) &&
            pa_th[1][TH_BITS*SL_O2 +: TH_BITS] == TH_BITS'(CAL_HOLD_CODE)) :
           (pa_th[1][TH_BITS*SL_E0 +: TH_BITS] == TH_BITS'(CAL_HOLD_CODE) &&
            pa_th[1][TH_BITS*SL_O0 +: TH_BITS] == TH_BITS'(CAL_HOLD_CODE))))
    else $error("lavrel_logic: the partner of a walked outer slicer not at code %0d (phase %0d)",
                CAL_HOLD_CODE, cal_phase);
  // Level loop: during a word it measures, the error slicer's pins held still over the words that reach
  // it, unless forced.
  a_roam_th_still: assert property (@(posedge ckw) disable iff (!rst_i_n)
      u_lv.meas_0 && !pa_forced |-> pa_roam_held)
    else $error("lavrel_logic: the error slicer's pins moved within %0d words before a word the level loop measures",
                TH_SLICE_WORDS);
`endif
`endif
endmodule
