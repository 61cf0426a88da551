// tb_regs: the register port and the forcing paths of lavrel_logic, against the map of docs/logic.md.
// Reset values of CTRL, FORCE_PI and TH_FORCE; a write and read-back of each writable register; forced
// thresholds reach the nine pins (each slicer its own code); a forced data PI code gives the pins of
// that code and the edge PI the pins of code + 16, both computed here from the block list's rule
// (wi = round(63 |cos|), wq = round(63 |sin|), si = cos < 0, sq = sin < 0; code c at c x 5.625 deg);
// boost reaches its pins; restart returns the sequencer to calibration; train_en low holds it in IDLE.
// A restart write (CTRL bit 15) leaves every other bit of CTRL as it was (0x8000 and 0x80f0 after
// 0x0305). STATUS[14] on a quiet input (q = 0: every engine walks down to code 0): set in FAIL with
// flag_cal, held there (read four times over 200 words), cleared by a restart and by train_en low.
// LINK (0x0C) and EVENTS (0x0D) of lavrel_logic read 0 here: on these inputs the sequencer never reaches traffic.
// A second lavrel_regs on its own (u_rg) with inputs that change every cycle: ERR_LO, ERR_HI, WORDS_LO,
// WORDS_HI read in that order (three cycles apart) give the four halves of one edge's counters; LINK and
// EVENTS read their inputs; a write to 0x0C or 0x0D pulses link_clear for one cycle, writes elsewhere
// not; a write to 0x05 pulses prbs_clear for one cycle.
// Port timing (docs/logic.md): a write reaches its register one edge after it is presented; a read
// returns the register two edges after its address.
`default_nettype none

module tb_regs;
  import lavrel_pkg::*;
  logic ckw = 1'b0, rst_n = 1'bx;
  always #1600 ckw = ~ckw;
  logic [111:0] q = '0;
  logic [5:0] reg_addr = '0; logic reg_wr = 1'b0; logic [15:0] reg_wdata = '0, reg_rdata;
  logic [1:0] boost; logic dsi, dsq, esi, esq; logic [5:0] dwi, dwq, ewi, ewq;
  logic [6:0] th [9];
  logic [127:0] word_data; logic [63:0] word_edge; logic [31:0] word_err; logic word_valid;
  logic [63:0] prbs_gen; logic [3:0] state;
  logic tx_ready, locked, trained, flag_cal, flag_lock, flag_adapt, prbs_locked;
  int failures = 0;

  // a second register block on its own, its status inputs driven here
  logic [5:0] r2_addr = '0; logic r2_wr = 1'b0; logic [15:0] r2_wdata = '0, r2_rdata;
  logic [15:0] kcount = '0;                         // changes every cycle
  logic [31:0] r2_err, r2_words;
  logic [15:0] r2_link = 16'ha5c3, r2_events = 16'h1e78;
  logic r2_link_clear, r2_prbs_clear, r2_restart;
  int link_pulses = 0, link_long = 0, clear_pulses = 0;
  logic r2_link_clear_d = 1'b0;
  assign r2_err   = {kcount, kcount ^ 16'h5a5a};
  assign r2_words = {~kcount, kcount + 16'h1234};
  always @(posedge ckw) kcount <= kcount + 16'd1;
  always @(posedge ckw) begin
    #1;
    if (r2_link_clear && !r2_link_clear_d) link_pulses++;
    if (r2_link_clear && r2_link_clear_d) link_long++;
    if (r2_prbs_clear) clear_pulses++;
    r2_link_clear_d = r2_link_clear;
  end
  lavrel_regs u_rg (
    .clk(ckw), .rst_n(rst_n === 1'b1), .reg_addr(r2_addr), .reg_wr(r2_wr), .reg_wdata(r2_wdata),
    .reg_rdata(r2_rdata), .train_en(), .cdr_en(), .track_en(), .prbs_en(), .odd_lead(), .force_pi(),
    .force_th(), .boost(), .restart(r2_restart), .prbs_clear(r2_prbs_clear), .link_clear(r2_link_clear),
    .force_pi_code(), .force_th_flat(), .status(16'h0), .pi_data(6'd0), .pi_edge(6'd0), .freq16(16'h0),
    .prbs_errors(r2_err), .prbs_words(r2_words), .lvl_flat(32'h0), .train_words(16'h0),
    .link_status(r2_link), .link_events(r2_events), .th_flat('0), .zero_flat('0));

  task automatic wr2(input logic [5:0] a, input logic [15:0] d);
    @(negedge ckw); r2_addr = a; r2_wdata = d; r2_wr = 1'b1;
    @(negedge ckw); r2_wr = 1'b0; r2_addr = 6'h3f;
  endtask
  task automatic rd2(input logic [5:0] a, output logic [15:0] d);
    @(negedge ckw); r2_addr = a;
    @(negedge ckw); r2_addr = 6'h3f;
    @(negedge ckw); d = r2_rdata;
  endtask

  lavrel_logic dut (
    .ckw(ckw), .rst_n(rst_n), .q(q), .boost(boost),
    .dsi(dsi), .dsq(dsq), .dwi(dwi), .dwq(dwq), .esi(esi), .esq(esq), .ewi(ewi), .ewq(ewq),
    .th_e0(th[0]), .th_e1(th[1]), .th_e2(th[2]), .th_ee(th[3]), .th_er(th[4]),
    .th_o0(th[5]), .th_o1(th[6]), .th_o2(th[7]), .th_oe(th[8]),
    .word_data(word_data), .word_edge(word_edge), .word_err(word_err), .word_valid(word_valid),
    .prbs_gen(prbs_gen), .state(state), .tx_ready(tx_ready), .locked(locked), .trained(trained),
    .flag_cal(flag_cal), .flag_lock(flag_lock), .flag_adapt(flag_adapt), .prbs_locked(prbs_locked),
    .reg_addr(reg_addr), .reg_wr(reg_wr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata));

  task automatic fail(input string what);
    failures++;
    $display("tb_regs: FAIL: %s", what);
  endtask

  task automatic wr(input logic [5:0] a, input logic [15:0] d);
    @(negedge ckw); reg_addr = a; reg_wdata = d; reg_wr = 1'b1;
    @(negedge ckw); reg_wr = 1'b0;
  endtask

  // a read: the address is registered, the data follow one cycle later (two edges)
  task automatic rd(input logic [5:0] a, output logic [15:0] d);
    @(negedge ckw); reg_addr = a;
    @(negedge ckw);
    @(negedge ckw); d = reg_rdata;
  endtask

  function automatic logic [13:0] pins_of(input int c);
    real th, cs, sn;
    int wi, wq;
    th = 2.0 * 3.14159265358979 * c / 64.0;
    cs = $cos(th); sn = $sin(th);
    if (cs < 1e-12 && cs > -1e-12) cs = 0.0;
    if (sn < 1e-12 && sn > -1e-12) sn = 0.0;
    wi = $rtoi($floor(63.0 * ((cs < 0) ? -cs : cs) + 0.5));
    wq = $rtoi($floor(63.0 * ((sn < 0) ? -sn : sn) + 0.5));
    return {(cs < 0) ? 1'b1 : 1'b0, (sn < 0) ? 1'b1 : 1'b0, 6'(wi), 6'(wq)};
  endfunction

  initial begin
    logic [15:0] d;
    #100 rst_n = 1'b0;
    repeat (3) @(posedge ckw);
    @(negedge ckw) rst_n = 1'b1;
    repeat (3) @(posedge ckw);
    // reset values
    rd(6'h00, d); if (d !== 16'h020f) fail($sformatf("CTRL resets to %h, expected 020f", d));
    rd(6'h04, d); if (d !== 16'h0000) fail($sformatf("FORCE_PI resets to %h", d));
    for (int s = 0; s < 9; s++) begin
      rd(6'h10 + 6'(s), d); if (d !== 16'd64) fail($sformatf("TH_FORCE[%0d] resets to %0d", s, d));
    end
    if (boost !== 2'd2) fail($sformatf("boost pins %0d after reset, expected 2", boost));
    // training starts by itself: calibration
    rd(6'h01, d); if (d[3:0] !== 4'd1) fail($sformatf("state %0d after reset, expected CAL_A (1)", d[3:0]));
    // train_en low: IDLE
    wr(6'h00, 16'h020e);
    repeat (3) @(posedge ckw);
    rd(6'h01, d); if (d[3:0] !== 4'd0) fail($sformatf("state %0d with train_en low, expected IDLE", d[3:0]));
    // forced thresholds: each slicer its own code
    for (int s = 0; s < 9; s++) wr(6'h10 + 6'(s), 16'(10 + 13 * s));
    for (int s = 0; s < 9; s++) begin
      rd(6'h10 + 6'(s), d); if (d !== 16'(10 + 13 * s)) fail($sformatf("TH_FORCE[%0d] reads %0d", s, d));
    end
    wr(6'h00, 16'h0380);             // force_th, boost 3, training off
    repeat (4) @(posedge ckw); #1;   // the port register, the control register, the pin registers
    for (int s = 0; s < 9; s++) if (th[s] !== 7'(10 + 13 * s)) fail($sformatf("slicer %0d pins %0d, forced %0d", s, th[s], 10 + 13 * s));
    if (boost !== 2'd3) fail($sformatf("boost pins %0d, written 3", boost));
    for (int s = 0; s < 9; s++) begin
      rd(6'h20 + 6'(s), d); if (d[6:0] !== 7'(10 + 13 * s)) fail($sformatf("TH[%0d] reads %0d", s, d[6:0]));
    end
    // forced PI codes: every code, data and edge pins
    wr(6'h00, 16'h0340);             // force_pi, boost 3
    for (int c = 0; c < 64; c++) begin
      logic [13:0] pd, pe;
      wr(6'h04, 16'(c));
      repeat (4) @(posedge ckw); #1;   // the port register, FORCE_PI, acc, the pin registers
      pd = pins_of(c); pe = pins_of((c + 16) % 64);
      if ({dsi, dsq, dwi, dwq} !== pd) fail($sformatf("data PI pins for code %0d: %h, expected %h", c, {dsi, dsq, dwi, dwq}, pd));
      if ({esi, esq, ewi, ewq} !== pe) fail($sformatf("edge PI pins for code %0d: %h, expected %h", c, {esi, esq, ewi, ewq}, pe));
      rd(6'h02, d); if (d[5:0] !== 6'(c) || d[13:8] !== 6'((c + 16) % 64)) fail($sformatf("PI register %h for code %0d", d, c));
    end
    // restart: training on again, then a restart write: calibration, CTRL as it was
    wr(6'h00, 16'h020f);
    wr(6'h00, 16'h8000);
    repeat (4) @(posedge ckw);
    rd(6'h01, d); if (d[3:0] !== 4'd1) fail($sformatf("state %0d after restart, expected CAL_A (1)", d[3:0]));
    rd(6'h00, d); if (d[15] !== 1'b0) fail("restart bit reads 1");
    if (d !== 16'h020f) fail($sformatf("CTRL reads %h after a restart write of 8000, was 020f", d));
    rd(6'h3f, d); if (d !== 16'h0000) fail($sformatf("unused address reads %h", d));
    // a restart write leaves every other bit of CTRL: 0x8000 and 0x80f0 after 0x0305
    wr(6'h00, 16'h0305);
    rd(6'h00, d); if (d !== 16'h0305) fail($sformatf("CTRL reads %h, written 0305", d));
    wr(6'h00, 16'h8000);
    repeat (2) @(posedge ckw);
    rd(6'h00, d); if (d !== 16'h0305) fail($sformatf("CTRL reads %h after a restart write of 8000, was 0305", d));
    if (boost !== 2'd3) fail($sformatf("boost pins %0d after a restart write, were 3", boost));
    wr(6'h00, 16'h80f0);
    repeat (2) @(posedge ckw);
    rd(6'h00, d); if (d !== 16'h0305) fail($sformatf("CTRL reads %h after a restart write of 80f0, was 0305", d));
    rd(6'h01, d); if (d[3:0] !== 4'd1) fail($sformatf("state %0d after a restart write, expected CAL_1 (1)", d[3:0]));
    // STATUS[14]: q = 0 (a quiet input deciding 0 everywhere): the engines walk down to code 0 and stop
    // there; the walk times out (flag_cal, FAIL) and bit 14 stays set in FAIL until a restart
    wr(6'h00, 16'h020f);
    wr(6'h00, 16'h8000);
    begin
      int n;
      n = 0;
      while (state !== ST_FAIL && n < 2 * CAL_TIMEOUT) begin @(posedge ckw); n++; end
      $display("words_to_fail = %0d", n);
    end
    for (int k = 0; k < 4; k++) begin
      rd(6'h01, d);
      if (d[3:0] !== 4'd15 || d[7] !== 1'b1) fail($sformatf("STATUS %h on a quiet input: expected FAIL with flag_cal", d));
      if (d[14] !== 1'b1) fail($sformatf("STATUS[14] reads 0 in FAIL after the walk timed out at a range end (read %0d)", k));
      repeat (50) @(posedge ckw);
    end
    wr(6'h00, 16'h8000);
    repeat (4) @(posedge ckw);
    rd(6'h01, d);
    if (d[14] !== 1'b0) fail("STATUS[14] still set after a restart");
    if (d[3:0] !== 4'd1) fail($sformatf("state %0d after a restart from FAIL, expected CAL_1", d[3:0]));
    begin
      int n;
      n = 0;
      while (state !== ST_FAIL && n < 2 * CAL_TIMEOUT) begin @(posedge ckw); n++; end
    end
    rd(6'h01, d); if (d[14] !== 1'b1) fail("STATUS[14] not set in FAIL a second time");
    wr(6'h00, 16'h020e);             // train_en low: IDLE
    repeat (4) @(posedge ckw);
    rd(6'h01, d);
    if (d[14] !== 1'b0 || d[3:0] !== 4'd0) fail($sformatf("STATUS %h with train_en low: expected IDLE, bit 14 clear", d));
    // LINK and EVENTS of the logic: 0, as the sequencer never reached traffic
    rd(6'h0c, d); if (d !== 16'h0000) fail($sformatf("LINK reads %h", d));
    rd(6'h0d, d); if (d !== 16'h0000) fail($sformatf("EVENTS reads %h", d));
    // the register block on its own: the counters' snapshot
    for (int k = 0; k < 3; k++) begin
      logic [15:0] elo, ehi, wlo, whi, kk;
      rd2(6'h05, elo); rd2(6'h06, ehi); rd2(6'h07, wlo); rd2(6'h08, whi);
      kk = elo ^ 16'h5a5a;
      if (ehi !== kk || wlo !== kk + 16'h1234 || whi !== ~kk)
        fail($sformatf("snapshot: ERR %h %h, WORDS %h %h are not one edge's counters", ehi, elo, whi, wlo));
      repeat (7 * k + 1) @(posedge ckw);
    end
    // without a new read of ERR_LO the snapshot stays
    begin
      logic [15:0] a, b;
      rd2(6'h06, a); repeat (20) @(posedge ckw); rd2(6'h06, b);
      if (a !== b) fail($sformatf("ERR_HI moved from %h to %h with no read of ERR_LO", a, b));
    end
    // LINK and EVENTS read their inputs
    rd2(6'h0c, d); if (d !== 16'ha5c3) fail($sformatf("LINK reads %h, input a5c3", d));
    rd2(6'h0d, d); if (d !== 16'h1e78) fail($sformatf("EVENTS reads %h, input 1e78", d));
    r2_link = 16'h0109; r2_events = 16'h0203;
    rd2(6'h0c, d); if (d !== 16'h0109) fail($sformatf("LINK reads %h, input 0109", d));
    rd2(6'h0d, d); if (d !== 16'h0203) fail($sformatf("EVENTS reads %h, input 0203", d));
    // link_clear: one cycle for each write to 0x0C or 0x0D, none for writes elsewhere
    repeat (3) @(posedge ckw);
    if (link_pulses != 0 || clear_pulses != 0) fail($sformatf("%0d link_clear and %0d prbs_clear pulses before any write", link_pulses, clear_pulses));
    wr2(6'h0c, 16'hffff); repeat (3) @(posedge ckw);
    if (link_pulses != 1) fail($sformatf("%0d link_clear pulses after a write to LINK", link_pulses));
    wr2(6'h0d, 16'h0000); repeat (3) @(posedge ckw);
    if (link_pulses != 2) fail($sformatf("%0d link_clear pulses after a write to EVENTS", link_pulses));
    wr2(6'h0b, 16'hffff); wr2(6'h0e, 16'hffff); wr2(6'h05, 16'h0000); repeat (3) @(posedge ckw);
    if (link_pulses != 2) fail($sformatf("link_clear pulsed on a write to 0x0B, 0x0E or 0x05 (%0d pulses)", link_pulses));
    if (link_long != 0) fail($sformatf("link_clear high for more than one cycle (%0d)", link_long));
    if (clear_pulses != 1) fail($sformatf("prbs_clear high %0d cycles after one write to 0x05", clear_pulses));
    rd2(6'h06, d); if (d !== 16'h0000) fail($sformatf("ERR_HI reads %h after a write to 0x05 cleared it", d));
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
