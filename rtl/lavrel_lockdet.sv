// lavrel_lockdet: lock detector of the clock recovery. Over windows of LOCK_WIN words it sums the votes
// (+1 up, -1 dn) and counts the words that voted. While the loop slews (phase or frequency not yet
// caught) the votes share one sign and the sum approaches the window; locked, they balance. A window
// passes when |sum| <= LOCK_BAL and at least LOCK_MIN_ACTIVE words voted (transitions are present);
// lock is declared after LOCK_WINDOWS passing windows in a row and dropped by a failing one.
// clear restarts the count (the sequencer clears it when the loop is closed).
`default_nettype none

module lavrel_lockdet import lavrel_pkg::*; (
  input  logic clk,
  input  logic rst_n,
  input  logic clear,
  input  logic up, dn,
  output logic locked
);
  localparam int WB = $clog2(LOCK_WIN);            // window counter bits
  logic [WB-1:0]   wcount;
  logic signed [WB+1:0] vsum;                      // -LOCK_WIN..LOCK_WIN
  logic [WB:0]     active;
  logic [1:0]      passes;
  logic signed [WB+1:0] vsum_n;
  logic [WB:0]     active_n;
  logic            pass;

  always_comb begin
    vsum_n   = vsum + (up ? (WB+2)'(1) : dn ? -(WB+2)'(1) : '0);
    active_n = active + {{WB{1'b0}}, (up | dn)};
    pass     = (vsum_n <= LOCK_BAL) && (vsum_n >= -LOCK_BAL) && (active_n >= LOCK_MIN_ACTIVE);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wcount <= '0; vsum <= '0; active <= '0; passes <= '0; locked <= 1'b0;
    end else if (clear) begin
      wcount <= '0; vsum <= '0; active <= '0; passes <= '0; locked <= 1'b0;
    end else if (wcount == WB'(LOCK_WIN - 1)) begin
      wcount <= '0; vsum <= '0; active <= '0;
      if (pass) begin
        if (passes != 2'(LOCK_WINDOWS)) passes <= passes + 2'd1;
        locked <= (passes + 2'd1 >= 2'(LOCK_WINDOWS));
      end else begin
        passes <= '0;
        locked <= 1'b0;
      end
    end else begin
      wcount <= wcount + WB'(1);
      vsum   <= vsum_n;
      active <= active_n;
    end
  end

`ifndef SYNTHESIS
  initial a_lock_win_pow2: assert (LOCK_WIN == (1 << WB))
    else $error("lavrel_lockdet: LOCK_WIN %0d is not a power of two", LOCK_WIN);
`endif
endmodule
