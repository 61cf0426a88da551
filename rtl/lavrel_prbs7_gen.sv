// lavrel_prbs7_gen: PRBS7 generator, 64 bits a ckw cycle (32 PAM4 symbols: bit 2k the msb of symbol
// k, bit 0 the oldest), from the all-ones state at reset or at restart. For a transmitter or a
// loopback of the host; the checker uses the same step (lavrel_prbs7_step).
`default_nettype none

module lavrel_prbs7_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,         // low: held at the all-ones state
  output logic [63:0] out         // registered: this cycle's 64 bits
);
  logic [6:0]  state, next;
  logic [63:0] bits;

  lavrel_prbs7_step #(.N(64)) u_step (.state(state), .out(bits), .next(next));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= 7'h7f; out <= '0;
    end else if (!en) begin
      state <= 7'h7f; out <= '0;
    end else begin
      state <= next; out <= bits;
    end
  end
endmodule
