* dmx12: CML 1:2 demultiplexer with aligned outputs, of the Lavrel receive slice
* Topology: five npn13G2 CML D latches (a clocked lower pair at L2 steering one tail between a track pair
*   and a cross-coupled hold pair at L1, rppd loads to vcc). Path q0: latch a1 (transparent while ckp is
*   low, so it samples on ckp rising), then the flip-flop a2 (transparent while ckp is high) + a3 (while
*   ckp is low). Path q1: the flip-flop b1 (transparent while ckp is high, samples on ckp falling) + b2
*   (while ckp is low). a3 and b2 both open on ckp falling, so q0 and q1 change together just after it.
* Ports: dp dn ckp ckn q0p q0n q1p q1n vbt vcc vss (as the project's block list)
*   dp dn: data in, L1 (5 Gb/s at the first level, 2.5 Gb/s at the second).
*   ckp ckn: clock in, L2 (2.5 GHz, or 1.25 GHz), from a ckbuf.
*   q0p q0n: the bit sampled on ckp rising, the older of each pair; q1p q1n: the bit sampled on the
*     ckp falling edge that follows. Both at L1, straight from the rppd loads (no followers).
*   vbt: tail unit base line from bias. vcc, vss: 2.5 V CML supply and ground.
* Parameter n_latch (default 2): tail units (100 uA each) in each of the five latches, set per instance
*   by the speed of its level. The loads follow it (rl_l below), so that every latch keeps 250 mV per
*   side at L1 whatever n_latch is: the levels that the next stage sees do not change.
*   First level (2.5 GHz clock, 5 Gb/s in): n_latch=2, 0.2 mA a latch, 1.25 kohm loads, 1.0 mA.
*   Second level (1.25 GHz clock, 2.5 Gb/s in, outputs into cml2cmos): n_latch=1, 0.1 mA a latch,
*   2.5 kohm loads, 0.5 mA. One tail unit is the smallest tail that tracks vbt (the project's interface
*   page); its load pole (2.5 kohm into some 20 fF, about 50 ps) is an eighth of its 400 ps half period.
* Must give: both outputs at L1, 250 mV per side (200 mV at least), changing together just after ckp falls,
*   each driving one dmx12 data input (two track-pair bases per side) or one cml2cmos input; the same
*   cell at both levels; 1.0 mA from vcc at n_latch=2, 0.5 mA at n_latch=1 (docs/interfaces.md planned
*   1.2 mA for each of the 21).
*   Its data input (dp, dn) is the track-pair bases of a1 and b1: two npn13G2 Nx=1 bases per side.
* Proven by: benches/dmx12_tb_tran.py (signoff bench dmx12_tb_tran): the first level at 5 Gb/s into two
*   second-level dmx12, and the second level at 2.5 Gb/s into two cml2cmos, each at its clock rate.
* Levels: as in div2: data at L1 on the upper pairs, clock at L2 on the lower pair; the clock pair's
*   base-collector junction stays near zero bias and no npn of the signal path saturates.
.subckt dmx12 dp dn ckp ckn q0p q0n q1p q1n vbt vcc vss n_latch=2
* n_latch (on the .subckt line): latch tail in 100 uA units; 2 at 2.5 GHz (1.0 mA), 1 at 1.25 GHz (0.5 mA)
.param v_sw=0.25      ; swing per side at L1: the latch tail's current into one load
.param i_unit=100e-6  ; tail unit's current from vbt (docs/interfaces.md)
.param rl_w=1u        ; rppd load width: 1 um, to keep the load's area capacitance small
.param rl_l={(v_sw / (n_latch * i_unit) - 70) / 257 * 1e-6} ; rppd load length from R = (70 + 257 * l/um) ohm at w=1u:
*                       n_latch=2: 4.59 um, 1.25 kohm; n_latch=1: 9.46 um, 2.5 kohm; 250 mV per side either way
.param nx_sw=1        ; switching npn13G2: Nx=1, the smallest, for the least capacitance at 0.1 or 0.2 mA
.param nx_unit=1 re_w=1u re_l=4u ; tail unit: npn13G2 Nx=1 over rppd w=1u l=4u, 100 uA from vbt (docs/interfaces.md)
.param cw_latch=3f    ; latch output to the next latch: about 30 um of metal
.param cw_out=5f      ; output to the next dmx12 or cml2cmos: about 50 um of metal

* latch a1: transparent while ckp is low, holds the bit of ckp rising
xq_a1_ckt a1_trk ckn a1_tail vss npn13G2 Nx={nx_sw}
xq_a1_ckh a1_hld ckp a1_tail vss npn13G2 Nx={nx_sw}
xq_a1_dp a1_outn dp a1_trk vss npn13G2 Nx={nx_sw}
xq_a1_dn a1_outp dn a1_trk vss npn13G2 Nx={nx_sw}
xq_a1_hp a1_outn a1_outp a1_hld vss npn13G2 Nx={nx_sw}
xq_a1_hn a1_outp a1_outn a1_hld vss npn13G2 Nx={nx_sw}
xr_a1_loadp vcc a1_outp vss rppd w={rl_w} l={rl_l} b=0
xr_a1_loadn vcc a1_outn vss rppd w={rl_w} l={rl_l} b=0
xq_a1_tail a1_tail vbt a1_te vss npn13G2 Nx={nx_unit} m={n_latch}
xr_a1_tail a1_te vss vss rppd w={re_w} l={re_l} b=0 m={n_latch}

* latch a2: transparent while ckp is high: master of the q0 flip-flop
xq_a2_ckt a2_trk ckp a2_tail vss npn13G2 Nx={nx_sw}
xq_a2_ckh a2_hld ckn a2_tail vss npn13G2 Nx={nx_sw}
xq_a2_dp a2_outn a1_outp a2_trk vss npn13G2 Nx={nx_sw}
xq_a2_dn a2_outp a1_outn a2_trk vss npn13G2 Nx={nx_sw}
xq_a2_hp a2_outn a2_outp a2_hld vss npn13G2 Nx={nx_sw}
xq_a2_hn a2_outp a2_outn a2_hld vss npn13G2 Nx={nx_sw}
xr_a2_loadp vcc a2_outp vss rppd w={rl_w} l={rl_l} b=0
xr_a2_loadn vcc a2_outn vss rppd w={rl_w} l={rl_l} b=0
xq_a2_tail a2_tail vbt a2_te vss npn13G2 Nx={nx_unit} m={n_latch}
xr_a2_tail a2_te vss vss rppd w={re_w} l={re_l} b=0 m={n_latch}

* latch a3: transparent while ckp is low: slave of the q0 flip-flop, output q0
xq_a3_ckt a3_trk ckn a3_tail vss npn13G2 Nx={nx_sw}
xq_a3_ckh a3_hld ckp a3_tail vss npn13G2 Nx={nx_sw}
xq_a3_dp q0n a2_outp a3_trk vss npn13G2 Nx={nx_sw}
xq_a3_dn q0p a2_outn a3_trk vss npn13G2 Nx={nx_sw}
xq_a3_hp q0n q0p a3_hld vss npn13G2 Nx={nx_sw}
xq_a3_hn q0p q0n a3_hld vss npn13G2 Nx={nx_sw}
xr_a3_loadp vcc q0p vss rppd w={rl_w} l={rl_l} b=0
xr_a3_loadn vcc q0n vss rppd w={rl_w} l={rl_l} b=0
xq_a3_tail a3_tail vbt a3_te vss npn13G2 Nx={nx_unit} m={n_latch}
xr_a3_tail a3_te vss vss rppd w={re_w} l={re_l} b=0 m={n_latch}

* latch b1: transparent while ckp is high, holds the bit of ckp falling
xq_b1_ckt b1_trk ckp b1_tail vss npn13G2 Nx={nx_sw}
xq_b1_ckh b1_hld ckn b1_tail vss npn13G2 Nx={nx_sw}
xq_b1_dp b1_outn dp b1_trk vss npn13G2 Nx={nx_sw}
xq_b1_dn b1_outp dn b1_trk vss npn13G2 Nx={nx_sw}
xq_b1_hp b1_outn b1_outp b1_hld vss npn13G2 Nx={nx_sw}
xq_b1_hn b1_outp b1_outn b1_hld vss npn13G2 Nx={nx_sw}
xr_b1_loadp vcc b1_outp vss rppd w={rl_w} l={rl_l} b=0
xr_b1_loadn vcc b1_outn vss rppd w={rl_w} l={rl_l} b=0
xq_b1_tail b1_tail vbt b1_te vss npn13G2 Nx={nx_unit} m={n_latch}
xr_b1_tail b1_te vss vss rppd w={re_w} l={re_l} b=0 m={n_latch}

* latch b2: transparent while ckp is low: slave of the q1 flip-flop, output q1
xq_b2_ckt b2_trk ckn b2_tail vss npn13G2 Nx={nx_sw}
xq_b2_ckh b2_hld ckp b2_tail vss npn13G2 Nx={nx_sw}
xq_b2_dp q1n b1_outp b2_trk vss npn13G2 Nx={nx_sw}
xq_b2_dn q1p b1_outn b2_trk vss npn13G2 Nx={nx_sw}
xq_b2_hp q1n q1p b2_hld vss npn13G2 Nx={nx_sw}
xq_b2_hn q1p q1n b2_hld vss npn13G2 Nx={nx_sw}
xr_b2_loadp vcc q1p vss rppd w={rl_w} l={rl_l} b=0
xr_b2_loadn vcc q1n vss rppd w={rl_w} l={rl_l} b=0
xq_b2_tail b2_tail vbt b2_te vss npn13G2 Nx={nx_unit} m={n_latch}
xr_b2_tail b2_te vss vss rppd w={re_w} l={re_l} b=0 m={n_latch}

* estimated wire loads
* estimated wire load: 30 um of metal
cw_a1_outp a1_outp vss {cw_latch}
* estimated wire load: 30 um of metal
cw_a1_outn a1_outn vss {cw_latch}
* estimated wire load: 30 um of metal
cw_a2_outp a2_outp vss {cw_latch}
* estimated wire load: 30 um of metal
cw_a2_outn a2_outn vss {cw_latch}
* estimated wire load: 30 um of metal
cw_b1_outp b1_outp vss {cw_latch}
* estimated wire load: 30 um of metal
cw_b1_outn b1_outn vss {cw_latch}
* estimated wire load: 50 um of metal
cw_q0p q0p vss {cw_out}
* estimated wire load: 50 um of metal
cw_q0n q0n vss {cw_out}
* estimated wire load: 50 um of metal
cw_q1p q1p vss {cw_out}
* estimated wire load: 50 um of metal
cw_q1n q1n vss {cw_out}
.ends dmx12
