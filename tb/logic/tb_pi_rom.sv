// tb_pi_rom: the PI pins decoded from tables/pi_codes.hex against the weights computed here from the
// block list's rule: code c lags I by c x 5.625 deg; wi = round(63 |cos|), wq = round(63 |sin|),
// si = (cos < 0), sq = (sin < 0). (The edge PI, 16 codes on, is checked at the top level: tb_regs.)
`default_nettype none

module tb_pi_rom;
  logic [5:0] code;
  logic si, sq;
  logic [5:0] wi, wq;
  int failures = 0;

  lavrel_pi_rom dut (.code(code), .si(si), .sq(sq), .wi(wi), .wq(wq));

  initial begin
    #1;
    for (int c = 0; c < 64; c++) begin
      real th, cs, sn;
      int ewi, ewq;
      logic esi, esq;
      code = c[5:0];
      #1;
      th = 2.0 * 3.14159265358979 * c / 64.0;
      cs = $cos(th); sn = $sin(th);
      if (cs < 1e-12 && cs > -1e-12) cs = 0.0;
      if (sn < 1e-12 && sn > -1e-12) sn = 0.0;
      ewi = $rtoi($floor(63.0 * ((cs < 0) ? -cs : cs) + 0.5));
      ewq = $rtoi($floor(63.0 * ((sn < 0) ? -sn : sn) + 0.5));
      esi = (cs < 0); esq = (sn < 0);
      if (wi != ewi || wq != ewq || si != esi || sq != esq) begin
        failures++;
        $display("tb_pi_rom: FAIL: code %0d: si sq wi wq = %0d %0d %0d %0d, expected %0d %0d %0d %0d",
                 c, si, sq, wi, wq, esi, esq, ewi, ewq);
      end
    end
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
