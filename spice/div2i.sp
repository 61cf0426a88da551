* div2i: CML divide-by-two of the Lavrel receive slice, in-phase output only
* Topology: spice/div2.sp without its master's output followers (xq_ef_oq*, their tails and the oq
*   wire): the same two npn13G2 CML D latches in a ring with inverted feedback, the same slave followers
*   to L2. For a divider whose master output drives nothing: the top's div2 #2 (2.5 -> 1.25 GHz), whose
*   every load (xckb_125a, xckb_125b) takes the slave output c125. It saves the two 0.2 mA follower tails
*   of oq. A variant cell rather than a parameter of div2: signoff's netlist of a cell keeps one subcircuit
*   a file and lifts every dot line (.if) to the subcircuit's head, and a device of m = 0 leaves its nodes
*   singular (ngspice, div2_tb_tran's deck, typ).
* Ports: ckp ckn outp outn vbt vcc vss  (the block list's div2 ports)
*   ckp ckn: clock in, L2 (2.5 GHz from a ckbuf). outp outn: the slave latch through followers, L2;
*   changes just after ckp rises. vbt: tail unit base line from bias. vcc, vss: 2.5 V CML supply, ground.
* Must give: as div2 for out: division of a 2.5 GHz (and a 5 GHz) L2 clock at every corner, from each
*   starting state of its two latches; L2 outputs of 250 mV per side (at least 200 mV) into the ckbuf
*   inputs they drive.
* Sizes: div2's, with div2's reasons (spice/div2.sp); the master now loads only the slave's data pair.
* Proven by: benches/div2_tb_tran.sp (dut xdiv_d, 2.5 GHz from the operating point, figures *_noq),
*   benches/div2i_tb_start.sp (signoff bench div2i_tb_start: 5 GHz and 2.5 GHz, each from the four latch
*   states set by .ic, output into two ckbuf inputs as in the top), benches/ckbuf_tb_tran.sp (div2 #2 of
*   the top's 1.25 GHz chain)
* Figures (div2_tb_tran, schematic, commit 97b375f; xdiv_d against div2 as xdiv_c), typ / slow / slow_cold
*   / fast: vcc 1.376 / 1.333 / 1.369 / 1.389 mA (div2 1.773 / 1.723 / 1.764 / 1.789), clock to out 21.25 /
*   28.33 / 23.38 / 16.58 ps (div2 21.32 / 28.40 / 23.46 / 16.65), swing per side 251.5 / 260.4 / 271.9 /
*   233.3 mV (div2 251.5 / 260.3 / 271.8 / 233.4), divides at every corner.
*   Start states (div2i_tb_start, schematic, commit 2f17924, this cell as there), typ / slow / slow_cold /
*   fast: divides_5ghz_start 1 and divides_2p5ghz_start 1 at each corner, all 8 duts (master and slave
*   00 01 10 11 at each clock): 21 rising output edges for 42 clock edges at 5 GHz, 10 or 11 for 21 at
*   2.5 GHz (by start state); outp peak to peak at least 301.8 / 301.8 / 325.4 / 278.9 mV. States between
*   the latches' two levels (a metastable start) are not run.
*   Device limits (div2_tb_tran's div2i_* figures, xdiv_d at 2.5 GHz, each npn13G2 by its own terminals,
*   schematic, commit 135ef2a), typ / slow / slow_cold / fast: forward base-
*   collector bias of the signal path 0.263 / 0.276 / 0.285 / 0.242 V, of the tails 0.101 / 0.031 / 0.388 /
*   0.066 V (vbt against the clock pair's emitters, one VBE below the L2 clock's high level, at -20 C: under
*   0.4 V by 12 mV); VCE 1.408 / 1.330 / 1.208 / 1.523 V. The lane prints every device's figures
*   (benches/lane.py, vce_max_v, vbc_fwd_max_v).
.subckt div2i ckp ckn outp outn vbt vcc vss
.param n_latch=5      ; latch tail: 5 tail units = 0.5 mA, as div2
.param rl_w=1u        ; rppd load width, as div2
.param rl_l=1.75u     ; rppd load length, as div2: 260 mV per side at 0.5 mA, 250 mV after the followers
.param n_ef=2         ; each output follower: 2 tail units = 0.2 mA, as div2
.param rdrop_w=1u rdrop_l=3.5u ; rppd in each follower tail's collector, as div2 (tail VCE < 1.6 V at fast)
.param nx_sw=1        ; switching npn13G2: Nx=1, as div2
.param nx_unit=1 re_w=1u re_l=4u ; tail unit: npn13G2 Nx=1 over rppd w=1u l=4u, 100 uA from vbt (docs/interfaces.md)

.param cw_latch=3f    ; latch output to the other latch and its follower: about 30 um of metal
.param cw_out=5f      ; output to the ckbufs it drives: about 50 um of metal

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

* output followers to L2: out from the slave
xq_ef_outp  vcc  s_outp  outp   vss npn13G2 Nx={nx_sw}
xq_ef_outn  vcc  s_outn  outn   vss npn13G2 Nx={nx_sw}
xr_efd_outp outp eft_outp_c vss rppd w={rdrop_w} l={rdrop_l} b=0
xq_eft_outp eft_outp_c vbt     eft_outp_e vss npn13G2 Nx={nx_unit} m={n_ef}
xr_eft_outp eft_outp_e vss vss rppd w={re_w} l={re_l} b=0 m={n_ef}
xr_efd_outn outn eft_outn_c vss rppd w={rdrop_w} l={rdrop_l} b=0
xq_eft_outn eft_outn_c vbt     eft_outn_e vss npn13G2 Nx={nx_unit} m={n_ef}
xr_eft_outn eft_outn_e vss vss rppd w={re_w} l={re_l} b=0 m={n_ef}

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
.ends div2i
