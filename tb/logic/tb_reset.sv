// tb_reset: the reset test of lavrel_logic in Icarus. Every output bit of the block is examined for an
// unknown value (x or z):
//   1. 0.9 ns after rst_n falls, before any ckw edge (the reset asserts asynchronously);
//   2. at each of 8 ckw edges with rst_n held low;
//   3. at each of POST_CYCLES ckw edges after rst_n rises (released on ckw), with the inputs known: q
//      a seeded random word each cycle (a quiet line's noisy decisions), the register port idle.
// At time 0 every register of the design and rst_n are unknown, as at power-up; rst_n falls at 0.1 ns.
// Prints checked_outputs (output bits examined), unknown_outputs (bits found unknown at least once) and
// the names of the ports that were.
`default_nettype none

module tb_reset;
  localparam int POST_CYCLES = 200;
  logic ckw = 1'b0, rst_n = 1'bx;
  logic [111:0] q;
  logic [5:0] reg_addr = '0; logic reg_wr = 1'b0; logic [15:0] reg_wdata = '0;

  logic [1:0] boost; logic dsi, dsq, esi, esq; logic [5:0] dwi, dwq, ewi, ewq;
  logic [6:0] th_e0, th_e1, th_e2, th_ee, th_er, th_o0, th_o1, th_o2, th_oe;
  logic [127:0] word_data; logic [63:0] word_edge; logic [31:0] word_err; logic word_valid;
  logic [63:0] prbs_gen; logic [3:0] state;
  logic tx_ready, locked, trained, flag_cal, flag_lock, flag_adapt, prbs_locked, link_lost;
  logic [15:0] reg_rdata;

  lavrel_logic dut (
    .ckw(ckw), .rst_n(rst_n), .q(q), .boost(boost),
    .dsi(dsi), .dsq(dsq), .dwi(dwi), .dwq(dwq), .esi(esi), .esq(esq), .ewi(ewi), .ewq(ewq),
    .th_e0(th_e0), .th_e1(th_e1), .th_e2(th_e2), .th_ee(th_ee), .th_er(th_er),
    .th_o0(th_o0), .th_o1(th_o1), .th_o2(th_o2), .th_oe(th_oe),
    .word_data(word_data), .word_edge(word_edge), .word_err(word_err), .word_valid(word_valid),
    .prbs_gen(prbs_gen), .state(state), .tx_ready(tx_ready), .locked(locked), .trained(trained),
    .flag_cal(flag_cal), .flag_lock(flag_lock), .flag_adapt(flag_adapt), .prbs_locked(prbs_locked),
    .link_lost(link_lost), .reg_addr(reg_addr), .reg_wr(reg_wr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata));

  // every output, in port order, with its name
  localparam int NPORTS = 33;
  localparam int NBITS = 2 + 1 + 1 + 6 + 6 + 1 + 1 + 6 + 6 + 9 * 7 + 128 + 64 + 32 + 1 + 64 + 4 + 8 + 16;
  logic [NBITS-1:0] outs;
  assign outs = {boost, dsi, dsq, dwi, dwq, esi, esq, ewi, ewq,
                 th_e0, th_e1, th_e2, th_ee, th_er, th_o0, th_o1, th_o2, th_oe,
                 word_data, word_edge, word_err, word_valid, prbs_gen, state,
                 tx_ready, locked, trained, flag_cal, flag_lock, flag_adapt, prbs_locked, link_lost, reg_rdata};
  string names [NPORTS] = '{"boost", "dsi", "dsq", "dwi", "dwq", "esi", "esq", "ewi", "ewq",
                            "th_e0", "th_e1", "th_e2", "th_ee", "th_er", "th_o0", "th_o1", "th_o2", "th_oe",
                            "word_data", "word_edge", "word_err", "word_valid", "prbs_gen", "state",
                            "tx_ready", "locked", "trained", "flag_cal", "flag_lock", "flag_adapt",
                            "prbs_locked", "link_lost", "reg_rdata"};
  int widths [NPORTS] = '{2, 1, 1, 6, 6, 1, 1, 6, 6, 7, 7, 7, 7, 7, 7, 7, 7, 7, 128, 64, 32, 1, 64, 4,
                          1, 1, 1, 1, 1, 1, 1, 1, 16};

  logic [NBITS-1:0] ever_unknown = '0;
  int samples = 0;
  integer seed = 21;

  task automatic sample();
    for (int i = 0; i < NBITS; i++)
      if (outs[i] === 1'bx || outs[i] === 1'bz) ever_unknown[i] = 1'b1;
    samples++;
  endtask

  always #1600 ckw = ~ckw;

  initial begin
    int n_unknown, msb;
    q = '0;
    #100 rst_n = 1'b0;               // the reset asserts at 0.1 ns, from the unknown level of power-up
    #900;                            // 1 ns, before the first ckw edge (1.6 ns)
    sample();
    repeat (8) begin @(posedge ckw); #500; sample(); q = {$urandom(seed), $urandom(seed), $urandom(seed), $urandom(seed)}; end
    @(negedge ckw) rst_n = 1'b1;
    repeat (POST_CYCLES) begin
      @(posedge ckw); #500; sample();
      q = {$urandom(seed), $urandom(seed), $urandom(seed), $urandom(seed)};
    end
    n_unknown = 0;
    for (int i = 0; i < NBITS; i++) if (ever_unknown[i]) n_unknown++;
    // names of the ports with an unknown bit (port order is msb first in outs)
    msb = NBITS;
    for (int p = 0; p < NPORTS; p++) begin
      logic any;
      any = 1'b0;
      for (int b = 0; b < widths[p]; b++) if (ever_unknown[msb - 1 - b]) any = 1'b1;
      if (any) $display("tb_reset: unknown bits on %s", names[p]);
      msb = msb - widths[p];
    end
    if (msb != 0) $display("tb_reset: port list and widths disagree (%0d bits left)", msb);
    $display("samples = %0d", samples);
    $display("checked_outputs = %0d", (msb == 0) ? NBITS : 0);
    $display("unknown_outputs = %0d", n_unknown);
    $finish;
  end
endmodule
