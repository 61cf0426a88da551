* ckbuf: CML clock buffer of the Lavrel receive slice, for a fan-out of latch clock inputs
* Topology: one npn13G2 differential pair (tail from vbt) with an npn13G2 cascode per side (base
*   at vcc: an L2-driven pair would otherwise see 2 VBE, 1.8 V, across it) into rppd loads, then an
*   npn13G2 emitter follower per side to level L2. Each follower has a small standing tail; the
*   pull-down current is a second npn13G2 pair driven by the buffer's own input, which steers its
*   tail into the output that is falling (outp pulled down while inn is high). A plain follower
*   needs about 1.4 mA per side to slew 168 fF in 25 ps; steering gives the falling side that
*   current from one shared tail.
* Ports: inp inn outp outn vbt vcc vss  (as the project's block list)
* Must give: at 5 GHz into 8 slicers' clock inputs (16 latch clock pairs of about 8 fF per side plus
*   40 fF of wire, 168 fF per side), or 5 dmx12 and a div2 at 2.5 GHz: L2 levels, at least 200 mV per
*   side, 10-90 % edges of 25 ps or less. Input: L2 at 250 mV per side (not L1: the pull-down
*   pair's bases take the input, and at L1 it would saturate); input capacitance,
*   estimated, not simulated: about 25 fF per side (two Nx=2 bases, amplifier and pull-down pair).
* Proven by: benches/ckbuf_tb_tran.sp
* Resistor sizes use the simulated rppd value R = (257 ohm/um * l + 70 ohm um) / w (typical corner).
.subckt ckbuf inp inn outp outn vbt vcc vss m_pd=16
.param nx_in=2                ; input pair: 0.8 mA, 0.4 mA per emitter, near peak fT when switched
.param nx_cas=2               ; cascodes: hold the pair's VCE near one VBE
.param m_in=8                 ; input pair tail, 8 x 100 uA tail units
.param rl_w=2u rl_l=1.3u      ; loads, 200 ohm: 0.8 mA x 200 ohm = 160 mV inside; the followers add
+                             ; about 90 mV (VBE at 0.2 mA against 1.8 mA), 250 mV per side out
.param nx_ef=3                ; output followers: up to 1.8 mA on a falling edge and about 2 mA
+                             ; charging 168 fF on a rising one (Nx=3 is 1 ps faster than Nx=2)
.param m_ef=2                 ; standing follower tails, 2 x 100 uA each: hold the high side's
+                             ; follower on, so that the high level is vcc - VBE
.param nx_pd=2                ; pull-down pair, driven from the input (L2: its emitters near 0.65 V)
* m_pd (instance parameter, default 16): pull-down tail, m_pd x 100 uA, steered into the falling output
.param rdst_w=1u rdst_l=7.5u  ; drop in each standing tail, 2 kohm: 0.4 V at 0.2 mA, keeps its VCE below
+                             ; 1.6 V when the output is high (vcc - VBE) at the fast corner. The
+                             ; pull-down pair needs none: its emitters sit one VBE below the input
.param re_w=1u re_l=4u        ; tail unit emitter resistor, as the interface page

* input pair (non-inverting: inp high pulls amp_n low)
xqin_p  cas_n inp tail vss npn13G2 Nx={nx_in}
xqin_n  cas_p inn tail vss npn13G2 Nx={nx_in}
xqcas_p amp_p vcc cas_p vss npn13G2 Nx={nx_cas}
xqcas_n amp_n vcc cas_n vss npn13G2 Nx={nx_cas}
xrl_p   vcc amp_p vss rppd w={rl_w} l={rl_l} b=0
xrl_n   vcc amp_n vss rppd w={rl_w} l={rl_l} b=0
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
