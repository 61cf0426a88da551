// lavrel_rstsync: reset of lavrel_logic, asserted asynchronously and released synchronously to ckw.
// Two flip-flops: the release of rst_n reaches the logic on the second ckw edge after it, so that no
// register leaves reset in the cycle of a metastable release.
`default_nettype none

module lavrel_rstsync (
  input  logic clk,      // ckw, 312.5 MHz
  input  logic rst_n,    // asynchronous, active low
  output logic rst_i_n   // to every register of the logic: asserts with rst_n, releases on clk
);
  logic meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta    <= 1'b0;
      rst_i_n <= 1'b0;
    end else begin
      meta    <= 1'b1;
      rst_i_n <= meta;
    end
  end
endmodule
