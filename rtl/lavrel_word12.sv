// lavrel_word12: the last 1:2. Two 312.5 MHz words of 32 symbols become one word of 64 symbols at
// 156.25 MHz, in one clock domain: the outputs change every second ckw cycle and word_valid is high in
// the first cycle of each new word (a consumer on ckw takes the word where word_valid is high; the
// outputs hold for two cycles). Layout (the project's block list):
//   data[2k+1:2k] = {msb, lsb} of symbol k, k = 0 the oldest of 64;
//   edge[k] lies between symbols k and k+1 (edge[2j] the even edge after even j, edge[2j+1] the odd
//   edge after odd j, counting 16 j per half);
//   err[m] is the error slicer on symbol 2m.
// Which two 312.5 MHz words pair is set by reset: the word boundary carries no meaning (the PRBS
// checker and any framing above align at any offset). Latency: one ckw cycle from the streams (the
// capture register) of the newer half to the outputs; the older half waits one more.
`default_nettype none

module lavrel_word12 import lavrel_pkg::*; (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [SB-1:0]     em, el, om, ol, ee, oe, er,
  output logic [2*W_SYMS-1:0] data,      // 128
  output logic [W_SYMS-1:0] edge_bits,   // 64
  output logic [W_SYMS/2-1:0] err,       // 32
  output logic              word_valid
);
  logic [2*SYMS-1:0] d_half, d_old;
  logic [SYMS-1:0]   g_half, g_old;
  logic [SB-1:0]     r_old;
  logic              phase;              // 0: this word is the older half

  always_comb begin
    for (int j = 0; j < SB; j++) begin
      d_half[4*j + 0] = el[j];  d_half[4*j + 1] = em[j];    // symbol 2j:   {msb, lsb} at [4j+1:4j]
      d_half[4*j + 2] = ol[j];  d_half[4*j + 3] = om[j];    // symbol 2j+1: at [4j+3:4j+2]
      g_half[2*j]     = ee[j];  g_half[2*j + 1] = oe[j];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= 1'b0; d_old <= '0; g_old <= '0; r_old <= '0;
      data <= '0; edge_bits <= '0; err <= '0; word_valid <= 1'b0;
    end else begin
      phase <= ~phase;
      word_valid <= phase;
      if (!phase) begin
        d_old <= d_half; g_old <= g_half; r_old <= er;
      end else begin
        data      <= {d_half, d_old};
        edge_bits <= {g_half, g_old};
        err       <= {er, r_old};
      end
    end
  end
endmodule
