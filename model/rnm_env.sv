// rnm_env: the interpolation weights of the model's parameter sets, from temperature and supplies.
// Equation: a parameter p at (T, vcc, vdd) is
//     p = p0 + w_t (p1 - p0) + w_vcc (p2 - p0) + w_vdd (p3 - p0),
//     w_t = (T - T0) / (T1 - T0),  w_vcc = (vcc - vcc0) / (vcc2 - vcc0),  w_vdd = (vdd - vdd0) / (vdd3 - vdd0),
// where set 0 is the reference (T0, vcc0, vdd0), set 1 differs from it in temperature alone, set 2 in
// vcc alone and set 3 in vdd alone; all four come from block simulations at one process corner
// (benches/model_params.py). A file of one set gives zero weights: every block uses set 0.
// File: env.par in +model_dir: "sets 1 n", then "env_s<k> 3 T vcc vdd" for each set k.
`timescale 1ps / 1fs
`default_nettype none
// Lint: the model is event driven in real time: blocking assignments in its edge-triggered
// processes are meant (each sample and decision is computed at its instant), and its delays are real.
/* verilator lint_off BLKSEQ */
/* verilator lint_off ZERODLY */
/* verilator lint_off SYNCASYNCNET */

module rnm_env
  import lavrel_model_pkg::*;
(
  input  real temp_c,          // die temperature, C
  input  real vcc,             // CML supply, V
  input  real vdd,             // CMOS supply, V
  output real w_t,
  output real w_vcc,
  output real w_vdd,
  output int  n_sets           // 1 or N_SETS, once loaded
);
  real anchor [N_SETS][3];     // T, vcc, vdd of each set

  initial begin : load
    string key, path;
    real vals [FE_POINTS];
    int fd, n;
    bit seen [N_SETS];
    n_sets = 0;
    path = {model_dir(), "/env.par"};
    fd = $fopen(path, "r");
    a_env_file: assert (fd != 0) else $fatal(1, "rnm_env: cannot open %s", path);
    n = 0;
    while (n != -1) begin
      n = read_record(fd, key, vals);
      if (n != -1) begin   // a record
      a_env_record: assert (n >= 0) else $fatal(1, "rnm_env: garbled record after '%s' in %s", key, path);
      if (key == "sets") n_sets = int'(vals[0]);
      else begin
        automatic bit found = 0;
        for (int k = 0; k < N_SETS; k++)
          if (key == $sformatf("env_s%0d", k)) begin
            a_env_n: assert (n == 3) else $fatal(1, "rnm_env: %s needs 3 values", key);
            for (int i = 0; i < 3; i++) anchor[k][i] = vals[i];
            seen[k] = 1;
            found = 1;
          end
        a_env_key: assert (found) else $fatal(1, "rnm_env: unknown key '%s' in %s", key, path);
      end
      end
    end
    $fclose(fd);
    a_env_sets: assert (n_sets == 1 || n_sets == N_SETS)
      else $fatal(1, "rnm_env: %0d sets; 1 or %0d expected", n_sets, N_SETS);
    for (int k = 0; k < n_sets; k++)
      a_env_anchor: assert (seen[k]) else $fatal(1, "rnm_env: env_s%0d missing", k);
    if (n_sets == N_SETS) begin
      a_env_axes: assert (anchor[1][0] != anchor[0][0] && anchor[1][1] == anchor[0][1] && anchor[1][2] == anchor[0][2] &&
                          anchor[2][1] != anchor[0][1] && anchor[2][0] == anchor[0][0] && anchor[2][2] == anchor[0][2] &&
                          anchor[3][2] != anchor[0][2] && anchor[3][0] == anchor[0][0] && anchor[3][1] == anchor[0][1])
        else $fatal(1, "rnm_env: each of sets 1, 2, 3 must differ from set 0 in its own variable alone");
    end
  end

  always_comb begin
    if (n_sets == N_SETS) begin
      w_t   = (temp_c - anchor[0][0]) / (anchor[1][0] - anchor[0][0]);
      w_vcc = (vcc - anchor[0][1]) / (anchor[2][1] - anchor[0][1]);
      w_vdd = (vdd - anchor[0][2]) / (anchor[3][2] - anchor[0][2]);
    end else begin
      w_t = 0.0;
      w_vcc = 0.0;
      w_vdd = 0.0;
    end
  end

  // The sets are measured at the ends of the range: the model interpolates and does not extrapolate
  // beyond 10 % of a span (temperature -20 to 110 C, each supply within 5 %).
  always @(w_t or w_vcc or w_vdd) begin
    if (n_sets == N_SETS) begin
      a_env_range: assert (w_t > -0.1 && w_t < 1.1 && w_vcc > -0.1 && w_vcc < 1.1 && w_vdd > -0.1 && w_vdd < 1.1)
        else $error("rnm_env: %.1f C, vcc %.3f V, vdd %.3f V lie outside the measured sets", temp_c, vcc, vdd);
    end
  end
endmodule
