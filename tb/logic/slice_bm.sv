// slice_bm: a behavioural stand-in of the Lavrel slice for the logic's own unit benches (not the
// project's real-number model, which is in model/). It reads like the slice's pins: q[111:0] on ckw,
// the PI code pins and the nine threshold codes, and computes from them:
//   - the bench transmitter: PRBS7 Gray-coded PAM4 (x^7 + x^6 + 1 from all ones, symbol k = bits 2k, 2k+1),
//     levels +-A and +-A/3, a straight ramp between symbol centres (a triangular pulse of 2 UI: no ISI at
//     the centres, every symmetric crossing at mid-UI), a frequency offset (ppm), sinusoidal jitter, and
//     quiet (0 V) until it is told to start; once started, quiet again while tx_quiet is high (the
//     line at 0 V, its noise kept), or a constant level (tx_const = -3, -1, +1 or +3: that level's
//     voltage, in place of data) while tx_const is not 0;
//   - sampling: even data at the data PI's phase, odd 100 ps later, each edge slicer at the edge PI's
//     phase; the phase is decoded from the pins by atan2 of the signed weights (independent of the RTL's
//     table decode) and unwrapped, as the slice's word clock divided from the data PI's clock follows
//     it; random jitter and input noise from a seeded generator;
//   - nine slicers: decide x > (code - 64) LSB_s + offset_s;
//   - demultiplexing: a word of 16 samples a stream, given on q 0.3 ns after the ckw edge that follows
//     the word (one word of latency).
// Times in ps, voltages in mV.
`timescale 1ps/1ps
`default_nettype none

