// lavrel_sigdet: signal detect. While the sequencer waits for the far end, the error slicer sits SD_TH
// codes above its own zero (about 26 mV). A quiet line (noise of a few mV) never crosses it; PAM4 data
// put about half of the symbols above it. Over windows of SD_WIN words the ones are counted; a window
// with at least SD_MIN ones sets sig, a window with fewer clears it.
`default_nettype none

module lavrel_sigdet import lavrel_pkg::*; (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          clear,
  input  logic [SB-1:0] er,        // error slicer decisions of the word
  output logic          sig
);
  localparam int WB = $clog2(SD_WIN);
  localparam int CB = $clog2(SD_WIN * SB + 1);
  logic [WB-1:0] wcount;
  logic [CB-1:0] ones, ones_n;

  logic [4:0] cnt_r;                     // the word's ones, registered
  logic [SB-1:0] er_0;                   // the word's decisions, registered first
  assign ones_n = ones + CB'(cnt_r);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) er_0 <= '0;
    else        er_0 <= er;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wcount <= '0; ones <= '0; sig <= 1'b0; cnt_r <= '0;
    end else if (clear) begin
      wcount <= '0; ones <= '0; sig <= 1'b0; cnt_r <= '0;
    end else if (wcount == WB'(SD_WIN - 1)) begin
      cnt_r  <= popcount16(er_0);
      wcount <= '0;
      ones   <= '0;
      sig    <= (ones_n >= CB'(SD_MIN));
    end else begin
      cnt_r  <= popcount16(er_0);
      wcount <= wcount + WB'(1);
      ones   <= ones_n;
    end
  end
endmodule
