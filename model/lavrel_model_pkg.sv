// lavrel_model_pkg: constants and shared functions of the Lavrel real-number model.
// Units throughout the model: time in ps, voltage in mV (differential at the slicer inputs unless said),
// temperature in C, supplies in V. Every constant names its reason; the model's blocks take their
// measured values from parameter files written by benches/model_params.py from block simulations.
`timescale 1ps / 1fs
`default_nettype none
// Lint: the model is event driven in real time: blocking assignments in its edge-triggered
// processes are meant (each sample and decision is computed at its instant), and its delays are real.
/* verilator lint_off BLKSEQ */
/* verilator lint_off ZERODLY */
/* verilator lint_off SYNCASYNCNET */

package lavrel_model_pkg;

  // ---- rates (Lavrel specification: PAM4 at 10 GBd, half-rate clock at 5 GHz)
  localparam real UI_PS = 100.0;            // symbol period at 10 GBd
  localparam real TCK_PS = 200.0;           // ckd period: 5 GHz, two symbols a period
  localparam int  CKD_PER_WORD = 16;        // ckw = ckd / 16: div2, div2 and the CMOS divide-by-four
  localparam int  STREAMS = 7;              // even msb, even lsb, odd msb, odd lsb, even edge, odd edge, error
  localparam int  BITS_PER_STREAM = 16;     // bits of each stream in one 312.5 MHz word
  localparam int  WORD_BITS = STREAMS * BITS_PER_STREAM;   // 112: q[16 s + j]
  localparam int  WORD_LATENCY = 2;         // words from the last sample of a word to its q (1:4 CML, 1:4 CMOS, register)
  localparam real CKW_DELAY_PS = 25.0;      // ckw edge after its ckd edge; keeps ckw off every capture edge
                                            // (those sit at 0, 50, 100 and 150 ps of a ckd period)

  // ---- phase interpolators (block list: 64 codes a 5 GHz period, edge code = data code + 16)
  localparam int  PI_CODES = 64;            // codes per 5 GHz period, 5.625 deg = 3.125 ps each
  localparam int  PI_EDGE_OFFSET = 16;      // 90 deg of ckd = half a UI
  localparam real PI_MIN_HALF_PS = 25.0;    // shortest half period the model lets a large code jump make

  // ---- slicers and threshold DACs
  localparam int  N_SLICERS = 9;            // e0 e1 e2 ee er o0 o1 o2 oe
  localparam int  SL_E0 = 0, SL_E1 = 1, SL_E2 = 2, SL_EE = 3, SL_ER = 4;
  localparam int  SL_O0 = 5, SL_O1 = 6, SL_O2 = 7, SL_OE = 8;
  localparam int  TDAC_CODES = 128;         // 7-bit code, 0..127
  localparam int  TDAC_MID = 64;            // offset binary: code 64 = zero threshold
  // the error slicer's tdac carries a fixed offset of this many always-on units of its own unit devices
  // on its thp side (spice/tdac.sp, parameter nofs; ER_OFFSET_UNITS in spice/lavrel_rx.py): its
  // threshold is (code - 64 + ER_OFFSET_UNITS / 2) LSB, its zero near code 38
  localparam int  ER_OFFSET_UNITS = 52;
  // the outer data slicers' tdacs likewise: +OUTER_OFFSET_UNITS units (e2, o2), -OUTER_OFFSET_UNITS (e0, o0)
  localparam int  OUTER_OFFSET_UNITS = 48;
  function automatic int tdac_offset_units(input int index);   // index: e0 e1 e2 ee er o0 o1 o2 oe
    case (index)
      SL_ER:        return ER_OFFSET_UNITS;
      SL_E2, SL_O2: return OUTER_OFFSET_UNITS;
      SL_E0, SL_O0: return -OUTER_OFFSET_UNITS;
      default:      return 0;
    endcase
  endfunction

  // ---- bench transmitter (Lavrel specification: 800 mVppd into 100 ohm, i.e. 1.6 Vppd open circuit)
  localparam real TX_MV_PER_LEVEL = 1600.0 / 6.0;   // open-circuit differential mV per level unit (-3..+3)
  localparam real TX_LOOKAHEAD_PS = 1600.0; // boundaries are announced 16 UI early: sinusoidal jitter up to
                                            // +-16 UI moves no edge past its announcement
  /* verilator lint_off UNUSEDPARAM */
  localparam real TX_RJ_NOM_PS = 1.32;      // Lavrel specification: 1.32 ps rms random jitter
  /* verilator lint_on UNUSEDPARAM */

  // ---- front end response (channel + term + CTLE), from the AC block simulation
  localparam int  FE_PTS_PER_UI = 64;       // table step UI/64 = 1.5625 ps: the 20 ps edges get 13 points
  localparam int  FE_SPAN_UI = 60;          // 6 ns: the step response (the CTLE's doublet, about 1 ns, +24 % at
                                            // the slow cards) is within 0.2 % of its end value at every corner
  localparam int  FE_POINTS = FE_PTS_PER_UI * FE_SPAN_UI + 1;
  localparam int  N_BOOST = 4;              // CTLE boost codes 0..3
  localparam int  LINE_RING = 128;          // transitions held: 60 UI of span + 16 UI of look-ahead, all
                                            // boundaries changing, with room to spare

  // ---- drift: parameter sets at the ends of the range (benches/model_params.py)
  localparam int  N_SETS = 4;               // 0: reference; 1: other temperature; 2: vcc stepped; 3: vdd stepped

  // ---- random numbers: splitmix64 (a fixed, seeded sequence on every simulator) and Box-Muller.
  // The functions are pure: each block keeps its own state and steps it by RNG_GAMMA itself (Verilator
  // 5.046 neither reads nor writes an inout argument of a function called from an always block).
  localparam longint unsigned RNG_GAMMA = 64'h9E3779B97F4A7C15;

  // the output of splitmix64 for state z (z already stepped by RNG_GAMMA)
  function automatic longint unsigned rng_mix(input longint unsigned z);
    longint unsigned x;
    x = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    x = (x ^ (x >> 27)) * 64'h94D049BB133111EB;
    return x ^ (x >> 31);
  endfunction

  // uniform in (0, 1), never 0 or 1, from state z
  function automatic real rng_u01(input longint unsigned z);
    return (real'(rng_mix(z) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // standard normal from two successive states z1, z2: Box-Muller, one of the pair
  function automatic real rng_gauss2(input longint unsigned z1, input longint unsigned z2);
    return $sqrt(-2.0 * $ln(rng_u01(z1))) * $cos(6.283185307179586 * rng_u01(z2));
  endfunction

  // Gaussian tail Q(x) = 0.5 erfc(x / sqrt 2); erfc by the Chebyshev fit of Numerical Recipes
  // (erfcc, fractional error below 1.2e-7 everywhere)
  function automatic real q_func(input real x);
    real z, t, r;
    z = (x < 0.0 ? -x : x) / 1.4142135623730951;
    t = 1.0 / (1.0 + 0.5 * z);
    r = t * $exp(-z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 +
        t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 +
        t * (-0.82215223 + t * 0.17087277)))))))));
    return x >= 0.0 ? 0.5 * r : 1.0 - 0.5 * r;
  endfunction

  // PRBS7 (x^7 + x^6 + 1) from all ones: the next state; its bit 0 (s1) is the bit sent, s7 xor s6
  function automatic logic [6:0] prbs7_next(input logic [6:0] s);
    return {s[5:0], s[6] ^ s[5]};
  endfunction

  // Gray PAM4 (block conventions): (msb, lsb) 00, 01, 11, 10 are levels -3, -1, +1, +3
  function automatic int gray_level(input bit msb, input bit lsb);
    case ({msb, lsb})
      2'b00: return -3;
      2'b01: return -1;
      2'b11: return 1;
      default: return 3;
    endcase
  endfunction

  // one "key n v1 .. vn" record of a parameter file; lines that start with '#' are comments.
  // Returns n, -1 at the end of the file, -2 for a garbled record.
  function automatic int read_record(input int fd, output string key, output real vals[FE_POINTS]);
    int n, r;
    real x;
    /* verilator lint_off UNUSEDSIGNAL */
    string rest;                 // a comment's text
    /* verilator lint_on UNUSEDSIGNAL */
    key = "";
    n = 0;
    r = $fscanf(fd, "%s", key);
    while (r == 1 && key.len() > 0 && key[0] == "#") begin
      r = $fgets(rest, fd);     // the rest of a comment line, dropped
      r = $fscanf(fd, "%s", key);
    end
    if (r != 1) return -1;
    r = $fscanf(fd, "%d", n);
    if (r != 1 || n < 0 || n > FE_POINTS) return -2;
    for (int i = 0; i < n; i++) begin
      r = $fscanf(fd, "%g", x);
      if (r != 1) return -2;
      vals[i] = x;
    end
    return n;
  endfunction

  // the folder of the parameter files (+model_dir=DIR), fatal when missing
  function automatic string model_dir();
    string d;
    if (!$value$plusargs("model_dir=%s", d)) d = "";
    return d;
  endfunction

endpackage
