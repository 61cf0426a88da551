// lavrel_pi_rom: the PI weight table, code to (si, sq, wi[5:0], wq[5:0]). The one table of the project
// (tables/pi_codes.hex, written by tables/pi_codes.py) is read with $readmemh, so that the RTL and every
// bench use the same weights: one code a line, {2'b00, si, sq, wi[5:0], wq[5:0]}, code 0 first.
// TABLE is the file's path as the simulator or synthesis tool sees it (from the project's root).
`default_nettype none

module lavrel_pi_rom import lavrel_pkg::*; #(
  parameter TABLE = "tables/pi_codes.hex"
) (
  input  logic [PI_BITS-1:0] code,
  output logic               si, sq,
  output logic [5:0]         wi, wq
);
  logic [15:0] rom [0:PI_CODES-1];

  initial $readmemh(TABLE, rom);

  assign si = rom[code][13];
  assign sq = rom[code][12];
  assign wi = rom[code][11:6];
  assign wq = rom[code][5:0];

`ifndef SYNTHESIS
  initial begin
    #0;
    for (int c = 0; c < PI_CODES; c++) begin
      a_pi_table_word: assert (rom[c][15:14] == 2'b00 && ^rom[c] !== 1'bx)
        else $error("lavrel_pi_rom: table %s, code %0d unreadable or above bit 13", TABLE, c);
    end
  end
`endif
endmodule
