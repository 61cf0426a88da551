// tb_open_loop: the model of the Lavrel slice with fixed codes (no logic): the bench transmitter's
// PRBS7 through lavrel_rx_model, codes from plusargs, a bounded number of words.
// Prints, as name = number: words, bits, est_bit_errors, est_ber, bit_errors (margin monitor), q_min;
// +q_out=FILE writes each word q (hex) with the number of symbols sent so far, for the tests.
// Plusargs: +model_dir=DIR (parameters) +words=N +boost=B +dcode=C (edge code = C + 16)
//   +th_<s>=N for s in e0 e1 e2 ee er o0 o1 o2 oe (default 64) +ppm=X +rj_ps=X +sj_uipp=X +sj_hz=X
//   +swing=X +temp=X +vcc=X +vdd=X +seed=N +div_state=N +t_first_ps=X +noise_scale=X +quiet_words=N
//   +estimate=0|1 (margin monitor, default 1)
`timescale 1ps / 1fs
`default_nettype none

module tb_open_loop;
  import lavrel_model_pkg::*;

  logic line_ev, quiet, estimate;
  real  line_a, line_tau, line_tau_det, sj_now;
  int   line_level;
  longint unsigned symbols;
  real  ppm, rj_ps, sj_uipp, sj_hz, swing, temp_c, vcc, vdd;
  logic [1:0] boost;
  logic [13:0] dword, eword;
  logic [6:0] th [N_SLICERS];
  logic [111:0] q;
  logic ckw;
  real  est;
  longint bits, berr;
  real  qmin;
  logic [15:0] table_w [PI_CODES];
  int   dcode, words, quiet_words, b;

  rnm_tx_bench u_tx (.quiet(quiet), .const_level(0), .stress_on(1'b0), .ppm(ppm), .rj_ps(rj_ps), .sj_uipp(sj_uipp), .sj_freq_hz(sj_hz),
                     .swing(swing), .line_ev(line_ev), .line_a(line_a), .line_level(line_level),
                     .line_tau_ps(line_tau), .line_tau_det_ps(line_tau_det), .sj_uipp_now(sj_now),
                     .symbols(symbols));

  lavrel_rx_model u_rx (
    .line_ev(line_ev), .line_a(line_a), .line_level(line_level), .line_tau_ps(line_tau),
    .line_tau_det_ps(line_tau_det), .rj_ps(rj_ps), .vcc(vcc), .vdd(vdd), .temp_c(temp_c),
    .boost0(boost[0]), .boost1(boost[1]),
    .dsi(dword[13]), .dsq(dword[12]), .dwi(dword[11:6]), .dwq(dword[5:0]),
    .esi(eword[13]), .esq(eword[12]), .ewi(eword[11:6]), .ewq(eword[5:0]),
    .th_e0(th[SL_E0]), .th_e1(th[SL_E1]), .th_e2(th[SL_E2]), .th_ee(th[SL_EE]), .th_er(th[SL_ER]),
    .th_o0(th[SL_O0]), .th_o1(th[SL_O1]), .th_o2(th[SL_O2]), .th_oe(th[SL_OE]),
    .q(q), .ckw(ckw),
    .mon_estimate(estimate), .mon_clear(quiet), .mon_est_bit_errors(est), .mon_bits(bits),
    .mon_bit_errors(berr), .mon_q_min(qmin));

  initial begin : setup
    string names [N_SLICERS];
    string tpath;
    int v;
    names = '{"e0", "e1", "e2", "ee", "er", "o0", "o1", "o2", "oe"};
    if (!$value$plusargs("pi_table=%s", tpath)) tpath = "tables/pi_codes.hex";
    $readmemh(tpath, table_w);
    if (!$value$plusargs("words=%d", words)) words = 100;
    if (!$value$plusargs("estimate=%d", v)) v = 1;
    estimate = (v != 0);
    if (!$value$plusargs("quiet_words=%d", quiet_words)) quiet_words = 8;
    if (!$value$plusargs("boost=%d", b)) b = 2;
    if (!$value$plusargs("dcode=%d", dcode)) dcode = 0;
    if (!$value$plusargs("ppm=%f", ppm)) ppm = 0.0;
    if (!$value$plusargs("rj_ps=%f", rj_ps)) rj_ps = 0.0;
    if (!$value$plusargs("sj_uipp=%f", sj_uipp)) sj_uipp = 0.0;
    if (!$value$plusargs("sj_hz=%f", sj_hz)) sj_hz = 0.0;
    if (!$value$plusargs("swing=%f", swing)) swing = 1.0;
    if (!$value$plusargs("temp=%f", temp_c)) temp_c = 27.0;
    if (!$value$plusargs("vcc=%f", vcc)) vcc = 2.5;
    if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.2;
    for (int s = 0; s < N_SLICERS; s++) begin
      if (!$value$plusargs({"th_", names[s], "=%d"}, v)) v = TDAC_MID;
      th[s] = 7'(v);
    end
    boost = 2'(b);
    dword = table_w[dcode % PI_CODES][13:0];
    eword = table_w[(dcode + PI_EDGE_OFFSET) % PI_CODES][13:0];
    quiet = (quiet_words > 0);
  end

  initial begin : run
    int fd, n;
    string qpath;
    fd = 0;
    if ($value$plusargs("q_out=%s", qpath)) begin
      fd = $fopen(qpath, "w");
      a_tb_qout: assert (fd != 0) else $fatal(1, "tb_open_loop: cannot write %s", qpath);
    end
    n = 0;
    // (a bounded while loop: Verilator 5.046 miscompiles a break out of a timed forever loop)
    while (n < words) begin
      @(posedge ckw);
      n++;
      if (n == quiet_words) quiet = 0;
      if (fd != 0) $fdisplay(fd, "%0d %h", symbols, q);
    end
    if (fd != 0) $fclose(fd);
    $display("words = %0d", n);
    $display("bits = %0d", bits);
    $display("est_bit_errors = %.6e", est);
    $display("est_ber = %.6e", bits > 0 ? est / real'(bits) : 1.0);
    $display("bit_errors = %0d", berr);
    $display("q_min = %.4f", qmin);
    $display("lvl_mean_e_mv = %.3f %.3f %.3f %.3f", u_rx.u_mon.lvl_mean_mv[0][0], u_rx.u_mon.lvl_mean_mv[0][1],
             u_rx.u_mon.lvl_mean_mv[0][2], u_rx.u_mon.lvl_mean_mv[0][3]);
    $display("code_pi_data = %0d", u_rx.code_d);
    $display("sim_time_ns = %.3f", $realtime / 1000.0);
    $finish;
  end
endmodule
