// tb_word12: the capture and the last 1:2 against the block list's layout. Random 312.5 MHz words q
// (seeded) go in; for each 64-symbol word out, every bit is compared with where the block list puts it:
//   q[16 s + j] is bit j of stream s (0 em, 1 el, 2 om, 3 ol, 4 ee, 5 oe, 6 er); symbol 2j is even j and
//   2j+1 odd j of a 312.5 MHz word, the older word first;
//   word_data[2k+1:2k] = {msb, lsb} of symbol k; word_edge[2j] = even edge j, [2j+1] = odd edge j;
//   word_err[m] = error bit on symbol 2m.
// With odd_lead = 1 the even streams run one bit late: even bit 0 of a word is bit 15 of the word before.
`default_nettype none

module tb_word12;
  import lavrel_pkg::*;
  logic clk = 0, rst_n = 0;
  always #1600 clk = ~clk;
  logic [111:0] q;
  logic odd_lead = 0;
  logic [15:0] em, el, om, ol, ee, oe, er;
  logic [127:0] data; logic [63:0] edg; logic [31:0] err; logic valid;
  int failures = 0, checked = 0;
  integer seed = 9;

  lavrel_capture u_cap (.clk(clk), .rst_n(rst_n), .q(q), .odd_lead(odd_lead),
                        .em(em), .el(el), .om(om), .ol(ol), .ee(ee), .oe(oe), .er(er));
  lavrel_word12 u_w (.clk(clk), .rst_n(rst_n), .em(em), .el(el), .om(om), .ol(ol), .ee(ee), .oe(oe), .er(er),
                     .data(data), .edge_bits(edg), .err(err), .word_valid(valid));

  logic [111:0] hist [0:63];    // the q words given, in order

  function automatic logic qbit(input int w, input int s, input int j);
    logic [111:0] x;
    x = hist[w];
    return x[16 * s + j];
  endfunction
  // stream bit j of word w as the logic should see it
  function automatic logic sbit(input int w, input int s, input int j);
    if (odd_lead && (s == 0 || s == 1 || s == 4 || s == 6))
      return (j == 0) ? ((w > 0) ? qbit(w - 1, s, 15) : 1'b0) : qbit(w, s, j - 1);
    return qbit(w, s, j);
  endfunction

  task automatic check_out(input int w0);      // w0: index of the older 312.5 MHz word
    for (int h = 0; h < 2; h++) begin
      for (int j = 0; j < 16; j++) begin
        int k;
        k = 32 * h + 2 * j;
        if (data[2*k+1] !== sbit(w0 + h, 0, j) || data[2*k] !== sbit(w0 + h, 1, j) ||
            data[2*k+3] !== sbit(w0 + h, 2, j) || data[2*k+2] !== sbit(w0 + h, 3, j) ||
            edg[k] !== sbit(w0 + h, 4, j) || edg[k+1] !== sbit(w0 + h, 5, j) ||
            err[16*h + j] !== sbit(w0 + h, 6, j)) begin
          failures++;
          if (failures < 5) $display("tb_word12: FAIL: word %0d half %0d bit %0d", w0, h, j);
        end
      end
    end
    checked++;
  endtask

  int w_in = 0;
  initial begin
    q = '0;
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1;
    for (int pass = 0; pass < 2; pass++) begin
      odd_lead = pass[0];
      w_in = 0;
      for (int n = 0; n < 40; n++) begin
        q = {$urandom(seed), $urandom(seed), $urandom(seed), $urandom(seed)};
        hist[n] = q;
        @(posedge clk); #1;               // q captured: streams of word n
        // word12: the older half is taken when phase is 0, the pair leaves one edge after the newer
        @(negedge clk);
        if (valid && n >= 3) check_out(n - 2);
      end
    end
    $display("checked_words = %0d", checked);
    if (checked < 30) begin failures++; $display("tb_word12: FAIL: %0d words checked", checked); end
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
