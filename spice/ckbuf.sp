* ckbuf: CML clock buffer of the Lavrel receive slice, for a fan-out of latch clock inputs
* Topology: one npn13G2 differential pair (tail from vbt) with an npn13G2 cascode per side (base
*   at vcc: an L2-driven pair would otherwise see 2 VBE, 1.8 V, across it) into rppd loads, then an
*   npn13G2 emitter follower per side to level L2. Each follower has a small standing tail; the
*   pull-down current is a second npn13G2 pair driven by the buffer's own input, which steers its
*   tail into the output that is falling (outp pulled down while inn is high). A plain follower
*   needs about 1.4 mA per side to slew 168 fF in 25 ps; steering gives the falling side that
*   current from one shared tail.
* Ports: inp inn outp outn vbt vcc vss  (as the project's block list); instance parameter m_pd
*   m_pd: the pull-down tail in 100 uA units (default 16). The falling side carries m_pd x 100 uA plus
*   its standing 0.2 mA; the follower's VBE step between the two currents is part of the swing per
*   side, so a smaller m_pd gives slower falling edges and a smaller swing. spice/lavrel_rx.py gives
*   each instance the m_pd of its speed: 16 at 5 GHz, 11 at 2.5 GHz, 12 at 1.25 GHz.
* Must give, into the real fan-out of its net in the top (spice/lavrel_rx.py, with its estimated wire
*   loads): L2 levels, at least 200 mV per side settled; 10-90 % differential edges at slow of at most a
*   quarter of the half period: 50 ps at 2.5 GHz (xckb_25e: four dmx12, div2 #2, 50 fF of wire) and
*   100 ps at 1.25 GHz (xckb_125a: eight dmx12, two cml2cmos, 100 fF). At 5 GHz (xckb_de: four
*   slicers, div2 #1, 42 fF; xckb_do and xckb_e drive three and two slicers) 25 ps was asked and is
*   NOT met at slow: 31.4 ps (below). Its rising side, the follower into the slicers' clock switches,
*   is the slow one, and it overshoots by some 30 mV into the slicers' bases. The slicers' own figures
*   were measured behind this buffer with eight slicers and 40 fF on it (benches/slicer_tb_tran.py).
*   Input: L2 at 250 mV per side (not L1: the pull-down pair's bases take the input, and at L1 it
*   would saturate); input capacitance, estimated, not simulated: about 25 fF per side (two Nx=2
*   bases, amplifier and pull-down pair).
* Measured (benches/ckbuf_tb_tran.sp, schematic, commit 0f2bab0 (m_pd 10 at 1.25 GHz); typ / slow /
*   fast; slow_cold not run on this bench's final window; each speed driven and loaded as in the top;
*   swing per side settled, read from the run's waveforms, the bench's swing_mv being peak to peak):
*   5 GHz, m_pd 16: rise 23.6 / 31.4 / 21.6 ps, fall 24.1 / 29.4 / 22.0 ps, delay 8.7 / 11.6 / 6.9 ps,
*     swing 235 / 261 / 212 mV, vcc 2.77 / 2.70 / 2.79 mA.
*   2.5 GHz, m_pd 11: rise 36.4 / 48.7 / 28.7 ps, delay 12.6 / 17.5 / 9.5 ps, swing 226 / 248 / 204 mV,
*     vcc 2.27 / 2.20 / 2.29 mA.
*   1.25 GHz, m_pd 10: rise 65.0 / 87.3 / 48.9 ps, delay 21.7 / 30.4 / 16.3 ps, swing 220 / 239 / 199 mV
*     (below 200 mV at fast: hence m_pd 12), vcc 2.18 / 2.12 / 2.19 mA.
*   1.25 GHz, m_pd 12 (commit 7550eea, fast only): rise 44.7 ps, delay 15.2 ps, swing 205 mV, vcc 2.39 mA
*     (at typ and slow not run: its edges lie between those of m_pd 10 and 16).
*   Largest base-collector bias 0.23 V (tails 0.21 V), largest VCE 1.36 V (fast).
* Proven by: benches/ckbuf_tb_tran.sp
* Resistor sizes use the simulated rppd value R = (257 ohm/um * l + 70 ohm um) / w (typical corner).
.subckt ckbuf inp inn outp outn vbt vcc vss m_pd=16 ls=0
.param nx_in=2                ; input pair: 0.8 mA, 0.4 mA per emitter, near peak fT when switched
.param nx_cas=2               ; cascodes: hold the pair's VCE near one VBE
.param m_in=8                 ; input pair tail, 8 x 100 uA tail units
.param rl_w=2u              ; loads, 2 um wide rppd
.param rl_l0=1.3u             ; ls=0: 200 ohm: 0.8 mA x 200 ohm = 160 mV inside; the followers add
+                             ; about 90 mV (VBE at 0.2 mA against 1.8 mA), 250 mV per side out
.param rl_l1=0.95u            ; ls=1: 157 ohm, 125 mV inside: the pull-down pair's base (the L2 input high)
+                             ; against its collector (the output low) is the level shift plus this swing
.param rl_l={rl_l0+ls*(rl_l1-rl_l0)}
* rtop: the level shift, an rppd from vcc to the loads' top (ltop), which carries the input pair's whole
*   tail (0.8 mA, the same in either state, so ltop is quiet). ls=0: a stub of 40 in parallel (w=2u
*   l=0.5u, about 2.5 ohm, 2 mV); ls=1: w=2u l=1.6u, about 240 ohm, 0.19 V: the high level 0.19 V below L2.
.param rtop_w=2u
.param rtop_l={0.5u+ls*1.1u}
.param rtop_m={40-39*ls}
.param nx_ef=3                ; output followers: up to 1.8 mA on a falling edge and about 2 mA
+                             ; charging 168 fF on a rising one (Nx=3 is 1 ps faster than Nx=2)
.param m_ef=2                 ; standing follower tails, 2 x 100 uA each: hold the high side's
+                             ; follower on, so that the high level is vcc - VBE
.param nx_pd=2                ; pull-down pair, driven from the input (L2: its emitters near 0.65 V)
* m_pd (instance parameter, default 16): pull-down tail, m_pd x 100 uA, steered into the falling output;
*   into the earlier bench load of 168 fF per side, 16 units gave 25 ps at typical, 14 gave 28 ps, 12 33 ps
.param rdst_w=1u rdst_l=7.5u  ; drop in each standing tail, 2 kohm: 0.4 V at 0.2 mA, keeps its VCE below
+                             ; 1.6 V when the output is high (vcc - VBE) at the fast corner. The
+                             ; pull-down pair needs none: its emitters sit one VBE below the input
.param re_w=1u re_l=4u        ; tail unit emitter resistor, as the interface page

* input pair (non-inverting: inp high pulls amp_n low)
xqin_p  cas_n inp tail vss npn13G2 Nx={nx_in}
xqin_n  cas_p inn tail vss npn13G2 Nx={nx_in}
xqcas_p amp_p ltop cas_p vss npn13G2 Nx={nx_cas}
xqcas_n amp_n ltop cas_n vss npn13G2 Nx={nx_cas}
xrtop   vcc ltop vss rppd w={rtop_w} l={rtop_l} b=0 m={rtop_m}
xrl_p   ltop amp_p vss rppd w={rl_w} l={rl_l} b=0
xrl_n   ltop amp_n vss rppd w={rl_w} l={rl_l} b=0
xqtail  tail vbt tail_e vss npn13G2 Nx=1 m={m_in}
xrtail  tail_e vss vss rppd w={re_w} l={re_l} b=0 m={m_in}

* emitter followers to L2, with standing tails
xqef_p  vcc amp_p outp vss npn13G2 Nx={nx_ef}
xqef_n  vcc amp_n outn vss npn13G2 Nx={nx_ef}
xrdst_p outp st_p_t vss rppd w={rdst_w} l={rdst_l} b=0
xrdst_n outn st_n_t vss rppd w={rdst_w} l={rdst_l} b=0
xqst_p  st_p_t vbt st_p_te vss npn13G2 Nx=1 m={m_ef}
xrst_p  st_p_te vss vss rppd w={re_w} l={re_l} b=0 m={m_ef}
xqst_n  st_n_t vbt st_n_te vss npn13G2 Nx=1 m={m_ef}
xrst_n  st_n_te vss vss rppd w={re_w} l={re_l} b=0 m={m_ef}

* steered pull-down: inn high (output falling) sinks the tail from outp, inp high from outn
xqpd_p  outp inn pd_tail vss npn13G2 Nx={nx_pd}
xqpd_n  outn inp pd_tail vss npn13G2 Nx={nx_pd}
xqpd_t  pd_tail vbt pd_te vss npn13G2 Nx=1 m={m_pd}
xrpd_t  pd_te vss vss rppd w={re_w} l={re_l} b=0 m={m_pd}
.ends ckbuf
