// lavrel_loopfilter: proportional-plus-integral loop filter of the clock recovery, with a fractional
// phase accumulator (the reference design's form):
//     f   <- sat(f + K_I v)          frequency register: learns the far end's frequency offset
//     acc <- acc + K_P v + f         phase accumulator, ACC_FRAC fraction bits below a PI code
//     code = integer part of acc, mod 64
// v = +1 (up), -1 (dn) or 0, one vote a 312.5 MHz word (up and dn together would count as up;
// lavrel_bbpd never gives both). K_P = 1/4 code (0.78 ps), K_I = 1/128 code
// (lavrel_pkg gives the reasons). acc wraps modulo 64 codes, one 5 GHz period, as the PI does.
// run = 0 holds acc and f. force_en loads acc with the forced code (fraction 0) and clears f. f_clear
// clears f alone: each training starts from no frequency offset, as at reset (a loss of the link in
// traffic leaves f where the votes on a quiet or dead line drove it, up to its saturation).
// Latency: the vote moves acc at the next edge; the PI pins are decoded from acc into their own
// registers one edge later.
// Form: acc is held as its fraction fr, its integer part without the fraction's last carry (ir), and
// that carry (cr): acc = {ir + cr, fr}, exact at every edge. The fraction's carry thus enters the
// integer one edge later, in ir's own add, and no carry runs from the fraction's low bit to the code
// within one cycle; acc's integer part is one 6-bit increment after the registers (timing at the
// kit's slow corner: docs/failures.md, The flow's setup repair).
`default_nettype none

module lavrel_loopfilter import lavrel_pkg::*; #(
  parameter int KP_P = KP,          // proportional step, 2^-10 code
  parameter int KI_P = KI           // integral step, 2^-10 code
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     run,         // loop closed
  input  logic                     up, dn,      // the vote
  input  logic                     f_clear,     // f to 0 (the sequencer, when a training starts)
  input  logic                     force_en,    // test: code held at force_code
  input  logic [PI_BITS-1:0]       force_code,
  output logic [ACC_BITS-1:0]      acc,         // phase (codes, 10 fraction bits): {ir + cr, fr}
  output logic signed [F_BITS-1:0] freq         // registered frequency (2^-10 code a word)
);
  // The vote selects one of three steps prepared in registers from f (f, f + K_P, f - K_P); the
  // fraction adds the step's fraction (its carry to cr), the integer adds the step's integer part and
  // the carry of the edge before. f's saturation compares the register f with constants (f within K_I
  // of a limit).
  localparam int LO = ACC_FRAC;                      // the fraction's bits
  localparam int HI = ACC_BITS - ACC_FRAC;           // the integer's bits (the code)
  logic signed [ACC_BITS-1:0] p_zero, p_up, p_dn;    // f, f + K_P, f - K_P, as acc's step
  logic                       f_hi, f_lo;            // f + K_I or f - K_I would pass +-F_MAX
  logic signed [F_BITS-1:0]   f_next;
  logic [ACC_BITS-1:0]        p_sel;
  logic [LO-1:0]              fr, fr_next;           // acc's fraction
  logic [HI-1:0]              ir, ir_next;           // acc's integer part less cr
  logic                       cr, cr_next;           // the fraction's carry of the last edge

  assign acc = {ir + HI'(cr), fr};

  assign f_hi = (freq > F_BITS'(F_MAX - KI_P));
  assign f_lo = (freq < -F_BITS'(F_MAX - KI_P));

  always_comb begin
    if (up)      f_next = f_hi ? F_BITS'(F_MAX) : freq + F_BITS'(KI_P);
    else if (dn) f_next = f_lo ? -F_BITS'(F_MAX) : freq - F_BITS'(KI_P);
    else         f_next = freq;
    p_sel  = up ? p_up : dn ? p_dn : p_zero;
    if (force_en) begin
      ir_next = force_code; fr_next = '0; cr_next = 1'b0;
    end else if (run) begin
      {cr_next, fr_next} = {1'b0, fr} + {1'b0, p_sel[LO-1:0]};
      ir_next = ir + p_sel[ACC_BITS-1:LO] + HI'(cr);
    end else begin
      ir_next = ir; fr_next = fr; cr_next = cr;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ir <= '0; fr <= '0; cr <= 1'b0; freq <= '0;
      p_zero <= '0; p_up <= ACC_BITS'(KP_P); p_dn <= -ACC_BITS'(KP_P);
    end else begin
      logic signed [F_BITS-1:0] f_new;
      f_new = (force_en || f_clear) ? '0 : run ? f_next : freq;
      ir     <= ir_next;
      fr     <= fr_next;
      cr     <= cr_next;
      freq   <= f_new;
      p_zero <= ACC_BITS'(freq);
      p_up   <= ACC_BITS'(freq) + ACC_BITS'(KP_P);
      p_dn   <= ACC_BITS'(freq) - ACC_BITS'(KP_P);
    end
  end

`ifndef SYNTHESIS
  initial begin
    a_kp_ki_ratio: assert (KP_P >= 16 * KI_P)
      else $error("lavrel_loopfilter: K_P / K_I = %0d / %0d is below 16", KP_P, KI_P);
    a_kp_range: assert (KP_P > 0 && KP_P < (1 << ACC_FRAC) * PI_CODES / 4)
      else $error("lavrel_loopfilter: K_P = %0d out of range", KP_P);
  end
  always @(posedge clk) begin
    if (rst_n) begin
      a_freq_range: assert (freq <= F_MAX && freq >= -F_MAX)
        else $error("lavrel_loopfilter: frequency register %0d beyond +-%0d", freq, F_MAX);
    end
  end
`endif
endmodule
