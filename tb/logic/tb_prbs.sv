// tb_prbs: the PRBS7 generator and checker against a serial PRBS7 written here as the project's bench
// transmitter writes it (benches/txgen.py): each step the new bit is s7 xor s6 of the all-ones state,
// shifted in and sent. Independent answers: the generator's words equal the serial bits; the checker
// locks at any bit offset (several offsets tried; within 7 words: its count pipeline), counts exactly the bit errors put in (single errors
// in separate words, and a pair in one word), unlocks on data that are not PRBS7, locks again, and
// counts 15 errors a word for 40 words exactly (600, through the counter's carries), with errors and
// words read at every edge always consistent (errors = 15 x the error words among those counted: the
// outputs are aligned, no carry in flight). Degenerate streams (a dead link): a constant stream of all
// zeros, all ones, 0101... and 1010... never locks the checker from unlocked (64 words each, no word
// counted), and each, after lock, unlocks it within 8 words and keeps it unlocked (40 words). A known
// error pattern (1 to 15 errors a word at fixed positions, bits 0 and 63 among them) is counted
// exactly, and a word of 16 errors unlocks the checker and is counted whole.
`default_nettype none

module tb_prbs;
  import lavrel_pkg::*;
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
  logic [63:0] dpat [4] = '{64'h0, {64{1'b1}}, {32{2'b01}}, {32{2'b10}}};
  string dname [4] = '{"zeros", "ones", "0101", "1010"};
  // the counters read at every edge during the many-errors case: errors must be 15 x the counted words
  // that carried errors (the first error word is the first counted word that gives any)
  logic watch = 0;
  int torn = 0;
  longint first_w = -1;
  always @(posedge clk) if (watch) begin
    #1;
    if (errors != 0 && first_w < 0) first_w = words - 1;
    if (first_w >= 0) begin
      longint n;
      n = words - first_w;
      if (n > 40) n = 40;
      if (n < 0) n = 0;
      if (errors != 15 * n) torn++;
    end else if (errors != 0) torn++;
  end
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
      // the last error word's count reaches the aligned outputs eight cycles after it
      for (int w = 0; w < 5; w++) begin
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
    // degenerate streams (a dead link as the slice decides it): never lock from unlocked
    foreach (dpat[i]) begin
      int was_locked;
      chk_en = 0; @(negedge clk); chk_en = 1; clear = 1;
      was_locked = 0;
      for (int w = 0; w < 64; w++) begin
        bits = dpat[i];
        @(negedge clk) clear = 0;
        if (locked) was_locked = 1;
      end
      $display("constant_%s_locked = %0d", dname[i], was_locked);
      if (was_locked) fail($sformatf("locked on a constant stream of %s", dname[i]));
      if (words != 0 || errors != 0) fail($sformatf("constant %s: %0d words and %0d errors counted (no lock expected)", dname[i], words, errors));
    end
    // ... and, locked on PRBS7, lose lock on them within 8 words and stay unlocked (the first is
    // all zeros after lock)
    foreach (dpat[i]) begin
      int loss_words, relocked;
      chk_en = 0; @(negedge clk); chk_en = 1; clear = 1;
      for (int w = 0; w < 12; w++) begin
        for (int b = 0; b < 64; b++) bits[b] = next_bit();
        @(negedge clk) clear = 0;
      end
      if (!locked) fail($sformatf("not locked on PRBS7 before the %s stream", dname[i]));
      loss_words = -1; relocked = 0;
      for (int w = 0; w < 48; w++) begin
        bits = dpat[i];
        @(negedge clk);
        if (!locked && loss_words < 0) loss_words = w + 1;
        if (locked && loss_words >= 0) relocked = 1;
      end
      $display("loss_words_%s = %0d", dname[i], loss_words);
      if (loss_words < 0 || loss_words > 8) fail($sformatf("%s after lock: lock lost after %0d words", dname[i], loss_words));
      if (relocked) fail($sformatf("%s after lock: locked again", dname[i]));
    end
    // a known error pattern: exact counts, then a word of PRBS_LOSS errors unlocks and is counted
    begin
      longint want;
      int nerr [20] = '{1, 0, 2, 3, 0, 15, 1, 0, 4, 7, 1, 0, 2, 0, 14, 1, 0, 3, 5, 1};
      chk_en = 0; @(negedge clk); chk_en = 1; clear = 1;
      for (int w = 0; w < 12; w++) begin
        for (int b = 0; b < 64; b++) bits[b] = next_bit();
        @(negedge clk) clear = 0;
      end
      if (!locked) fail("not locked on PRBS7 before the error pattern");
      clear = 1;
      for (int w = 0; w < 2; w++) begin
        for (int b = 0; b < 64; b++) bits[b] = next_bit();
        @(negedge clk) clear = 0;
      end
      want = 0;
      foreach (nerr[w]) begin
        for (int b = 0; b < 64; b++) bits[b] = next_bit();
        // positions 0, 63, then 5 k + 3 w mod 62 + 1: distinct within the word
        for (int k = 0; k < nerr[w]; k++)
          bits[(k == 0) ? 0 : (k == 1) ? 63 : 1 + ((5 * k + 3 * w) % 62)] ^= 1'b1;
        want += nerr[w];
        @(negedge clk);
      end
      for (int w = 0; w < 10; w++) begin
        for (int b = 0; b < 64; b++) bits[b] = next_bit();
        @(negedge clk);
      end
      $display("pattern_errors = %0d", errors);
      $display("pattern_errors_put_in = %0d", want);
      if (errors != want) fail($sformatf("error pattern: counted %0d, %0d put in", errors, want));
      if (!locked) fail("error pattern: lock lost on 15 errors a word or fewer");
      for (int b = 0; b < 64; b++) bits[b] = next_bit();
      for (int k = 0; k < PRBS_LOSS; k++) bits[4 * k + 1] ^= 1'b1;
      want += PRBS_LOSS;
      @(negedge clk);
      for (int w = 0; w < 10; w++) begin
        for (int b = 0; b < 64; b++) bits[b] = next_bit();
        @(negedge clk);
      end
      $display("loss_word_errors = %0d", errors);
      if (errors != want) fail($sformatf("a word of %0d errors: counted %0d in all, %0d put in", PRBS_LOSS, errors, want));
      for (int w = 0; w < 8; w++) begin
        for (int b = 0; b < 64; b++) bits[b] = next_bit();
        @(negedge clk);
      end
      if (!locked) fail("did not lock again after a word of PRBS_LOSS errors");
    end
    // many errors: 15 in each of 40 words (below the loss threshold), 600 in all, through every carry
    // of the error counter (into bits 4, 8 and the upper 24)
    for (int w = 0; w < 52; w++) begin
      for (int b = 0; b < 64; b++) bits[b] = next_bit();
      if (w == 0) clear = 1;
      if (w >= 2 && w < 42) for (int k = 0; k < 15; k++) bits[4*k + (w % 4)] ^= 1'b1;
      @(negedge clk) clear = 0;
      if (w == 1) watch = 1;
    end
    watch = 0;
    $display("many_errors = %0d", errors);
    $display("torn_readings = %0d", torn);
    if (torn != 0) fail($sformatf("%0d edges with errors and words inconsistent (a carry in flight)", torn));
    if (errors != 600) fail($sformatf("counted %0d errors, 600 put in", errors));
    if (!locked) fail("lock lost on 15 errors a word");
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
