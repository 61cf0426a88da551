// lavrel_prbs7_step: N steps of PRBS7 (x^7 + x^6 + 1), combinational; the generator and the checker
// share it. The serial rule is the project's bench transmitter's: each step the new bit is s7 xor s6,
// shifted in and sent, so bit n of the sequence is b[n] = b[n-7] xor b[n-6]; from the all-ones state
// the sequence starts 0 0 0 0 0 0 1 ... state holds the last seven bits (state[0] the newest); out[0]
// is the oldest of the N new bits; next is the state after them.
`default_nettype none

module lavrel_prbs7_step #(
  parameter int N = 64
) (
  input  logic [6:0]   state,
  output logic [N-1:0] out,
  output logic [6:0]   next
);
  always_comb begin
    logic [N+6:0] b;                        // b[6:0] the previous seven (b[6] the newest), then the N new
    for (int i = 0; i < 7; i++) b[i] = state[6 - i];
    for (int n = 7; n < N + 7; n++) b[n] = b[n - 7] ^ b[n - 6];
    out = b[N+6:7];
    for (int i = 0; i < 7; i++) next[i] = b[N + 6 - i];
  end

`ifndef SYNTHESIS
  initial a_step_width: assert (N >= 7) else $error("lavrel_prbs7_step: N = %0d is below 7", N);
`endif
endmodule
