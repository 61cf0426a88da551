// tb_prbs: the PRBS7 generator and checker against a serial PRBS7 written here as the project's bench
// transmitter writes it (benches/txgen.py): each step the new bit is s7 xor s6 of the all-ones state,
// shifted in and sent. Independent answers: the generator's words equal the serial bits; the checker
// locks at any bit offset (several offsets tried; within 7 words: its count pipeline), counts exactly the bit errors put in (single errors
// in separate words, and a pair in one word), unlocks on data that are not PRBS7, locks again, and
// counts 15 errors a word for 40 words exactly (600, through the counter's carries).
`default_nettype none

module tb_prbs;
  logic clk = 0, rst_n = 0;
  always #1600 clk = ~clk;
  logic gen_en = 0, chk_en = 0, clear = 0;
  logic [63:0] gen_out, bits;
  logic locked;
  logic [31:0] errors, words;
  int failures = 0;
  integer seed = 3;

  lavrel_prbs7_gen u_gen (.clk(clk), .rst_n(rst_n), .en(gen_en), .out(gen_out));
  lavrel_prbs7_chk u_chk (.clk(clk), .rst_n(rst_n), .en(chk_en), .clear(clear), .bits(bits),
                          .locked(locked), .errors(errors), .words(words));

  // serial reference
  logic [6:0] sr = 7'h7f;
  function automatic logic next_bit();
    logic b;
    b = sr[6] ^ sr[5];
    sr = {sr[5:0], b};
    return b;
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("tb_prbs: FAIL: %s", what);
  endtask

  int offs [4] = '{0, 13, 37, 63};
  logic [63:0] ref_w;
  initial begin
    bits = '0;
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1;
    // generator: 40 words against the serial bits
    @(negedge clk) gen_en = 1;
    for (int w = 0; w < 40; w++) begin
      for (int i = 0; i < 64; i++) ref_w[i] = next_bit();
      @(posedge clk); #1;
      if (gen_out !== ref_w) begin fail($sformatf("generator word %0d: %h, expected %h", w, gen_out, ref_w)); end
      @(negedge clk);
    end
    // checker: at offsets 0, 13, 37 and 63 bits of the sequence
    foreach (offs[i]) begin
      int lock_words;
      sr = 7'h7f;
      for (int k = 0; k < offs[i]; k++) void'(next_bit());
      chk_en = 0; @(negedge clk); chk_en = 1; clear = 1;
      lock_words = -1;
      for (int w = 0; w < 12; w++) begin
        for (int b = 0; b < 64; b++) bits[b] = next_bit();
        @(negedge clk) clear = 0;
        if (locked && lock_words < 0) lock_words = w;
      end
      if (lock_words < 0 || lock_words > 7) fail($sformatf("offset %0d: lock after %0d words", offs[i], lock_words));
      if (errors != 0) fail($sformatf("offset %0d: %0d errors on clean data", offs[i], errors));
      // errors: one in each of 5 words, then two in one word
      for (int w = 0; w < 10; w++) begin
        for (int b = 0; b < 64; b++) bits[b] = next_bit();
        if (w < 5) bits[($urandom(seed) % 64)] ^= 1'b1;
        if (w == 7) begin bits[3] ^= 1'b1; bits[40] ^= 1'b1; end
        @(negedge clk);
      end
      for (int w = 0; w < 3; w++) begin
        for (int b = 0; b < 64; b++) bits[b] = next_bit();
        @(negedge clk);
      end
      $display("offset_%0d_errors = %0d", offs[i], errors);
      if (errors != 7) fail($sformatf("offset %0d: counted %0d errors, 7 put in", offs[i], errors));
      if (!locked) fail($sformatf("offset %0d: lock lost on single errors", offs[i]));
      if (words < 13) fail($sformatf("offset %0d: %0d words counted", offs[i], words));
    end
    // random data: the checker must unlock, and lock again on PRBS7
    for (int w = 0; w < 6; w++) begin
      bits = {$urandom(seed), $urandom(seed)};
      @(negedge clk);
    end
    if (locked) fail("still locked on random data");
    for (int w = 0; w < 8; w++) begin
      for (int b = 0; b < 64; b++) bits[b] = next_bit();
      @(negedge clk);
    end
    if (!locked) fail("did not lock again on PRBS7");
    // many errors: 15 in each of 40 words (below the loss threshold), 600 in all, through every carry
    // of the error counter (into bits 4, 8 and the upper 24)
    for (int w = 0; w < 52; w++) begin
      for (int b = 0; b < 64; b++) bits[b] = next_bit();
      if (w == 0) clear = 1;
      if (w >= 2 && w < 42) for (int k = 0; k < 15; k++) bits[4*k + (w % 4)] ^= 1'b1;
      @(negedge clk) clear = 0;
    end
    $display("many_errors = %0d", errors);
    if (errors != 600) fail($sformatf("counted %0d errors, 600 put in", errors));
    if (!locked) fail("lock lost on 15 errors a word");
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
