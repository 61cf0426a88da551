* gray: CML Gray decoder of the Lavrel receive slice (three slicer decisions to two bits)
* Topology: lsb = t0 XOR t2: a two-level npn13G2 CML XOR (Gilbert quad): t2, through an emitter-follower
*   pair and a lift divider on each side (below), steers the lower pair; t0 (L1) drives the two upper
*   pairs, cross-connected; rppd loads.
*   msb = t1 through a delay-matched buffer of two halves on one pair of rppd loads, each with half the
*   XOR's current: a pair on t1 (the XOR's upper-level path, as t0 takes) and a pair on t1 through the
*   same followers and lift dividers, under cascodes (the XOR's lower-level path, as t2 takes). The XOR's
*   output moves sooner for t0 than for t2; the sum of the two halves crosses midway between them, so
*   msb's delay sits between lsb's two delays, and each output has two collectors on it.
*   Lift: each lower-level base (t2bp t2bn, t1bp t1bn) is the tap of an rhigh divider from the input (t2p,
*   ...) to its follower's emitter (t2fp, ...), so it sits 0.19 of a VBE above L2 (R_b / (R_a + R_b)) and
*   carries the input's full swing; cmim across both resistors (compensated divider) keep its edges as
*   fast as the follower's. The divider's current (VBE / 27.5 kohm, about 30 uA a side) comes from the
*   input, i.e. from the slicer's load, and flows into the follower's tail in place of follower current:
*   the gray's total current is unchanged, its vcc pin carries 0.12 mA less.
* Ports: t0p t0n t1p t1n t2p t2n msbp msbn lsbp lsbn vbt vcc vss (as the project's block list)
*   t0 t1 t2: slicer decisions d0 d1 d2 (thresholds low, middle, high), L1, 5 Gb/s NRZ.
*   msbp msbn, lsbp lsbn: L1 (rppd loads to vcc, no followers), each into one dmx12 data input.
*   vbt: tail unit base line from bias. vcc, vss: 2.5 V CML supply and ground.
* Must give: msb = t1 and lsb = t0 xor t2 at L1, 250 mV per side (200 mV at least), msb and lsb delays
*   within 5 ps of each other, about 1.9 mA (docs/interfaces.md plans 3 mA); every npn13G2 under 0.4 V of
*   forward base-collector bias and under 1.6 V of VCE (the card's vce_max) at every corner.
* Currents: XOR 0.5 mA into 500 ohm loads (lsb), msb buffer halves 0.3 mA each into 417 ohm loads (msb),
*   four followers 0.2 mA each (about 0.17 mA through the follower, 0.03 mA through its lift divider).
*   Each output drives one dmx12 data input (two npn13G2 Nx=1 bases per side), so half the current of the
*   1 mA / 250 ohm version with twice the load keeps the swing; the halves take 3 units each because half
*   of 0.5 mA is no whole number of tail units, and msb's load follows.
* Levels: upper bases at L1; lower bases at L2 lifted by about 0.19 VBE. The lower pair's emitters, which
*   are its tail's collector, follow its bases: the lift raises them, and so lowers the tail's forward
*   base-collector bias (its base at vbt = VBE + 0.11 V), by as much as it raises the lower pair's (its
*   collectors at vcc - VBE, under the upper quad or the cascodes). At slow_cold (vcc 2.375 V, -20 C) the
*   largest figures were 0.443 V on the XOR's tail (0.427 V on the slow half's) and 0.150 V on the lower
*   pair without the lift (main's gray, commit 2315f57, in the deck below: scratch run); 0.296 V and
*   0.297 V with it. The follower tails' collector rppd (rdrop) and the fast half's (rmfd) are longer than
*   before (1.23 and 0.84 kohm for 0.97 and 0.66), for more room under 1.6 V of VCE at fast (1.463 V
*   against 1.510 V), their base-collector junctions still reversed.
* Measured (schematic, estimated wire loads; signoff bench gray_tb_tran, benches/gray_tb_tran.sp, its
*   inputs driven as slicer outputs: the slicer slave's rppd load, w=2u l=1.35u, about 208 ohm at typ, from
*   vcc with 1.2 mA switched into it, plus the slicer's 8 fF output route; commit 87d525e), typ / slow /
*   slow_cold / fast:
*   errors 0 of 32 at each corner; swing 244.1 / 256.4 / 263.5 / 226.2 mV per side;
*   msb delay 10.08 / 12.51 / 10.77 / 8.47 ps; lsb delay 9.29 / 11.23 / 10.05 / 7.90 ps (from t0 7.70 /
*   9.14 / 8.48 / 6.60, from t2 12.47 / 15.41 / 13.19 / 10.49); skew 3.16 / 3.75 / 3.76 / 2.71 ps;
*   vcc current 1.750 / 1.707 / 1.768 / 1.743 mA, drawn through the inputs 0.119 / 0.110 / 0.093 / 0.146 mA;
*   forward base-collector bias, signal path 0.280 / 0.273 / 0.297 / 0.279 V (the lower pair at each
*   corner; the upper quad and cascodes up to 0.277 V at slow_cold), tails 0.006 / -0.047 / 0.296 / -0.038 V
*   (x_tail; ms_tail 0.279 V at slow_cold); VCE, signal path 1.064 / 1.016 / 1.136 / 1.080 V (the
*   followers), tails 1.343 / 1.261 / 1.138 / 1.463 V (follower tails). The same deck with main's gray
*   (commit 2315f57, before the lift; scratch runs of the signoff decks): errors 0; msb delay 10.34 / 13.17
*   / 11.06 / 8.48 ps, lsb delay 9.46 / 11.67 / 10.25 / 7.93 ps, skew 3.23 / 4.34 / 3.79 / 2.67 ps, swing
*   243.8 / 256.3 / 263.2 / 225.8 mV, vcc current 1.867 / 1.811 / 1.857 / 1.887 mA (0.002 to 0.006 mA
*   through the inputs), forward VBC signal path 0.258 / 0.270 / 0.277 / 0.239 V, tails 0.147 / 0.075 /
*   0.443 / 0.114 V, VCE signal path 1.172 / 1.123 / 1.264 / 1.185 V, tails 1.395 / 1.316 / 1.195 / 1.510 V.
*   Sizing runs (gray_tb_tran, slow_cold, rshb_l 1.2u, rdrop_l 3.5u, rmfd_l 2.3u; main's gray in the same deck:
*   lsb from t2 13.83 ps, skew 3.79 ps): without the cmim across R_a, lsb from t2 15.74 ps and skew 4.99 ps;
*   with it at 3.5u (about 18 fF) 13.84 and 4.07 ps; at 4.5u (about 30 fF, kept) 13.28 and 3.81 ps; at 5.5u
*   12.85 and 3.61 ps (more charge from the input). With the cmim across R_b at 4u (csha 2.5u, 3u) 15.34 and
*   14.78 ps, at 3u (csha 2.5u) 16.16 ps.
*   Input loads: t0 drives two upper-quad bases per side, t1 one pair base, one follower base and a lift
*   divider per side, t2 one follower base and a lift divider per side. Input capacitance per side at
*   2.5 GHz (AC, typ, p side high, a scratch run): t0 5.6 fF, t1 5.5 fF (4.0 before the lift), t2 3.4 fF
*   (1.9): t0 is still the heaviest input.
*   slicer_tb_tran (its slicers into gray t0 inputs) rerun with this gray (the circuit of 87d525e), typ / slow
*   / slow_cold / fast: clock to output 9.10 / 12.32 / 10.25 / 6.93 ps, 16.02 / 23.17 / 17.43 / 11.66 ps at
*   10 mV, sensitivity 2 / 10 / 1 / 1 mV, swing 244.7 / 256.1 / 262.9 / 228.7 mV: spice/slicer.sp's figures
*   to within 0.3 ps and 1 mV.
* Proven by: benches/gray_tb_tran.sp (signoff bench gray_tb_tran)
.subckt gray t0p t0n t1p t1n t2p t2n msbp msbn lsbp lsbn vbt vcc vss
.param n_cell=5       ; XOR tail: 5 tail units = 0.5 mA, for 5 Gb/s edges into a dmx12 (1 mA until the half-current change)
.param rl_w=1u        ; rppd load width: 1 um carries 0.5 mA with margin, half the area of the 2 um load
.param rl_l=1.67u     ; lsb's rppd load length: 70 + 257 * 1.67 ohm = 0.5 kohm: 0.5 mA * 0.5 kohm = 250 mV per side
.param rlm_l=1.35u    ; msb's rppd load length: 70 + 257 * 1.35 ohm = 0.417 kohm: 0.6 mA * 0.417 kohm = 250 mV per side
.param n_ef=2         ; each lower-level follower: 2 tail units = 0.2 mA, into one base of the lower pair
.param rdrop_w=1u rdrop_l=4.5u ; rppd in each follower tail's collector, 1.23 kohm: drops 0.25 V at 0.2 mA, tail VCE
+                     ; 1.463 V at fast; its tail's base-collector junction reversed (-0.02 V at slow_cold)
.param rmfd_l=3u      ; rppd w=1u in the fast half's tail collector, 0.84 kohm: drops 0.25 V at 0.3 mA, tail VCE
+                     ; 1.436 V at fast; its base-collector junction reversed (-0.20 V at slow_cold)
.param n_half=3       ; each half of the msb buffer: 3 tail units = 0.3 mA (half the XOR's 0.5 mA is no whole
+                     ; number of units); the two halves' 0.6 mA into msb's 417 ohm give the XOR's 250 mV swing
.param nx_sw=1        ; switching npn13G2: Nx=1, the smallest (0.5 mA is well inside its 3 mA range)
.param nx_unit=1 re_w=1u re_l=4u ; tail unit: npn13G2 Nx=1 over rppd w=1u l=4u, 100 uA from vbt (docs/interfaces.md)
.param rsh_w=0.5u     ; lift divider, rhigh 0.5 um wide (1360 ohm/sq): both resistors of one kind, so their ratio
+                     ; holds at every corner and temperature
.param rsha_l=6.8u    ; R_a, input to tap: 22.3 kohm at typ (24.9 kohm at -20 C, 18.4 at 110 C: scratch op); 27.5
+                     ; kohm in all with R_b: about 30 uA a side from the input, 2.5 % of the slicer's 1.2 mA (some
+                     ; 6 mV on its 208 ohm load, on both sides alike)
.param rshb_l=1.5u    ; R_b, tap to follower emitter: 5.18 kohm at typ; R_b / (R_a + R_b) = 0.19 lifts the base by
+                     ; 0.19 VBE (1.2u, 0.16 VBE, left the tails at 0.321 V at slow_cold)
.param csh_w=5.8u     ; cmim across R_b, 5.8 um square: about 50 fF; 3u and 4u (about 14 and 24 fF) made t2's path
+                     ; slower (gray_tb_tran, slow_cold, sizing runs in the header)
.param csha_w=4.5u    ; cmim across R_a, 4.5 um square: about 30 fF, compensates the divider (sized on gray_tb_tran)
.param cw_in=3f       ; input follower to the lower pair: about 30 um of metal
.param cw_out=8f      ; output to the dmx12 it drives: about 80 um of metal (the dmx12 tree lies beyond the gray)

* t2 followers to L2 for the XOR's lower pair
xq_ef_t2p  vcc t2p t2fp vss npn13G2 Nx={nx_sw}
xq_ef_t2n  vcc t2n t2fn vss npn13G2 Nx={nx_sw}
xr_efd_t2p t2fp eft_t2p_c vss rppd w={rdrop_w} l={rdrop_l} b=0
xq_eft_t2p eft_t2p_c vbt eft_t2p_e vss npn13G2 Nx={nx_unit} m={n_ef}
xr_eft_t2p eft_t2p_e vss vss rppd w={re_w} l={re_l} b=0 m={n_ef}
xr_efd_t2n t2fn eft_t2n_c vss rppd w={rdrop_w} l={rdrop_l} b=0
xq_eft_t2n eft_t2n_c vbt eft_t2n_e vss npn13G2 Nx={nx_unit} m={n_ef}
xr_eft_t2n eft_t2n_e vss vss rppd w={re_w} l={re_l} b=0 m={n_ef}
* lift of the lower pair's bases: a fraction of the follower's VBE above L2 (divider from t2 to t2f)
xr_sha_t2p t2p t2bp vss rhigh w={rsh_w} l={rsha_l} b=0
xr_shb_t2p t2bp t2fp vss rhigh w={rsh_w} l={rshb_l} b=0
xc_sh_t2p  t2bp t2fp cap_cmim w={csh_w} l={csh_w}
xc_sha_t2p t2p t2bp cap_cmim w={csha_w} l={csha_w}
xr_sha_t2n t2n t2bn vss rhigh w={rsh_w} l={rsha_l} b=0
xr_shb_t2n t2bn t2fn vss rhigh w={rsh_w} l={rshb_l} b=0
xc_sh_t2n  t2bn t2fn cap_cmim w={csh_w} l={csh_w}
xc_sha_t2n t2n t2bn cap_cmim w={csha_w} l={csha_w}

* XOR: lower pair on t2, upper pairs on t0; with t2 = 1 (x_a) lsb = not t0, with t2 = 0 (x_b) lsb = t0
xq_x_lp    x_a     t2bp  x_tail vss npn13G2 Nx={nx_sw}
xq_x_ln    x_b     t2bn  x_tail vss npn13G2 Nx={nx_sw}
xq_x_ap    lsbp    t0p   x_a    vss npn13G2 Nx={nx_sw}
xq_x_an    lsbn    t0n   x_a    vss npn13G2 Nx={nx_sw}
xq_x_bp    lsbn    t0p   x_b    vss npn13G2 Nx={nx_sw}
xq_x_bn    lsbp    t0n   x_b    vss npn13G2 Nx={nx_sw}
xr_x_loadp vcc     lsbp  vss rppd w={rl_w} l={rl_l} b=0
xr_x_loadn vcc     lsbn  vss rppd w={rl_w} l={rl_l} b=0
xq_x_tail  x_tail  vbt   x_te   vss npn13G2 Nx={nx_unit} m={n_cell}
xr_x_tail  x_te    vss   vss rppd w={re_w} l={re_l} b=0 m={n_cell}

* t1 followers to L2 for the msb buffer's slow half (as those of t2)
xq_ef_t1p  vcc t1p t1fp vss npn13G2 Nx={nx_sw}
xq_ef_t1n  vcc t1n t1fn vss npn13G2 Nx={nx_sw}
xr_efd_t1p t1fp eft_t1p_c vss rppd w={rdrop_w} l={rdrop_l} b=0
xq_eft_t1p eft_t1p_c vbt eft_t1p_e vss npn13G2 Nx={nx_unit} m={n_ef}
xr_eft_t1p eft_t1p_e vss vss rppd w={re_w} l={re_l} b=0 m={n_ef}
xr_efd_t1n t1fn eft_t1n_c vss rppd w={rdrop_w} l={rdrop_l} b=0
xq_eft_t1n eft_t1n_c vbt eft_t1n_e vss npn13G2 Nx={nx_unit} m={n_ef}
xr_eft_t1n eft_t1n_e vss vss rppd w={re_w} l={re_l} b=0 m={n_ef}
* lift of the slow half's bases, as that of t2
xr_sha_t1p t1p t1bp vss rhigh w={rsh_w} l={rsha_l} b=0
xr_shb_t1p t1bp t1fp vss rhigh w={rsh_w} l={rshb_l} b=0
xc_sh_t1p  t1bp t1fp cap_cmim w={csh_w} l={csh_w}
xc_sha_t1p t1p t1bp cap_cmim w={csha_w} l={csha_w}
xr_sha_t1n t1n t1bn vss rhigh w={rsh_w} l={rsha_l} b=0
xr_shb_t1n t1bn t1fn vss rhigh w={rsh_w} l={rshb_l} b=0
xc_sh_t1n  t1bn t1fn cap_cmim w={csh_w} l={csh_w}
xc_sha_t1n t1n t1bn cap_cmim w={csha_w} l={csha_w}

* msb buffer, two halves on the same rppd loads, each with half the XOR's tail:
* fast half (upper-level path, like t0 in the XOR): a pair on t1 at L1
xq_mf_p    msbn    t1p   mf_tail vss npn13G2 Nx={nx_sw}
xq_mf_n    msbp    t1n   mf_tail vss npn13G2 Nx={nx_sw}
xr_mf_drop mf_tail mf_tc   vss rppd w={rdrop_w} l={rmfd_l} b=0
xq_mf_tail mf_tc   vbt   mf_te   vss npn13G2 Nx={nx_unit} m={n_half}
xr_mf_tail mf_te   vss   vss rppd w={re_w} l={re_l} b=0 m={n_half}
* slow half (lower-level path, like t2 in the XOR): a pair on the followed t1 under cascodes at vcc
xq_ms_lp   ms_a    t1bp  ms_tail vss npn13G2 Nx={nx_sw}
xq_ms_ln   ms_b    t1bn  ms_tail vss npn13G2 Nx={nx_sw}
xq_ms_ca   msbn    vcc   ms_a    vss npn13G2 Nx={nx_sw}
xq_ms_cb   msbp    vcc   ms_b    vss npn13G2 Nx={nx_sw}
xq_ms_tail ms_tail vbt   ms_te   vss npn13G2 Nx={nx_unit} m={n_half}
xr_ms_tail ms_te   vss   vss rppd w={re_w} l={re_l} b=0 m={n_half}
xr_m_loadp vcc     msbp  vss rppd w={rl_w} l={rlm_l} b=0
xr_m_loadn vcc     msbn  vss rppd w={rl_w} l={rlm_l} b=0

* estimated wire loads
* estimated wire load: 30 um of metal
cw_t2fp t2fp vss {cw_in}
* estimated wire load: 30 um of metal
cw_t2fn t2fn vss {cw_in}
* estimated wire load: 30 um of metal
cw_t1fp t1fp vss {cw_in}
* estimated wire load: 30 um of metal
cw_t1fn t1fn vss {cw_in}
* estimated wire load: 80 um of metal
cw_lsbp lsbp vss {cw_out}
* estimated wire load: 80 um of metal
cw_lsbn lsbn vss {cw_out}
* estimated wire load: 80 um of metal
cw_msbp msbp vss {cw_out}
* estimated wire load: 80 um of metal
cw_msbn msbn vss {cw_out}
.ends gray
