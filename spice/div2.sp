* div2: CML divide-by-two of the Lavrel receive slice
* Topology: two npn13G2 CML D latches in a ring with inverted feedback. Each latch: a clocked lower pair
*   (ck at L2) steering one tail between a track pair and a cross-coupled hold pair (data at L1), rppd
*   loads to vcc. The master (m) is transparent while ckp is low, the slave (s) while ckp is high; the
*   master takes the slave's output inverted. Emitter followers give both latches' outputs at L2.
* Ports: ckp ckn outp outn vbt vcc vss oqp oqn
*   ckp ckn: clock in: 5 GHz at the slicer clock level (0.2 V below L2, docs/interfaces.md) from
*     xckb_de for the first divider, 2.5 GHz at L2 for the second level.
*   outp outn: the slave latch through followers, L2; changes just after ckp rises.
*   vbt: tail unit base line from bias. vcc, vss: 2.5 V CML supply and ground.
*   oqp oqn: added at the end of the block list's ports: the master latch through followers, L2; changes
*     just after ckp falls, so it is in quadrature with out. The interface page clocks the even
*     streams' first-level dmx12 from oq and the odd streams' from out, so both phases must leave.
* Must give: division of a 5 GHz (and a 2.5 GHz) L2 clock at every corner, from any starting state;
*   L2 outputs of 250 mV per side (at least 200 mV) that each drive one ckbuf input.
*   About 2 mA from vcc at typ (docs/interfaces.md plans 2 mA).
* Proven by: benches/div2_tb_tran.sp (signoff bench div2_tb_tran), benches/div2_tb_fmax.py (div2_tb_fmax)
* Variant: div2i (spice/div2i.sp) is this block without the master's followers, for a divider whose oq
*   drives nothing (the top's div2 #2): 1.376 mA against 1.773 mA of vcc at 2.5 GHz, typ (div2_tb_tran,
*   xdiv_d against xdiv_c, schematic, commit 97b375f).
* Levels: latch outputs sit at L1 (vcc high, vcc - 0.25 V low); track and hold pairs take L1, so their
*   emitters sit near vcc - 1 VBE - 0.1 V and the clock pair's bases (L2, about vcc - VBE) keep their
*   base-collector junction near zero bias: no npn of the signal path saturates. At the slicer clock
*   level (the first divider) the clock pair sits 0.2 V lower and its tails' collectors with it.
* Measured (benches/div2_tb_tran.sp, schematic, the 5 GHz divider behind a ckbuf at m_pd 13, ls=1 as
*   xckb_de, commit 9f7145b; typ / slow / slow_cold / fast): divides at 5 and 2.5 GHz at every corner; vcc
*   1.771 / 1.721 / 1.763 / 1.787 mA; largest forward base-collector bias 0.263 / 0.277 / 0.288 / 0.245 V,
*   its tails 0.277 / 0.221 / 0.575 / 0.230 V (the 5 GHz divider's at slow_cold: signoff/pending,
*   slicer_tail_vbc); largest VCE 1.400 / 1.318 / 1.198 / 1.517 V.
.subckt div2 ckp ckn outp outn vbt vcc vss oqp oqn
.param n_latch=5      ; latch tail: 5 tail units = 0.5 mA, toggles at 2.5 GHz with a wide margin
.param rl_w=1u        ; rppd load width: 1 um, to keep the load's area capacitance small
.param rl_l=1.75u     ; rppd load length: (70 + 257 * 1.75) ohm = 0.52 kohm: 260 mV per side at 0.5 mA, 250 mV after the followers
.param n_ef=2         ; each output follower: 2 tail units = 0.2 mA, slews 250 mV into a ckbuf input in < 25 ps
.param rdrop_w=1u rdrop_l=3.5u ; rppd in each follower tail's collector, 0.97 kohm: drops 0.19 V at 0.2 mA, tail VCE < 1.6 V at fast
.param nx_sw=1        ; switching npn13G2: Nx=1 (0.5 mA is well inside its 3 mA range)
.param nx_unit=1 re_w=1u re_l=4u ; tail unit: npn13G2 Nx=1 over rppd w=1u l=4u, 100 uA from vbt (docs/interfaces.md)

.param cw_latch=3f    ; latch output to the other latch and its follower: about 30 um of metal
.param cw_out=5f      ; output to the ckbuf it drives: about 50 um of metal

