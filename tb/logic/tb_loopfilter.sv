// tb_loopfilter: lavrel_loopfilter against the filter's equations in real numbers:
//     f <- clip(f + K_I v, +-1 code), acc <- acc + K_P v + f, code = floor(acc) mod 64
// (acc takes f as it stood two edges before: the design prepares K_P v + f in registers from f)
// with K_P = 1/4 and K_I = 1/128 code typed in here (the design's values, not read from the package),
// over 4000 seeded random votes with a bias (so that f moves and saturates), then force and hold.
`default_nettype none

module tb_loopfilter;
  import lavrel_pkg::*;
  logic clk = 0, rst_n = 0;
  always #1600 clk = ~clk;
  logic run = 0, up = 0, dn = 0, force_en = 0;
  logic [5:0] force_code = '0;
  logic [15:0] acc;
  logic signed [12:0] freq;
  int failures = 0;
  integer seed = 5;

  lavrel_loopfilter dut (.clk(clk), .rst_n(rst_n), .run(run), .up(up), .dn(dn), .f_clear(1'b0), .force_en(force_en),
                         .force_code(force_code), .acc(acc), .freq(freq));

  real f_ref = 0.0, f_prev = 0.0, acc_ref = 0.0;
  localparam real KP_REF = 0.25, KI_REF = 1.0 / 128.0, FMAX_REF = 1.0;

  task automatic check_state(input string what);
    real acc_dut, f_dut;
    int code_ref;
    acc_dut = acc / 1024.0;
    f_dut = freq / 1024.0;
    code_ref = int'($floor(acc_ref)) % 64;
    if (code_ref < 0) code_ref += 64;
    if (acc[15:10] != code_ref || (f_dut - f_ref) > 1e-9 || (f_ref - f_dut) > 1e-9) begin
      failures++;
      if (failures < 10)
        $display("tb_loopfilter: FAIL: %s: code %0d (ref %0d), f %.6f (ref %.6f)", what, acc[15:10], code_ref, f_dut, f_ref);
    end
  endtask

  initial begin
    int v, max_f_seen;
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1;
    run = 1;
    max_f_seen = 0;
    for (int n = 0; n < 4000; n++) begin
      int r;
      r = $urandom(seed) % 100;
      // votes biased up for the first half (f climbs to its ceiling), down after
      if (n < 2000) v = (r < 70) ? 1 : (r < 85) ? -1 : 0;
      else          v = (r < 60) ? -1 : (r < 80) ? 1 : 0;
      up = (v > 0); dn = (v < 0);
      @(posedge clk); #1;
      acc_ref = acc_ref + KP_REF * v + f_prev;
      f_prev = f_ref;
      f_ref = f_ref + KI_REF * v;
      if (f_ref > FMAX_REF) f_ref = FMAX_REF;
      if (f_ref < -FMAX_REF) f_ref = -FMAX_REF;
      acc_ref = acc_ref - 64.0 * $floor(acc_ref / 64.0);
      if (freq > max_f_seen) max_f_seen = freq;
      check_state($sformatf("vote %0d", n));
      @(negedge clk);
    end
    if (max_f_seen != 1024) begin failures++; $display("tb_loopfilter: FAIL: f never reached its ceiling (%0d)", max_f_seen); end
    // hold: run low keeps acc and f
    up = 1; dn = 0; run = 0;
    repeat (5) @(posedge clk);
    #1 check_state("hold");
    // force: acc = code, f = 0
    force_en = 1; force_code = 6'd45;
    @(posedge clk); #1;
    if (acc != {6'd45, 10'd0} || freq != 0) begin failures++; $display("tb_loopfilter: FAIL: force gave acc %h f %0d", acc, freq); end
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
