// lavrel_capture: captures the slice's word q[111:0] on ckw and splits it into its seven streams,
// aligning the even and odd phases so that even bit j and odd bit j are symbols 2j and 2j+1.
// The slice's CMOS outputs change about 0.3 ns after ckw rises and hold for the word, so q is taken
// on the next rising edge. odd_lead = 1 serves a slice whose odd bit j precedes its even bit j: the even
// streams are then delayed by one bit (bit 15 of the previous word becomes bit 0), which restores the
// order even, odd, even, ... in time. The alignment is made ahead of the register, so that every
// consumer starts from a register. Latency: one ckw cycle from q to the streams.
`default_nettype none

module lavrel_capture import lavrel_pkg::*; (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [Q_BITS-1:0] q,         // q[16 s + j]: bit j (0 oldest) of stream s
  input  logic              odd_lead,  // 1: the slice's odd bit j comes before its even bit j
  output logic [SB-1:0]     em, el,    // even msb, even lsb
  output logic [SB-1:0]     om, ol,    // odd msb, odd lsb
  output logic [SB-1:0]     ee, oe,    // even edge (after even j), odd edge (after odd j)
  output logic [SB-1:0]     er         // error slicer, on even symbol j
);
  logic [3:0] last_even;               // bit 15 of the last word's even msb, lsb, edge, error (as sent)

  function automatic logic [SB-1:0] even_stream(input logic [SB-1:0] cur, input logic last, input logic shift);
    even_stream = shift ? {cur[SB-2:0], last} : cur;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      em <= '0; el <= '0; om <= '0; ol <= '0; ee <= '0; oe <= '0; er <= '0;
      last_even <= '0;
    end else begin
      em <= even_stream(q[S_EM*SB +: SB], last_even[0], odd_lead);
      el <= even_stream(q[S_EL*SB +: SB], last_even[1], odd_lead);
      ee <= even_stream(q[S_EE*SB +: SB], last_even[2], odd_lead);
      er <= even_stream(q[S_ER*SB +: SB], last_even[3], odd_lead);
      om <= q[S_OM*SB +: SB];
      ol <= q[S_OL*SB +: SB];
      oe <= q[S_OE*SB +: SB];
      last_even <= {q[S_ER*SB + SB-1], q[S_EE*SB + SB-1], q[S_EL*SB + SB-1], q[S_EM*SB + SB-1]};
    end
  end
endmodule
