// rnm_demux: the CML 1:4 and CMOS 1:4 demultiplexers of the seven streams, and the word clock.
// Each decision is captured half a clock period after its sampling edge (the slave latch holds it) and
// tagged with the ckd period n in which it was sampled: even data and error at ckd rising, odd data at
// ckd falling, even edge at cke rising, odd edge at cke falling (block conventions: stream s = 0..6 is
// even msb, even lsb, odd msb, odd lsb, even edge, odd edge, error). Bit n of a stream goes to
//     word w = floor((n - div_state) / 16),  q[16 s + j] with j = (n - div_state) mod 16 (j = 0 the oldest),
// div_state (0..15, +div_state=N) being the dividers' start state: div2, div2 and the CMOS divide-by-four
// each start in either state, which moves every stream's word boundary by whole bits. ckw (ckd / 16)
// rises CKW_DELAY_PS after the ckd rising edge of every 16th period; at its rise q takes the word that
// ended WORD_LATENCY words before, as the demultiplexers' pipeline gives it.
`timescale 1ps / 1fs
`default_nettype none
// Lint: the model is event driven in real time: blocking assignments in its edge-triggered
// processes are meant (each sample and decision is computed at its instant), and its delays are real.
/* verilator lint_off BLKSEQ */
/* verilator lint_off ZERODLY */
/* verilator lint_off SYNCASYNCNET */

module rnm_demux
  import lavrel_model_pkg::*;
(
  input  wire logic ckd,
  input  wire logic cke,
  input  wire logic e_msb,
  input  wire logic e_lsb,
  input  wire logic o_msb,
  input  wire logic o_lsb,
  input  wire logic e_edge,
  input  wire logic o_edge,
  input  wire logic e_err,
  output logic [WORD_BITS-1:0] q,
  output logic ckw
);
  localparam int RING = 4;                     // words held: the one filling, WORD_LATENCY, and spare
  localparam longint CKW_HALF = longint'(CKD_PER_WORD) / 2;   // ckd periods a half period of ckw
  logic [WORD_BITS-1:0] words [RING];
  longint n_ckd;                               // ckd rising edges so far
  longint tag_e, tag_o, tag_ee, tag_oe;        // period of each pending sample
  int div_state;

  initial begin
    if (!$value$plusargs("div_state=%d", div_state)) div_state = 0;
    a_dm_state: assert (div_state >= 0 && div_state < CKD_PER_WORD)
      else $fatal(1, "rnm_demux: div_state %0d outside 0..15", div_state);
    n_ckd = 0;
    tag_e = -1; tag_o = -1; tag_ee = -1; tag_oe = -1;
    ckw = 0;
    q = '0;
    for (int i = 0; i < RING; i++) words[i] = '0;
  end

  function automatic longint word_of(input longint n);
    longint m;
    m = n - longint'(div_state);
    return (m >= 0) ? m / longint'(CKD_PER_WORD) : -((-m + longint'(CKD_PER_WORD) - 1) / longint'(CKD_PER_WORD));
  endfunction

  task automatic put(input int s, input longint n, input logic b);
    longint w;
    int j;
    if (n < 0) return;
    w = word_of(n);
    j = int'((n - longint'(div_state)) - w * longint'(CKD_PER_WORD));
    words[int'(w % longint'(RING))][BITS_PER_STREAM * s + j] = b;
  endtask

  // sampling edges: each stream's bit of period n
  always @(posedge ckd) begin
    put(2, tag_o, o_msb);       // odd decisions: their inputs moved at ckd falling, not now
    put(3, tag_o, o_lsb);
    n_ckd = n_ckd + 1;
    tag_e = n_ckd;
    if (n_ckd % CKW_HALF == 0) ckw <= #(CKW_DELAY_PS) ~ckw;
  end
  always @(negedge ckd) begin
    put(0, tag_e, e_msb);
    put(1, tag_e, e_lsb);
    put(6, tag_e, e_err);
    tag_o = n_ckd;
  end
  always @(posedge cke) begin
    put(5, tag_oe, o_edge);
    tag_ee = n_ckd;
  end
  always @(negedge cke) begin
    put(4, tag_ee, e_edge);
    tag_oe = n_ckd;
  end

  always @(posedge ckw) begin
    longint w;
    w = word_of(n_ckd) - longint'(WORD_LATENCY);
    if (w >= 0) q <= words[int'(w % longint'(RING))];
  end
endmodule
