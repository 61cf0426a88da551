// rnm_slicer: one CML slicer with its 7-bit threshold DAC, referred to the slicer input.
// Equations:
//     thr = (code - 64 + u / 2) lsb + offset_nom + offset_sigma x N_i(0, 1)        [mV, differential]
//     u: the tdac's fixed offset units (tdac_offset_units: er +52, e2 and o2 +48, e0 and o0 -48, else 0)
//     d   = (v_in + n > thr),   n ~ N(0, noise) drawn fresh at each sampling edge
// v_in is the front end's sample held at this slicer's clock edge (rnm_frontend), so the decision is
// the one at the sampling instant; d changes with it and is captured by the demultiplexer half a clock
// period later, as the slave latch holds it. lsb, offset_nom and noise come from block simulations
// (slicer and tdac threshold against code, DC; slicer .noise), and may move with temperature and
// supplies (sets of rnm_env); offset_sigma is the per-slicer mismatch, drawn once from the seed and
// the slicer's index, the same at every temperature.
// File: slicer.par in +model_dir: "lsb_mv_s<s>", "offset_mv_s<s>", "noise_mv_s<s>" per set,
// "offset_sigma_mv". Plusargs: +seed=N, +noise_scale=X (default 1).
`timescale 1ps / 1fs
`default_nettype none
// Lint: the model is event driven in real time: blocking assignments in its edge-triggered
// processes are meant (each sample and decision is computed at its instant), and its delays are real.
/* verilator lint_off BLKSEQ */
/* verilator lint_off ZERODLY */
/* verilator lint_off SYNCASYNCNET */

module rnm_slicer
  import lavrel_model_pkg::*;
#(
  parameter int INDEX = 0                 // 0..8: e0 e1 e2 ee er o0 o1 o2 oe
) (
  input  real             v_in,           // held sample, mV
  input  wire logic       ck,             // sampling edge (rising)
  input  wire logic [6:0] code,           // threshold code, 0..127, 64 = zero
  input  real             w_t,
  input  real             w_vcc,
  input  real             w_vdd,
  output logic            d,
  output real             thr_mv,         // threshold in use, mV
  output real             noise_mv        // noise in use, rms mV
);
  localparam int OFS_UNITS = tdac_offset_units(INDEX);   // the tdac's fixed offset units
  real lsb_s [N_SETS], off_s [N_SETS], noise_s [N_SETS];
  real offset_sigma, dev_mv, noise_scale, n_mv;
  real lsb, off;
  int  seen;
  longint unsigned rng;

  // a standard normal draw from this block's own stream (its state steps twice)
  function automatic real gauss();
    rng = rng + 2 * RNG_GAMMA;
    return rng_gauss2(rng - RNG_GAMMA, rng);
  endfunction

  initial begin : load
    string key, path;
    real vals [FE_POINTS];
    int fd, n;
    longint unsigned seed;
    bit has_sigma;
    seen = 0;
    has_sigma = 0;
    path = {model_dir(), "/slicer.par"};
    fd = $fopen(path, "r");
    a_sl_file: assert (fd != 0) else $fatal(1, "rnm_slicer: cannot open %s", path);
    n = 0;
    while (n != -1) begin
      bit found;
      n = read_record(fd, key, vals);
      if (n != -1) begin   // a record
      a_sl_record: assert (n == 1) else $fatal(1, "rnm_slicer: garbled record after '%s'", key);
      found = 0;
      if (key == "offset_sigma_mv") begin offset_sigma = vals[0]; found = 1; has_sigma = 1; end
      for (int s = 0; s < N_SETS; s++) begin
        if (key == $sformatf("lsb_mv_s%0d", s)) begin lsb_s[s] = vals[0]; found = 1; seen++; end
        if (key == $sformatf("offset_mv_s%0d", s)) begin off_s[s] = vals[0]; found = 1; seen++; end
        if (key == $sformatf("noise_mv_s%0d", s)) begin noise_s[s] = vals[0]; found = 1; seen++; end
      end
      a_sl_key: assert (found) else $fatal(1, "rnm_slicer: unknown key '%s' in %s", key, path);
      end
    end
    $fclose(fd);
    a_sl_sigma: assert (has_sigma && offset_sigma >= 0.0) else $fatal(1, "rnm_slicer: offset_sigma_mv missing or negative");
    a_sl_sets: assert (seen == 3 || seen == 3 * N_SETS) else $fatal(1, "rnm_slicer: %0d records, not 3 a set", seen);
    for (int s = seen / 3; s < N_SETS; s++) begin
      lsb_s[s] = lsb_s[0]; off_s[s] = off_s[0]; noise_s[s] = noise_s[0];
    end
    if (!$value$plusargs("noise_scale=%f", noise_scale)) noise_scale = 1.0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    rng = seed ^ (64'h534C_0000_0000_0010 + 64'(INDEX));   // this slicer's own stream
    dev_mv = offset_sigma * gauss();                 // its mismatch, drawn once
    n_mv = 0.0;
  end

  always_comb begin
    lsb = lsb_s[0] + w_t * (lsb_s[1] - lsb_s[0]) + w_vcc * (lsb_s[2] - lsb_s[0]) + w_vdd * (lsb_s[3] - lsb_s[0]);
    off = off_s[0] + w_t * (off_s[1] - off_s[0]) + w_vcc * (off_s[2] - off_s[0]) + w_vdd * (off_s[3] - off_s[0]);
    noise_mv = noise_scale * (noise_s[0] + w_t * (noise_s[1] - noise_s[0]) + w_vcc * (noise_s[2] - noise_s[0]) +
                              w_vdd * (noise_s[3] - noise_s[0]));
    thr_mv = (real'(int'(code) - TDAC_MID) + real'(OFS_UNITS) / 2.0) * lsb + off + dev_mv;
  end

  always @(posedge ck) n_mv = noise_mv > 0.0 ? noise_mv * gauss() : 0.0;

  always_comb d = (v_in + n_mv > thr_mv);

  always @(posedge ck) begin
    a_sl_code: assert (!$isunknown(code) && int'(code) < TDAC_CODES)
      else $error("rnm_slicer %0d: threshold code %b is no code", INDEX, code);
    a_sl_lsb: assert (lsb > 0.0) else $error("rnm_slicer %0d: LSB %f mV not positive", INDEX, lsb);
  end
endmodule
