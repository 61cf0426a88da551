* gray: CML Gray decoder of the Lavrel receive slice (three slicer decisions to two bits)
* Topology: lsb = t0 XOR t2: a two-level npn13G2 CML XOR (Gilbert quad): t2, through an emitter-follower
*   pair to L2, steers the lower pair; t0 (L1) drives the two upper pairs, cross-connected; rppd loads.
*   msb = t1 through a delay-matched buffer of two halves on one pair of rppd loads, each with half the
*   XOR's current: a pair on t1 (the XOR's upper-level path, as t0 takes) and a pair on t1 through the
*   same followers, under cascodes (the XOR's lower-level path, as t2 takes). The XOR's output moves
*   sooner for t0 than for t2; the sum of the two halves crosses midway between them, so msb's delay
*   sits between lsb's two delays, and each output has two collectors on it.
* Ports: t0p t0n t1p t1n t2p t2n msbp msbn lsbp lsbn vbt vcc vss (as the project's block list)
*   t0 t1 t2: slicer decisions d0 d1 d2 (thresholds low, middle, high), L1, 5 Gb/s NRZ.
*   msbp msbn, lsbp lsbn: L1 (rppd loads to vcc, no followers), each into one dmx12 data input.
*   vbt: tail unit base line from bias. vcc, vss: 2.5 V CML supply and ground.
* Must give: msb = t1 and lsb = t0 xor t2 at L1, 250 mV per side (200 mV at least), msb and lsb delays
*   within 5 ps of each other, about 1.9 mA from vcc (docs/interfaces.md plans 3 mA).
* Currents: XOR 0.5 mA into 500 ohm loads (lsb), msb buffer halves 0.3 mA each into 417 ohm loads (msb),
*   four followers 0.2 mA each. Each output drives one dmx12 data input (two npn13G2 Nx=1 bases per side),
*   so half the current of the 1 mA / 250 ohm version with twice the load keeps the swing; the halves
*   take 3 units each because half of 0.5 mA is no whole number of tail units, and msb's load follows.
*   Measured (schematic, estimated wire loads; benches/gray_tb_tran.sp with inputs through 416 ohm,
*   the slicer output's load; typ, slow, slow_cold, fast; branch eslc): errors 0 of 32 at each corner;
*   vcc current 1.867, 1.812, 1.858, 1.887 mA (2.749, 2.667, 2.735, 2.779 mA at 1 mA / 250 ohm with
*   250 ohm inputs, commit 0a97997); msb delay 10.30, 13.15, 11.06, 8.40 ps (7.82, 9.81, 8.42, 6.36);
*   lsb delay 9.43, 11.82, 10.40, 7.78 ps (6.54, 8.17, 7.21, 5.33); skew 3.19, 4.04, 3.62, 2.67 ps (3.22,
*   4.01, 3.24, 2.70); swing 243.8, 255.6, 263.1, 225.8 mV per side; largest forward VBC 0.257, 0.270,
*   0.277, 0.239 V (0.282, 0.278, 0.303, 0.271), tails 0.148, 0.067, 0.435, 0.124 V (0.176, 0.102,
*   0.461, 0.146); largest VCE 1.395, 1.316, 1.230, 1.511 V (1.395, 1.315, 1.217, 1.511).
*   Input loads: t0 drives two upper-quad bases per side, t1 one pair base and one follower base per
*   side, t2 one follower base per side.
* Proven by: benches/gray_tb_tran.sp (signoff bench gray_tb_tran)
* Levels: upper bases at L1, lower bases at L2 (vcc - VBE): the lower pair's base-collector junction sits
*   near zero bias and no npn of the signal path saturates.
.subckt gray t0p t0n t1p t1n t2p t2n msbp msbn lsbp lsbn vbt vcc vss
.param n_cell=5       ; XOR tail: 5 tail units = 0.5 mA, for 5 Gb/s edges into a dmx12 (1 mA until the half-current change)
.param rl_w=1u        ; rppd load width: 1 um carries 0.5 mA with margin, half the area of the 2 um load
.param rl_l=1.67u     ; lsb's rppd load length: 70 + 257 * 1.67 ohm = 0.5 kohm: 0.5 mA * 0.5 kohm = 250 mV per side
.param rlm_l=1.35u    ; msb's rppd load length: 70 + 257 * 1.35 ohm = 0.417 kohm: 0.6 mA * 0.417 kohm = 250 mV per side
.param n_ef=2         ; each lower-level follower: 2 tail units = 0.2 mA, into one base of the lower pair
.param rdrop_w=1u rdrop_l=4.5u ; rppd in each follower tail's collector, 0.97 kohm: drops 0.19 V at 0.2 mA, tail VCE < 1.6 V at fast
.param rmfd_l=3u    ; rppd w=1u in the fast half's tail collector, 0.66 kohm: drops 0.2 V at 0.3 mA, tail VCE < 1.6 V at fast
.param n_half=3       ; each half of the msb buffer: 3 tail units = 0.3 mA (half the XOR's 0.5 mA is no whole
+                     ; number of units); the two halves' 0.6 mA into msb's 417 ohm give the XOR's 250 mV swing
.param nx_sw=1        ; switching npn13G2: Nx=1, the smallest (0.5 mA is well inside its 3 mA range)
.param nx_unit=1 re_w=1u re_l=4u ; tail unit: npn13G2 Nx=1 over rppd w=1u l=4u, 100 uA from vbt (docs/interfaces.md)
.param rsh_w=0.5u rsha_l=6.8u rshb_l=1.5u csh_w=5.8u csha_w=4.5u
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
