// rnm_pi: one phase interpolator with its limiting buffer, pidac and clock buffer, as a clock source.
// The I clock of the bench rises through zero at t = n TCK (Q lags by 90 deg); the PI's output, at the
// slicers' clock input, crosses delay(code) later:
//     rising edge n:  t = n TCK + delay(code) + k TCK,    falling edge: half a period later,
// delay(code) being the table of the PI bench (I crossing to the ckbuf output, all 64 codes, INL
// included) and k the whole turns the code has made (63 -> 0 counts one forward). The code is read from
// the pins (si, sq, wi, wq) through tables/pi_codes.hex at each half period; pins that match no code of
// the table leave the code as it was (code 0 at start), and are an error after BAD_PIN_HALVES halves. The duty cycle is taken as 50 %, and the clock has
// no jitter of its own (the bench's I and Q are ideal).
// File: pi.par in +model_dir: "delay_ps_s<s>" (64 values, ps, rising with the code) per set.
// Plusarg: +pi_table=FILE (default tables/pi_codes.hex).
`timescale 1ps / 1fs
`default_nettype none
// Lint: the model is event driven in real time: blocking assignments in its edge-triggered
// processes are meant (each sample and decision is computed at its instant), and its delays are real.
/* verilator lint_off BLKSEQ */
/* verilator lint_off ZERODLY */
/* verilator lint_off SYNCASYNCNET */

module rnm_pi
  import lavrel_model_pkg::*;
#(
  parameter string NAME = "data",
  parameter int BAD_PIN_HALVES = 256   // 25.6 ns: a logic in reset drives its pins within a few words
) (
  input  wire logic       si,
  input  wire logic       sq,
  input  wire logic [5:0] wi,
  input  wire logic [5:0] wq,
  input  real             w_t,
  input  real             w_vcc,
  input  real             w_vdd,
  output logic            ck,
  output int              code,           // code in use, 0..63
  output real             phase_ps        // delay(code) + k TCK of the next edges
);
  real delay_s [N_SETS][PI_CODES];
  logic [15:0] table_w [PI_CODES];
  int  seen, turns, code_unwrapped;
  int  bad_reads;                 // consecutive half periods with pins that are no code

  initial begin : load
    string key, path, tpath;
    real vals [FE_POINTS];
    int fd, n;
    seen = 0;
    path = {model_dir(), "/pi.par"};
    fd = $fopen(path, "r");
    a_pi_file: assert (fd != 0) else $fatal(1, "rnm_pi: cannot open %s", path);
    n = 0;
    while (n != -1) begin
      bit found;
      n = read_record(fd, key, vals);
      if (n != -1) begin   // a record
      found = 0;
      for (int s = 0; s < N_SETS; s++)
        if (key == $sformatf("delay_ps_s%0d", s)) begin
          a_pi_n: assert (n == PI_CODES) else $fatal(1, "rnm_pi: %s has %0d values", key, n);
          for (int c = 0; c < PI_CODES; c++) delay_s[s][c] = vals[c];
          found = 1; seen++;
        end
      a_pi_key: assert (found) else $fatal(1, "rnm_pi: unknown key '%s' in %s", key, path);
      end
    end
    $fclose(fd);
    a_pi_sets: assert (seen == 1 || seen == N_SETS) else $fatal(1, "rnm_pi: %0d sets of delays", seen);
    for (int s = seen; s < N_SETS; s++) delay_s[s] = delay_s[0];
    for (int s = 0; s < N_SETS; s++)
      for (int c = 1; c < PI_CODES; c++)
        a_pi_rising: assert (delay_s[s][c] > delay_s[s][c - 1] - 0.25 * TCK_PS / PI_CODES)
          else $fatal(1, "rnm_pi: set %0d: the delay falls from code %0d to %0d", s, c - 1, c);
    if (!$value$plusargs("pi_table=%s", tpath)) tpath = "tables/pi_codes.hex";
    $readmemh(tpath, table_w);
    for (int c = 0; c < PI_CODES; c++)
      a_pi_table: assert (!$isunknown(table_w[c])) else $fatal(1, "rnm_pi: %s: code %0d missing", tpath, c);
  end

  // the code whose table word is {si, sq, wi, wq}; -1 if none
  /* verilator lint_off UNUSEDSIGNAL */   // c: 0..63
  function automatic int decode(input logic si_, input logic sq_, input logic [5:0] wi_, input logic [5:0] wq_);
    for (int c = 0; c < PI_CODES; c++)
      if (table_w[c][13:0] == {si_, sq_, wi_, wq_}) return c;
    return -1;
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  /* verilator lint_off UNUSEDSIGNAL */   // c: 0..63
  function automatic real delay_of(input int c);
    return delay_s[0][c] + w_t * (delay_s[1][c] - delay_s[0][c]) + w_vcc * (delay_s[2][c] - delay_s[0][c]) +
           w_vdd * (delay_s[3][c] - delay_s[0][c]);
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  // the code at the pins, and the whole turns it has made
  task automatic read_code();
    int c, dc;
    c = decode(si, sq, wi, wq);
    if (c < 0) begin
      // pins that are no code (the logic before its reset, say) leave the code as it was; for longer
      // than BAD_PIN_HALVES half periods they are an error
      bad_reads++;
      a_pi_code: assert (bad_reads <= BAD_PIN_HALVES)
        else $error("rnm_pi %s: pins si %b sq %b wi %0d wq %0d are no code of the table", NAME, si, sq, wi, wq);
      return;
    end
    bad_reads = 0;
    dc = ((c - code + PI_CODES + PI_CODES / 2) % PI_CODES) - PI_CODES / 2;   // step, -32..31
    code_unwrapped = code_unwrapped + dc;
    code = c;
    turns = (code_unwrapped - c) / PI_CODES;
    phase_ps = delay_of(c) + real'(turns) * TCK_PS;
  endtask

  initial begin : run
    longint n_half;
    real t_next;
    ck = 0;
    code = 0;
    bad_reads = 0;
    code_unwrapped = 0;
    turns = 0;
    n_half = 2;
    #0.001;                       // the pins and the tables are set at time 0
    begin
      int c0;
      c0 = decode(si, sq, wi, wq);
      if (c0 < 0) c0 = 0;         // pins not yet driven: code 0 until they are (read_code)
      code = c0;
      code_unwrapped = c0;
      phase_ps = delay_of(c0);
    end
    forever begin
      t_next = real'(n_half) * 0.5 * TCK_PS + phase_ps;
      if (t_next < $realtime + PI_MIN_HALF_PS) t_next = $realtime + PI_MIN_HALF_PS;
      #(t_next - $realtime);
      ck = ~ck;
      n_half++;
      read_code();
    end
  end
endmodule
