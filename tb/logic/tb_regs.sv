// tb_regs: the register port and the forcing paths of lavrel_logic, against the map of docs/logic.md.
// Reset values of CTRL, FORCE_PI and TH_FORCE; a write and read-back of each writable register; forced
// thresholds reach the nine pins (each slicer its own code); a forced data PI code gives the pins of
// that code and the edge PI the pins of code + 16, both computed here from the block list's rule
// (wi = round(63 |cos|), wq = round(63 |sin|), si = cos < 0, sq = sin < 0; code c at c x 5.625 deg);
// boost reaches its pins; restart returns the sequencer to calibration; train_en low holds it in IDLE.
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
    // restart: training on again, restart pulse: calibration
    wr(6'h00, 16'h820f);
    repeat (4) @(posedge ckw);
    rd(6'h01, d); if (d[3:0] !== 4'd1) fail($sformatf("state %0d after restart, expected CAL_A (1)", d[3:0]));
    rd(6'h00, d); if (d[15] !== 1'b0) fail("restart bit reads 1");
    rd(6'h3f, d); if (d !== 16'h0000) fail($sformatf("unused address reads %h", d));
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
