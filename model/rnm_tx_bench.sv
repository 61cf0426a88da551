// rnm_tx_bench: the bench transmitter of the Lavrel slice, as the model's line.
// PRBS7 (x^7 + x^6 + 1 from all ones), two bits a symbol (bit 2k msb, 2k+1 lsb), Gray PAM4 levels
// -3, -1, +1, +3; 800 mVppd into 100 ohm (1.6 Vppd open circuit, TX_MV_PER_LEVEL). Its 50 ohm, 200 fF
// and 20 ps (10-90 %) edges are in the front end's response (rnm_frontend: the AC block simulation
// includes them and the ramp is folded into the step response), so the line carries only the boundaries.
// Equations, for the boundary k between symbols k-1 and k:
//     UI_tx       = UI / (1 + ppm 1e-6)                           (frequency offset)
//     t_b(k)      = t_first + (k - 1/2) UI_tx                     (nominal boundary)
//     tau_det(k)  = t_b(k) + (A_sj / 2) UI sin(2 pi f_sj (t_b(k) - t_sj0))   (sinusoidal jitter, A_sj in UIpp)
//     tau(k)      = tau_det(k) + rj_ps N(0, 1)                    (random jitter, seeded Gaussian)
//     a(k)        = swing x level(k), or 0 while quiet             (line level in units of A/3)
// level(k) is the PRBS7 symbol (or the +tx_levels file's), or const_level in every symbol while
// const_level is not 0 (a dead link: -3, -1, +1 or +3 in place of data). Without +tx_levels the PRBS7
// generator steps in every symbol, quiet or constant ones too: data after such a stretch go on from
// wherever the generator is.
// A new SJ amplitude or frequency is taken at the next upward zero crossing of the sine (phase continuous).
// Each boundary whose level changes is announced TX_LOOKAHEAD_PS before t_b(k): line_ev toggles with
// line_a (level after it, line_level its PAM4 level), line_tau_ps and line_tau_det_ps (tau and tau_det).
// While stress_on is high and +tx_stress gave a file, level(k) is that file's next level in place of
// PRBS7 or +tx_levels (the file repeated; the PRBS7 generator does not step): traffic of other data
// than the training's, switched on by the bench at a word boundary (tb_model's +stress).
// Plusargs: +seed=N (random jitter), +t_first_ps=X (centre of symbol 0, default 1000),
//           +tx_levels=FILE (levels -3..3 sent in turn instead of PRBS7, repeated; for waveforms),
//           +tx_stress=FILE (levels -3, -1, 1, 3 sent in turn while stress_on is high, repeated).
`timescale 1ps / 1fs
`default_nettype none
// Lint: the model is event driven in real time: blocking assignments in its edge-triggered
// processes are meant (each sample and decision is computed at its instant), and its delays are real.
/* verilator lint_off BLKSEQ */
/* verilator lint_off ZERODLY */
/* verilator lint_off SYNCASYNCNET */

module rnm_tx_bench
  import lavrel_model_pkg::*;
