// lavrel_th_ctrl: the three data thresholds (low, mid, high), in codes relative to each slicer's zero,
// shared by the even and odd slicers. Their targets are the midpoints of the level estimates:
//     mid  = (L-1 + L+1) / 2
//     high = (L+1 + L+3) / 2 where L+3 is measured;
//            -(L-3 + L-1) / 2 where L+3 is out of the error slicer's range and L-3 is measured: the front
//            end's symmetry about the quiet input, the zero that the cold-start walk found (the levels
//            are referred to er's true zero). Mirrored about mid, (L-1 + L+1) / 2, in place of zero, the
//            inner pair's own offset (+1.5 mV in the transistor front end's level means at typ, bench
//            frontend_tb_eye; +1.5 mV on the model at typ) would move the mirrored threshold twice as far,
//            while the outer midpoints lie within 0.6 and 0.15 mV of symmetric about zero;
//            L+1 + k (L+1 - L-1) / 2 where neither outer level is measured (blind, or both out of
//            range), k = OUTER_SPACING_64 / 64: the outer spacing against the inner (the front end
//            compresses the outer levels a little; lavrel_pkg gives the figure)
//     low  = (L-3 + L-1) / 2, or -(L+1 + L+3) / 2, or L-1 - k (L+1 - L-1) / 2 likewise
// The error slicer's fixed offset (spice/lavrel_rx.py) puts L-1, L+1 and L+3 in its range and L-3 beyond
// it, so in traffic high is measured and low is the mirror of high about zero.
// (exact, in 1/8 codes). init loads the nominal thresholds -TH_NOM_OUT, 0, +TH_NOM_OUT. While run is high,
// each update moves each threshold toward its target by a sign-sign step: one code while fine is low
// (acquisition), 1/TH_FRAC_STEPS code while fine is high (the end of REFINE, and traffic); while slow is
// also high (traffic) a fine step is taken at every TH_SLOW_DIV-th update only. The fine steps average the level
// estimates' dither of a code or so, so that a threshold settles to a fraction of a code of the
// estimates' mean; the applied code is the threshold rounded. at_target: every threshold within one
// code of its target. spacing_ok: the inner estimates lie at least MIN_LEVEL_SPACING codes apart.
// Both are registered (one cycle late), so that the sequencer's decisions start from registers.
`default_nettype none

module lavrel_th_ctrl import lavrel_pkg::*; (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 init,
  input  logic                 run,
  input  logic                 update,
  input  logic                 fine,          // 1: steps of 1/TH_FRAC_STEPS code
  input  logic                 slow,          // 1 (with fine): a step at every TH_SLOW_DIV-th update
  input  logic                 outer_known,   // 0: extrapolate both outer targets
  input  logic [4*LV_BITS-1:0] lvl_flat,
  input  logic [3:0]           sat,
  input  logic signed [TH_FRAC_BITS+1:0] zcorr,  // er's rounded zero less its fractional zero, 1/8 codes
  output logic [3*(LV_BITS+TH_FRAC_BITS)-1:0] rt_flat,  // thresholds low, mid, high, 1/8 codes each
  output logic                 at_target,
  output logic                 spacing_ok
);
  localparam int FB = TH_FRAC_BITS;
  localparam int W = LV_BITS + FB + 2;
  logic signed [W-1:0] l0, l1, l2, l3, t [3];
  logic signed [LV_BITS+FB-1:0] rtf [3];
  logic signed [LV_BITS+FB-1:0] rt_q [3];     // registered copy to the slicers (one cycle later)
  logic signed [LV_BITS+FB-1:0] rtf_up [3], rtf_dn [3];
  logic at_target_c, spacing_ok_c;            // combinational; the outputs are registered

  // targets in 1/2^FB codes, exact (no rounding): the estimates are whole codes above er's rounded
  // zero; zcorr (er's rounded zero less its fractional zero) refers them to er's true zero
  // Pipeline: the estimates referred to er's true zero (l_r) and half the inner spacing (hs_r), then
  // the targets (t_r), then the differences target less threshold (d_r, in two stages) are registered. The estimates
  // move at most once a dwell and the thresholds step only at an update (one a dwell, ROAM_DWELL
  // cycles apart), so each stage is settled when it is used.
  logic signed [W-1:0] t_r [3], l_r [4], hs_r, d_r [3];
  logic signed [W-1:0] tm_r, th_mid_r, th_ext_r, tl_mid_r, tl_ext_r;   // the candidate targets
  logic signed [W-1:0] th_mir_r, tl_mir_r;    // the outer targets mirrored from the other outer level
  logic signed [W-1:0] hso_r;                 // half the outer spacing assumed (OUTER_SPACING_64 / 64)
  logic [5:0]   dlo_r [3];
  logic [2:0]   d_pos, d_neg;                 // the sign of d_r, registered (a cycle later)
  logic         dbw_r [3];
  logic [W-7:0] dh0_r [3], dh1_r [3];
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 3; i++) begin
        t_r[i] <= '0; d_r[i] <= '0; dlo_r[i] <= '0; dbw_r[i] <= 1'b0; dh0_r[i] <= '0; dh1_r[i] <= '0;
        d_pos[i] <= 1'b0; d_neg[i] <= 1'b0;
      end
      for (int i = 0; i < 4; i++) l_r[i] <= '0;
      hs_r <= '0; hso_r <= '0; tm_r <= '0; th_mid_r <= '0; th_ext_r <= '0; tl_mid_r <= '0; tl_ext_r <= '0;
      th_mir_r <= '0; tl_mir_r <= '0;
    end else begin
      l_r[0] <= l0; l_r[1] <= l1; l_r[2] <= l2; l_r[3] <= l3;
      // each candidate target in its own register (one add each), chosen below
      tm_r     <= (l_r[1] + l_r[2]) >>> 1;
      th_mid_r <= (l_r[2] + l_r[3]) >>> 1;
      th_ext_r <= l_r[2] + hso_r;
      tl_mid_r <= (l_r[0] + l_r[1]) >>> 1;
      tl_ext_r <= l_r[1] - hso_r;
      // the mirrored targets: the other outer midpoint, negated (a cycle after it)
      th_mir_r <= -tl_mid_r;
      tl_mir_r <= -th_mid_r;
      hs_r <= (W'($signed(lvl_flat[2*LV_BITS +: LV_BITS])) - W'($signed(lvl_flat[LV_BITS +: LV_BITS]))) <<< (FB - 1);
      hso_r <= hs_r - (((W'(64 - OUTER_SPACING_64)) * hs_r) >>> 6);   // half the outer spacing
      for (int i = 0; i < 3; i++) begin
        logic [5:0] lo_d;
        logic       borrow;
        logic signed [W-1:0] rw, tw;
        rw = W'(rtf[i]);
        tw = t_r[i];
        t_r[i] <= t[i];
        // target less threshold in two stages (both change at most once a dwell): the low six bits
        // with their borrow, and the upper bits for either borrow; then the choice
        {borrow, lo_d} = {1'b0, tw[5:0]} - {1'b0, rw[5:0]};
        dlo_r[i] <= lo_d;
        dbw_r[i] <= borrow;
        dh0_r[i] <= tw[W-1:6] - rw[W-1:6];
        dh1_r[i] <= tw[W-1:6] - rw[W-1:6] - (W-6)'(1);
        d_r[i]   <= {dbw_r[i] ? dh1_r[i] : dh0_r[i], dlo_r[i]};
        d_pos[i] <= (d_r[i] > 0);
        d_neg[i] <= (d_r[i] < 0);
      end
    end
  end

  always_comb begin
    l0 = (W'($signed(lvl_flat[0 +: LV_BITS])) <<< FB) + W'(zcorr);
    l1 = (W'($signed(lvl_flat[LV_BITS +: LV_BITS])) <<< FB) + W'(zcorr);
    l2 = (W'($signed(lvl_flat[2*LV_BITS +: LV_BITS])) <<< FB) + W'(zcorr);
    l3 = (W'($signed(lvl_flat[3*LV_BITS +: LV_BITS])) <<< FB) + W'(zcorr);
    t[1] = tm_r;
    t[2] = (outer_known && !sat[3]) ? th_mid_r : (outer_known && !sat[0]) ? th_mir_r : th_ext_r;
    t[0] = (outer_known && !sat[0]) ? tl_mid_r : (outer_known && !sat[3]) ? tl_mir_r : tl_ext_r;
    spacing_ok_c = hs_r >= (W'(MIN_LEVEL_SPACING) <<< (FB - 1));
    at_target_c = 1'b1;
    for (int i = 0; i < 3; i++) begin
      if (d_r[i] > (W'(1) <<< FB) || d_r[i] < -(W'(1) <<< FB)) at_target_c = 1'b0;
      rt_flat[(LV_BITS+FB)*i +: (LV_BITS+FB)] = rt_q[i];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      at_target <= 1'b0; spacing_ok <= 1'b0;
      rt_q[0] <= -(LV_BITS+FB)'(TH_NOM_OUT << FB); rt_q[1] <= '0; rt_q[2] <= (LV_BITS+FB)'(TH_NOM_OUT << FB);
    end else begin
      for (int i = 0; i < 3; i++) rt_q[i] <= rtf[i];
      at_target <= at_target_c && !init && !(run && update);
      spacing_ok <= spacing_ok_c;
    end
  end

  // updates counted while slow: a step only when the count is zero
  localparam int SDB = $clog2(TH_SLOW_DIV);
  logic [SDB-1:0] slow_cnt;
  logic           step_ok;
  assign step_ok = !(fine && slow) || (slow_cnt == '0);
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) slow_cnt <= '0;
    else if (init || !(fine && slow)) slow_cnt <= '0;
    else if (run && update) slow_cnt <= slow_cnt + SDB'(1);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rtf[0] <= -(LV_BITS+FB)'(TH_NOM_OUT << FB); rtf[1] <= '0; rtf[2] <= (LV_BITS+FB)'(TH_NOM_OUT << FB);
    end else if (init) begin
      rtf[0] <= -(LV_BITS+FB)'(TH_NOM_OUT << FB); rtf[1] <= '0; rtf[2] <= (LV_BITS+FB)'(TH_NOM_OUT << FB);
    end else if (run && update && step_ok) begin
      for (int i = 0; i < 3; i++) begin
        if (d_pos[i])      rtf[i] <= rtf_up[i];
        else if (d_neg[i]) rtf[i] <= rtf_dn[i];
      end
    end
  end

  // each threshold one step up and down, ready in registers (a threshold moves at most once a dwell)
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 3; i++) begin rtf_up[i] <= '0; rtf_dn[i] <= '0; end
    end else begin
      for (int i = 0; i < 3; i++) begin
        rtf_up[i] <= rtf[i] + (fine ? (LV_BITS+FB)'(1) : (LV_BITS+FB)'(1 << FB));
        rtf_dn[i] <= rtf[i] - (fine ? (LV_BITS+FB)'(1) : (LV_BITS+FB)'(1 << FB));
      end
    end
  end

`ifndef SYNTHESIS
  always @(posedge clk) begin
    if (rst_n && run) begin
      a_th_ordered: assert (rtf[0] <= rtf[1] && rtf[1] <= rtf[2])
        else $warning("lavrel_th_ctrl: thresholds out of order (%0d %0d %0d)", rtf[0], rtf[1], rtf[2]);
    end
  end
`endif
endmodule
