// rnm_margin_monitor: estimated and counted bit errors of the data decisions (model only; no silicon).
// At each data decision (captured at the edge after its sample) it takes the front end's jitter-free,
// noise-free sample v of the symbol, the level L that was sent in it, and the thresholds of its phase;
// with m_lo = v - thr(below L) and m_hi = thr(above L) - v (outer levels have one of them), and
//     sigma^2 = noise_fe^2 + noise_slicer^2 + sigma_rj^2        (Gaussian noise and random jitter),
// the expected bit errors of the decision are Q(m_lo / sigma) + Q(m_hi / sigma): Gray coding makes each
// step to a neighbouring level one bit error. est_bit_errors sums them, bits counts two a decision;
// their ratio is the estimated bit error rate at the sampling margins met in the run. bit_errors counts
// the decisions actually made (noise and jitter drawn) against the level sent. q_min is the smallest
// margin over sigma met. lvl_mean_mv gives, per phase (0 even, 1 odd) and level (-3, -1, +1, +3), the
// mean jitter-free sample: the level midpoints at the sampling instants, for threshold checks.
// Everything is cleared while clear is high and counts only while estimate is high and the line is on.
`timescale 1ps / 1fs
`default_nettype none
// Lint: the model is event driven in real time: blocking assignments in its edge-triggered
// processes are meant (each sample and decision is computed at its instant), and its delays are real.
/* verilator lint_off BLKSEQ */
/* verilator lint_off ZERODLY */
/* verilator lint_off SYNCASYNCNET */

module rnm_margin_monitor
  import lavrel_model_pkg::*;
(
  input  wire logic ckd,
  input  wire logic estimate,
  input  wire logic clear,
  input  real       vdet_ed,
  input  real       vdet_od,
  input  real       srj_ed,
  input  real       srj_od,
  input  int        lvl_ed,
  input  int        lvl_od,
  input  real       thr_e0, thr_e1, thr_e2,
  input  real       thr_o0, thr_o1, thr_o2,
  input  real       noise_fe,
  input  real       noise_sl,
  input  wire logic e_t0, e_t1, e_t2,
  input  wire logic o_t0, o_t1, o_t2,
  output real       est_bit_errors,
  output longint    bits,
  output longint    bit_errors,
  output real       q_min,
  output real       lvl_mean_mv [2][4]
);
  real    lvl_sum [2][4];
  longint lvl_n [2][4];

  task automatic reset_counts();
    est_bit_errors = 0.0;
    bits = 0;
    bit_errors = 0;
    q_min = 1e9;
    for (int p = 0; p < 2; p++)
      for (int i = 0; i < 4; i++) begin
        lvl_sum[p][i] = 0.0; lvl_n[p][i] = 0; lvl_mean_mv[p][i] = 0.0;
      end
  endtask

  initial reset_counts();

  function automatic int level_index(input int l);
    return (l + 3) / 2;            // -3, -1, 1, 3 -> 0..3
  endfunction

  // one decision: phase p, jitter-free sample v, its spread srj, level sent l, thresholds, decisions
  /* verilator lint_off UNUSEDSIGNAL */   // p: 0 or 1
  task automatic decide(input int p, input real v, input real srj, input int l,
                        input real t0, input real t1, input real t2, input logic d0, input logic d1, input logic d2);
    real sig, m_lo, m_hi, pe;
    int li, got, sent_g, got_g, diff;
    real thr [3];
    if (l == 0) return;            // quiet line: nothing was sent
    a_mon_level: assert (l == -3 || l == -1 || l == 1 || l == 3) else $error("rnm_margin_monitor: level %0d", l);
    thr[0] = t0; thr[1] = t1; thr[2] = t2;
    sig = $sqrt(noise_fe * noise_fe + noise_sl * noise_sl + srj * srj);
    li = level_index(l);
    pe = 0.0;
    if (li > 0) begin
      m_lo = v - thr[li - 1];
      if (sig > 0.0) begin pe = pe + q_func(m_lo / sig); if (m_lo / sig < q_min) q_min = m_lo / sig; end
      else pe = pe + (m_lo > 0.0 ? 0.0 : 1.0);
    end
    if (li < 3) begin
      m_hi = thr[li] - v;
      if (sig > 0.0) begin pe = pe + q_func(m_hi / sig); if (m_hi / sig < q_min) q_min = m_hi / sig; end
      else pe = pe + (m_hi > 0.0 ? 0.0 : 1.0);
    end
    est_bit_errors = est_bit_errors + pe;
    bits = bits + 2;
    // the decision made: the number of slicers above threshold gives the level
    got = 2 * (int'(d0) + int'(d1) + int'(d2)) - 3;
    sent_g = (li == 0) ? 0 : (li == 1) ? 1 : (li == 2) ? 3 : 2;     // Gray (msb lsb) of the level
    li = level_index(got);
    got_g = (li == 0) ? 0 : (li == 1) ? 1 : (li == 2) ? 3 : 2;
    diff = sent_g ^ got_g;
    bit_errors = bit_errors + longint'(diff[0]) + longint'(diff[1]);
    li = level_index(l);
    lvl_sum[p][li] = lvl_sum[p][li] + v;
    lvl_n[p][li] = lvl_n[p][li] + 1;
    lvl_mean_mv[p][li] = lvl_sum[p][li] / real'(lvl_n[p][li]);
  endtask
  /* verilator lint_on UNUSEDSIGNAL */

  // even decisions are captured at ckd falling, odd ones at ckd rising (as rnm_demux does)
  always @(negedge ckd) begin
    if (clear) reset_counts();
    else if (estimate) decide(0, vdet_ed, srj_ed, lvl_ed, thr_e0, thr_e1, thr_e2, e_t0, e_t1, e_t2);
  end
  always @(posedge ckd) begin
    if (!clear && estimate) decide(1, vdet_od, srj_od, lvl_od, thr_o0, thr_o1, thr_o2, o_t0, o_t1, o_t2);
  end
endmodule