* master latch: transparent while ckn is high (ckp low); data is the slave's output inverted
xq_m_ckt   m_trk   ckn     m_tail  vss npn13G2 Nx={nx_sw}
xq_m_ckh   m_hld   ckp     m_tail  vss npn13G2 Nx={nx_sw}
xq_m_dp    m_outn  s_outn  m_trk   vss npn13G2 Nx={nx_sw}
xq_m_dn    m_outp  s_outp  m_trk   vss npn13G2 Nx={nx_sw}
xq_m_hp    m_outn  m_outp  m_hld   vss npn13G2 Nx={nx_sw}
xq_m_hn    m_outp  m_outn  m_hld   vss npn13G2 Nx={nx_sw}
xr_m_loadp vcc     m_outp  vss rppd w={rl_w} l={rl_l} b=0
xr_m_loadn vcc     m_outn  vss rppd w={rl_w} l={rl_l} b=0
xq_m_tail  m_tail  vbt     m_te    vss npn13G2 Nx={nx_unit} m={n_latch}
xr_m_tail  m_te    vss     vss rppd w={re_w} l={re_l} b=0 m={n_latch}

* slave latch: transparent while ckp is high; data is the master's output
xq_s_ckt   s_trk   ckp     s_tail  vss npn13G2 Nx={nx_sw}
xq_s_ckh   s_hld   ckn     s_tail  vss npn13G2 Nx={nx_sw}
xq_s_dp    s_outn  m_outp  s_trk   vss npn13G2 Nx={nx_sw}
xq_s_dn    s_outp  m_outn  s_trk   vss npn13G2 Nx={nx_sw}
xq_s_hp    s_outn  s_outp  s_hld   vss npn13G2 Nx={nx_sw}
xq_s_hn    s_outp  s_outn  s_hld   vss npn13G2 Nx={nx_sw}
xr_s_loadp vcc     s_outp  vss rppd w={rl_w} l={rl_l} b=0
xr_s_loadn vcc     s_outn  vss rppd w={rl_w} l={rl_l} b=0
xq_s_tail  s_tail  vbt     s_te    vss npn13G2 Nx={nx_unit} m={n_latch}
xr_s_tail  s_te    vss     vss rppd w={re_w} l={re_l} b=0 m={n_latch}

* output followers to L2: out from the slave, oq from the master
xq_ef_outp  vcc  s_outp  outp   vss npn13G2 Nx={nx_sw}
xq_ef_outn  vcc  s_outn  outn   vss npn13G2 Nx={nx_sw}
xq_ef_oqp   vcc  m_outp  oqp    vss npn13G2 Nx={nx_sw}
xq_ef_oqn   vcc  m_outn  oqn    vss npn13G2 Nx={nx_sw}
xr_efd_outp outp eft_outp_c vss rppd w={rdrop_w} l={rdrop_l} b=0
xq_eft_outp eft_outp_c vbt     eft_outp_e vss npn13G2 Nx={nx_unit} m={n_ef}
xr_eft_outp eft_outp_e vss vss rppd w={re_w} l={re_l} b=0 m={n_ef}
xr_efd_outn outn eft_outn_c vss rppd w={rdrop_w} l={rdrop_l} b=0
xq_eft_outn eft_outn_c vbt     eft_outn_e vss npn13G2 Nx={nx_unit} m={n_ef}
xr_eft_outn eft_outn_e vss vss rppd w={re_w} l={re_l} b=0 m={n_ef}
xr_efd_oqp oqp eft_oqp_c vss rppd w={rdrop_w} l={rdrop_l} b=0
xq_eft_oqp eft_oqp_c vbt     eft_oqp_e  vss npn13G2 Nx={nx_unit} m={n_ef}
xr_eft_oqp  eft_oqp_e  vss vss rppd w={re_w} l={re_l} b=0 m={n_ef}
xr_efd_oqn oqn eft_oqn_c vss rppd w={rdrop_w} l={rdrop_l} b=0
xq_eft_oqn eft_oqn_c vbt     eft_oqn_e  vss npn13G2 Nx={nx_unit} m={n_ef}
xr_eft_oqn  eft_oqn_e  vss vss rppd w={re_w} l={re_l} b=0 m={n_ef}

* estimated wire loads
* estimated wire load: 30 um of metal
cw_m_outp m_outp vss {cw_latch}
* estimated wire load: 30 um of metal
cw_m_outn m_outn vss {cw_latch}
* estimated wire load: 30 um of metal
cw_s_outp s_outp vss {cw_latch}
* estimated wire load: 30 um of metal
cw_s_outn s_outn vss {cw_latch}
* estimated wire load: 50 um of metal
cw_outp   outp   vss {cw_out}
* estimated wire load: 50 um of metal
cw_outn   outn   vss {cw_out}
* estimated wire load: 50 um of metal
cw_oqp    oqp    vss {cw_out}
* estimated wire load: 50 um of metal
cw_oqn    oqn    vss {cw_out}
.ends div2