module slice_bm #(
  parameter int SEED = 1
) (
  input  logic         ckw,
  input  logic         tx_on,            // the transmitter sends from the next word on
  input  logic         tx_quiet,         // the line quiet (0 V) while high
  input  int           tx_const,         // 0: data; -3, -1, +1, +3: that level, constant
  input  real          amp_mv,           // outer level A at the slicers, mV
  input  real          ppm,              // transmitter frequency offset
  input  real          sj_pp_ui,         // sinusoidal jitter, UI peak to peak
  input  real          sj_mhz,           // its frequency
  input  real          rj_ps,            // random jitter, rms
  input  real          noise_mv,         // input noise, rms
  input  real          lsb_mv [9],       // each slicer's LSB
  input  real          off_mv [9],       // each slicer's offset (threshold shift)
  input  logic         dsi, dsq, input logic [5:0] dwi, dwq,
  input  logic         esi, esq, input logic [5:0] ewi, ewq,
  input  logic [6:0]   th [9],           // codes: e0 e1 e2 ee er o0 o1 o2 oe
  output logic [111:0] q,
  input  logic         meas_clear,       // restart the level statistics below
  output real          level_mean_mv [4],  // mean input at the even data samples, per level sent
  output real          data_phase_ps,    // phase decoded from the pins (for the bench's checks)
  output real          tx_t0_ps          // time of the transmitter's symbol 0
);
  localparam real UI = 100.0;
  localparam real TW = 3200.0;
  localparam real PI = 3.14159265358979;

  int   lev [127];
  real  lsum [4];
  int   lcount [4];
  logic stat_on;
  int   seed_i;
  logic started;

  initial begin
    logic [6:0] s;
    logic b0, b1;
    s = 7'h7f;
    for (int k = 0; k < 127; k++) begin
      b0 = s[6] ^ s[5]; s = {s[5:0], b0};
      b1 = s[6] ^ s[5]; s = {s[5:0], b1};
      // Gray: 00 -3, 01 -1, 11 +1, 10 +3
      lev[k] = (b0 == 0) ? ((b1 == 0) ? -3 : -1) : ((b1 == 1) ? 1 : 3);
    end
    seed_i = SEED;
    started = 1'b0;
    stat_on = 1'b0;
    for (int i = 0; i < 4; i++) begin lsum[i] = 0.0; lcount[i] = 0; end
    tx_t0_ps = 1.0e18;
    q = '0;
  end

  function automatic real gauss();
    real u1, u2;
    u1 = ($urandom(seed_i) % 1000000 + 1) / 1000001.0;
    seed_i = seed_i + 1;
    u2 = ($urandom(seed_i) % 1000000) / 1000000.0;
    seed_i = seed_i + 1;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  function automatic real pin_phase(input logic si, sq, input logic [5:0] wi, wq);
    real c, s, a;
    c = si ? -real'(wi) : real'(wi);
    s = sq ? -real'(wq) : real'(wq);
    a = $atan2(s, c);
    if (a < 0) a = a + 2.0 * PI;
    return a / (2.0 * PI) * 200.0;          // ps of the 5 GHz period
  endfunction

  // line voltage at time t (transmitter time axis)
  function automatic real line(input real t);
    real u, fr;
    longint k;
    int a0, a1;
    if (!started || t < tx_t0_ps - UI || tx_quiet) return 0.0;
    if (tx_const != 0) return amp_mv / 3.0 * tx_const;
    u = (t - tx_t0_ps) / (UI * (1.0 + ppm * 1.0e-6));
    k = longint'($floor(u));
    fr = u - $floor(u);
    a0 = (k < 0) ? 0 : lev[int'(k % 127)];
    a1 = (k + 1 < 0) ? 0 : lev[int'((k + 1) % 127)];
    return amp_mv / 3.0 * ((1.0 - fr) * a0 + fr * a1);
  endfunction

  // the level sent at time t (the symbol whose centre is nearest)
  function automatic int level_at(input real t);
    real u;
    longint k;
    u = (t - tx_t0_ps) / (UI * (1.0 + ppm * 1.0e-6));
    k = longint'($floor(u + 0.5));
    return (k < 0) ? 0 : lev[int'(k % 127)];
  endfunction


  function automatic logic decide(input int s, input real t);
    real x, thr;
    int a;
    x = line(t + rj_ps * gauss() + sj_pp_ui * UI / 2.0 * $sin(2.0 * PI * sj_mhz * 1.0e-6 * t)) +
        noise_mv * gauss();
    thr = (real'(th[s]) - 64.0) * lsb_mv[s] + off_mv[s];
    if (s == 1 && stat_on && started && t > tx_t0_ps + UI) begin   // once per even data sample
      a = level_at(t);
      lsum[(a + 3) / 2] += x;
      lcount[(a + 3) / 2] += 1;
    end
    return x > thr;
  endfunction

  always @(posedge ckw) begin
    if (meas_clear) begin
      for (int i = 0; i < 4; i++) begin lsum[i] = 0.0; lcount[i] = 0; end
      stat_on = 1'b1;
    end
    for (int i = 0; i < 4; i++) level_mean_mv[i] = (lcount[i] > 0) ? lsum[i] / lcount[i] : 0.0;
  end

  function automatic real unwrap(input real p, input real last);
    real u;
    u = p + 200.0 * $floor((last - p) / 200.0 + 0.5);
    return u;
  endfunction

  logic [111:0] word;
  real t_w, pd, pe;
  real pd_last = 0.0, pe_last = 50.0;
  int  w;
  initial w = 0;

  always @(posedge ckw) begin
    t_w = $realtime;
    if (tx_on && !started) begin
      started = 1'b1;
      tx_t0_ps = t_w + 2.0 * TW + 37.0;     // first symbol a little later, at an arbitrary phase
    end
    // present the word sampled during the previous word interval
    #300 q = word;
    // sample this interval's word with the pins as they are now
    // the slice's word clock is divided from the data PI's clock, so a PI that rotates through a
    // whole period moves the word by that period, not back: the phases are unwrapped
    pd = unwrap(pin_phase(dsi, dsq, dwi, dwq), pd_last);
    pe = unwrap(pin_phase(esi, esq, ewi, ewq), pe_last);
    pd_last = pd;
    pe_last = pe;
    data_phase_ps = pd;
    for (int j = 0; j < 16; j++) begin
      real te, to, tee, toe;
      te  = t_w + j * 200.0 + pd;
      to  = te + 100.0;
      tee = t_w + j * 200.0 + pe;
      toe = tee + 100.0;
      word[0*16 + j] = decide(1, te);                                 // even msb = t1
      word[1*16 + j] = decide(0, te) ^ decide(2, te);                 // even lsb = t0 xor t2
      word[2*16 + j] = decide(6, to);
      word[3*16 + j] = decide(5, to) ^ decide(7, to);
      word[4*16 + j] = decide(3, tee);
      word[5*16 + j] = decide(8, toe);
      word[6*16 + j] = decide(4, te);
    end
    w = w + 1;
  end
endmodule
