// tb_bbpd: lavrel_bbpd against the waveform it samples. Symbols are random PAM4 (seeded); the line
// ramps straight between symbol centres, so a symmetric transition crosses zero at mid-UI and an
// asymmetric one (e.g. -3 -> +1) at 3/4 or 1/4 of it. Data samples sit at phase p (UI, 0 = the centre)
// and edge samples at p + 1/2, as the edge PI 16 codes later puts them. Words follow one another, one a
// ckw cycle, as the slice gives them; the symbol chain runs on across words. The vote of a word is
// checked four cycles after it is given (the detector's latency).
// Independent answer: for p < 0 every symmetric transition is sampled before its crossing (early:
// vote up), for p > 0 after it (late: vote down). Asymmetric transitions must not count, even where
// their crossing makes them look the other way (only asymmetric, p = +0.2: the edge sample at 0.7 of a
// -3 -> +1 ramp still reads the older sign). A flat word gives no vote, and a word with one early and
// one late transition (a tie) gives none.
`default_nettype none

module tb_bbpd;
  import lavrel_pkg::*;
  logic clk = 0, rst_n = 0;
  always #1600 clk = ~clk;
  logic [SB-1:0] em, el, om, ol, ee, oe;
  logic up, dn;
  int failures = 0, checked = 0;
  integer seed = 11;

  lavrel_bbpd dut (.clk(clk), .rst_n(rst_n), .em(em), .el(el), .om(om), .ol(ol), .ee(ee), .oe(oe),
                   .up(up), .dn(dn));

  int last_sym = 1;             // the chain's last symbol so far
  int carry = 1;                // the next word's first symbol: this word's last edge saw the ramp to it
  int want_q [$];               // expected votes in order of the words given

  function automatic logic [1:0] gray(input int a);
    case (a) -3: gray = 2'b00; -1: gray = 2'b01; 1: gray = 2'b11; default: gray = 2'b10; endcase
  endfunction

  // one word: symbols s[1..32] after last_sym (s[0]); kind 0 random, 1 asymmetric steps only,
  // 2 flat (all +1), 3 the tie pattern. The edge sample after symbol k (k = 0 the previous word's
  // last) is the ramp from s[k] to s[k+1] at fraction 1/2 + p; the word's streams hold symbols s[1..32]
  // and the edges after them, the edge after s[32] being sampled at this word's end (its own word).
  int s [SYMS + 2];
  task automatic give_word(input int kind, input real p, input int want);
    int lv [4];
    lv = '{-3, -1, 1, 3};
    s[0] = last_sym;
    s[1] = carry;
    for (int k = 2; k <= SYMS + 1; k++) begin
      int a;
      case (kind)
        0: a = lv[$urandom(seed) % 4];
        1: begin a = lv[$urandom(seed) % 4]; while (a == -s[k - 1]) a = lv[$urandom(seed) % 4]; end
        default: a = 1;
      endcase
      s[k] = a;
    end
    if (kind == 3) s[5] = -1;
    if (kind == 1 && s[1] == -s[0]) begin   // the carried symbol would make a symmetric step
      s[1] = s[0];
    end       // +1 -> -1 -> +1 around symbol 5 of the word (k = 4 and 5 in s[1..])
    for (int k = 1; k <= SYMS; k++) begin
      logic [1:0] g;
      logic e;
      g = gray(s[k]);
      e = ((0.5 - p) * s[k] + (0.5 + p) * s[k + 1]) > 0.0;
      if (kind == 3 && k == 4) e = 1'b1;   // edge between s[4] (+1) and s[5] (-1): the older sign: early
      if (kind == 3 && k == 5) e = 1'b1;   // edge between s[5] (-1) and s[6] (+1): the newer sign: late
      if ((k - 1) % 2 == 0) begin em[(k-1)/2] = g[1]; el[(k-1)/2] = g[0]; ee[(k-1)/2] = e; end
      else                  begin om[(k-1)/2] = g[1]; ol[(k-1)/2] = g[0]; oe[(k-1)/2] = e; end
    end
    last_sym = s[SYMS];
    carry = s[SYMS + 1];
    want_q.push_back(want);
  endtask

  always @(posedge clk) begin
    #1;
    if (rst_n && want_q.size() >= 4) begin
      int w;
      w = want_q.pop_front();
      checked++;
      if (w > 0 && !(up && !dn) || w < 0 && !(dn && !up) || w == 0 && (up || dn)) begin
        failures++;
        $display("tb_bbpd: FAIL: word %0d: up %0d dn %0d, expected %0d", checked, up, dn, w);
      end
    end
  end

  initial begin
    em = '0; el = '0; om = '0; ol = '0; ee = '0; oe = '0;
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1;
    // a flat first word: the chain starts on +1
    give_word(2, 0.0, 0);
    for (int n = 0; n < 40; n++) begin
      @(negedge clk) give_word(0, (n % 2) ? 0.2 : -0.2, (n % 2) ? -1 : 1);
    end
    for (int n = 0; n < 20; n++) @(negedge clk) give_word(1, 0.2, 0);
    @(negedge clk) give_word(2, 0.0, 0);
    @(negedge clk) give_word(3, 0.0, 0);
    @(negedge clk) give_word(2, 0.0, 0);
    repeat (4) @(negedge clk) give_word(2, 0.0, 0);
    repeat (2) @(posedge clk);
    $display("checked_words = %0d", checked);
    if (checked < 60) begin failures++; $display("tb_bbpd: FAIL: only %0d words checked", checked); end
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
