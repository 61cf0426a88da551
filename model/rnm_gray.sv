// rnm_gray: the Gray decoder of one phase (block conventions): msb = t1, lsb = t0 xor t2.
// t0, t1, t2 are the decisions of the low, middle and high data slicers (1 above threshold).
`timescale 1ps / 1fs
`default_nettype none
// Lint: the model is event driven in real time: blocking assignments in its edge-triggered
// processes are meant (each sample and decision is computed at its instant), and its delays are real.
/* verilator lint_off BLKSEQ */
/* verilator lint_off ZERODLY */
/* verilator lint_off SYNCASYNCNET */

module rnm_gray (
  input  wire logic t0,
  input  wire logic t1,
  input  wire logic t2,
  output logic      msb,
  output logic      lsb
);
  assign msb = t1;
  assign lsb = t0 ^ t2;
endmodule