(
  input  wire logic quiet,        // 1: the line rests at its common mode (cold start)
  input  int   const_level,       // 0: data; -3, -1, +1, +3: that level in place of data (dead link)
  input  wire logic stress_on,    // 1: the +tx_stress file's levels in place of data
  input  real  ppm,               // frequency offset of the transmitter, read at time 0
  input  real  rj_ps,             // random jitter, rms
  input  real  sj_uipp,           // sinusoidal jitter amplitude, UI peak to peak
  input  real  sj_freq_hz,        // sinusoidal jitter frequency
  input  real  swing,             // level scale (1.0 = 800 mVppd into 100 ohm)
  output logic line_ev,
  output real  line_a,
  output int   line_level,        // the symbol's PAM4 level -3..3 (0 while quiet), for the margin monitor
  output real  line_tau_ps,
  output real  line_tau_det_ps,
  output real  sj_uipp_now,       // amplitude in use (changes at a zero crossing)
  output longint unsigned symbols // boundaries announced so far
);
  real ui_tx, t_first;
  real sj_a, sj_f, sj_t0;          // amplitude, frequency, start of the sine in use
  longint unsigned seed, rng;

  // a standard normal draw from this block's own stream (its state steps twice)
  function automatic real gauss();
    rng = rng + 2 * RNG_GAMMA;
    return rng_gauss2(rng - RNG_GAMMA, rng);
  endfunction
  int  lv_file [$];
  int  lv_stress [$];
  logic [6:0] prbs;

  function automatic real sj_theta(input real t);
    if (sj_a == 0.0 || sj_f == 0.0) return 0.0;
    return 0.5 * sj_a * UI_PS * $sin(6.283185307179586 * sj_f * 1e-12 * (t - sj_t0));
  endfunction

  initial begin : transmit
    longint unsigned k;
    real t_b, t_emit, tau_det, tau, a, a_prev, ph_prev, ph;
    int lvl, fd, x, n_file, i_file, n_stress, i_stress;
    string f, fs;
    bit msb, lsb;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("t_first_ps=%f", t_first)) t_first = 1000.0;
    if ($value$plusargs("tx_levels=%s", f)) begin
      fd = $fopen(f, "r");
      a_tx_file: assert (fd != 0) else $fatal(1, "rnm_tx_bench: cannot open %s", f);
      while ($fscanf(fd, "%d", x) == 1) begin
        a_tx_level: assert (x == -3 || x == -1 || x == 1 || x == 3 || x == 0)
          else $fatal(1, "rnm_tx_bench: level %0d in %s", x, f);
        lv_file.push_back(x);
      end
      $fclose(fd);
      a_tx_levels: assert (lv_file.size() > 0) else $fatal(1, "rnm_tx_bench: no levels in %s", f);
    end
    if ($value$plusargs("tx_stress=%s", fs)) begin
      fd = $fopen(fs, "r");
      a_tx_stress_file: assert (fd != 0) else $fatal(1, "rnm_tx_bench: cannot open %s", fs);
      while ($fscanf(fd, "%d", x) == 1) begin
        a_tx_stress_level: assert (x == -3 || x == -1 || x == 1 || x == 3)
          else $fatal(1, "rnm_tx_bench: level %0d in %s", x, fs);
        lv_stress.push_back(x);
      end
      $fclose(fd);
      a_tx_stress_levels: assert (lv_stress.size() > 0) else $fatal(1, "rnm_tx_bench: no levels in %s", fs);
    end
    n_file = lv_file.size();
    i_file = 0;
    n_stress = lv_stress.size();
    i_stress = 0;
    rng = seed ^ 64'h5458_0000_0000_0001;  // the transmitter's own stream
    prbs = 7'h7f;
    line_ev = 0;
    line_a = 0.0;
    line_level = 0;
    line_tau_ps = 0.0;
    line_tau_det_ps = 0.0;
    symbols = 0;
    sj_a = 0.0; sj_f = 0.0; sj_t0 = 0.0;
    sj_uipp_now = 0.0;
    #0.001;                         // the bench sets ppm and the jitter at time 0
    ui_tx = UI_PS / (1.0 + ppm * 1e-6);
    a_tx_ppm: assert (ppm > -1000.0 && ppm < 1000.0) else $fatal(1, "rnm_tx_bench: %f ppm", ppm);
    a_tx_first: assert (t_first >= UI_PS) else $fatal(1, "rnm_tx_bench: t_first %f ps < 1 UI", t_first);
    a_prev = 0.0;
    ph_prev = 0.0;
    for (k = 0; ; k++) begin
      t_b = t_first + (real'(k) - 0.5) * ui_tx;
      // announcements before t = 0 go out 1 fs apart, so that each is seen as an event of its own
      t_emit = t_b - TX_LOOKAHEAD_PS;
      if (t_emit <= $realtime) t_emit = $realtime + 0.001;
      #(t_emit - $realtime);
      // sinusoidal jitter: a new amplitude or frequency starts at an upward zero crossing
      if (sj_uipp != sj_a || sj_freq_hz != sj_f) begin
        if (sj_a == 0.0 || sj_f == 0.0) begin
          sj_a = sj_uipp; sj_f = sj_freq_hz; sj_t0 = t_b;
        end else begin
          ph = sj_f * 1e-12 * (t_b - sj_t0);               // cycles of the sine in use
          if ($floor(ph) != $floor(ph_prev)) begin
            sj_t0 = sj_t0 + $floor(ph) / (sj_f * 1e-12);    // the crossing itself
            sj_a = sj_uipp; sj_f = sj_freq_hz;
          end
        end
        sj_uipp_now = sj_a;
      end
      ph_prev = (sj_f == 0.0) ? 0.0 : sj_f * 1e-12 * (t_b - sj_t0);
      tau_det = t_b + sj_theta(t_b);
      a_tx_lookahead: assert (tau_det > t_b - TX_LOOKAHEAD_PS + UI_PS)
        else $error("rnm_tx_bench: %.2f UIpp of SJ moves an edge past its announcement", sj_a);
      tau = tau_det + (rj_ps > 0.0 ? rj_ps * gauss() : 0.0);
      // the symbol's level
      if (stress_on && n_stress > 0) begin
        lvl = lv_stress[i_stress];
        i_stress = (i_stress + 1) % n_stress;
      end else if (n_file > 0) begin
        lvl = lv_file[i_file];
        i_file = (i_file + 1) % n_file;
      end else begin
        prbs = prbs7_next(prbs);
        msb = prbs[0];
        prbs = prbs7_next(prbs);
        lsb = prbs[0];
        lvl = gray_level(msb, lsb);
      end
      if (const_level != 0) begin
        a_tx_const: assert (const_level == -3 || const_level == -1 || const_level == 1 || const_level == 3)
          else $fatal(1, "rnm_tx_bench: constant level %0d is no PAM4 level", const_level);
        lvl = const_level;
      end
      a = quiet ? 0.0 : swing * real'(lvl);
      if (a != a_prev) begin
        line_a = a;
        line_level = quiet ? 0 : lvl;
        line_tau_ps = tau;
        line_tau_det_ps = tau_det;
        line_ev = ~line_ev;
      end
      a_prev = a;
      symbols = k + 1;
    end
  end
endmodule
