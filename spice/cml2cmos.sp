* cml2cmos: CML of the 2.5 V domain to a 1.2 V CMOS level, for the Lavrel receive slice
* Topology: (1) npn13G2 differential pair, tail unit from vbt, rppd loads, and two fixed drops chosen by the
*   instance's input level (instance parameter lvl, as ckbuf's m_pd): rcdrop, an rppd from vcc to ctop,
*   the node of the loads and of the followers' collectors, and rtdrop, an rppd between the pair's emitters
*   (tail1) and the tail's collector (tailc). (2) npn13G2 emitter followers on ctop, each into an rppd
*   divider to vss with a cap_cmim across its top resistor (a speed-up capacitor): the divider shifts the
*   signal down to about 0.95 V. (3) sg13_lv NMOS pair (tail from vbn) with a PMOS mirror load on vdd,
*   giving one single-ended output (inverted), then three CMOS inverters (tapers about 4, 2.6 and 5), the
*   last sized for the clock fan-out. 5 npn13G2, 8 rppd, 2 cap_cmim, 11 MOS.
* Ports: inp inn out vbt vbn vcc vdd vss  (as the project's block list); instance parameter lvl:
*   lvl=1 (default): an L1 input (high at vcc): the 28 data converters of the top, on the second-level
*     dmx12 outputs. rtdrop drops 0.30 V (3.0 kohm at 100 uA): tail1 sits one VBE below vcc, and without
*     it the tail's VCE was 1.70 V at fast. rcdrop is a stub of about 0.1 kohm (some 30 mV).
*   lvl=2: an L2 input (high at vcc - VBE): the four clock converters, on the 1.25 GHz ckbufs' outputs.
*     rcdrop drops about 0.41 V (1.4 kohm at the pair's 100 uA plus the followers' some 190 uA): the off
*     input device's collector sits at ctop and its emitter two VBE below vcc, and without it its VCE was
*     1.75 V at fast and 1.78 V at slow_cold. rtdrop is a stub of about 0.1 kohm (some 10 mV): at
*     slow_cold the tail's base-collector junction is already some 0.35 to 0.39 V forward with an L2 input.
*   No single drop serves both levels: tail1 spans some 1.2 V between the two over the corners, more than
*   a pair and a tail take between 0.4 V of forward base-collector bias and 1.5 V of VCE. The divider's top
*   resistor follows lvl as well (6.1 kohm at lvl=1, 2.2 kohm at lvl=2), so that both kinds put the
*   comparator's taps near the same level although ctop differs by some 0.38 V; the speed-up capacitor
*   gives both kinds nearly the same high-frequency ratio, so that their delays agree (without it the data
*   kind, its divider twice the impedance, was 88 ps later at slow_cold).
* Takes: at lvl=1 L1, at lvl=2 L2 (docs/interfaces.md); at least 150 mV per side; 1.25 Gb/s data or the
*   1.25 GHz clock.
* Must give: out rail to rail on vdd, in phase with inp - inn; clock duty cycle within 45-55 %, edges below
*   80 ps into 7 cmos_dmx14 ck inputs plus wire (so the lane's 28 cmos_dmx14 and cmos_ckdiv take 4 clock
*   instances, one per group of 7); about 0.27 mA from vcc and 0.2 mA static from vdd (typ); the delay
*   inp - inn to out the same for data and clock instances within ~25 ps.
* Bench cml2cmos_tb_tran (schematic, commit 1fc420a; typ / slow / slow_cold / fast; clock kind on a
*   real ckbuf as the top's k125a unless stated, data kind at 150 mV per side L1):
*   delay clock 282.8 / 374.5 / 341.7 / 247.4 ps (at 150 mV per side L2: 284.0 / 380.5 / 344.2 / 248.0),
*     data 273.1 / 368.8 / 324.4 / 239.0 ps, clock less data 9.7 / 5.7 / 17.3 / 8.4 ps (before this
*     change 353 / 449 / 440 / 306 ps, data and clock alike);
*   duty cycle 49.1 / 53.4 / 53.6 / 46.2 % (at 150 mV per side: 49.3 / 53.9 / 53.9 / 46.3 %); the single-
*     ended chain's rising edge waits for the PMOS mirror, hence some 8 % between slow and fast;
*   clock rise 57.7 / 76.5 / 65.0 / 45.7 ps, fall 50.4 / 69.4 / 59.6 / 40.3 ps;
*   vcc 0.273 / 0.245 / 0.236 / 0.308 mA (clock), 0.276 / 0.249 / 0.241 / 0.309 mA (data); vdd 0.600 /
*     0.542 / 0.534 / 0.658 mA (clock, charging 7 cmos_dmx14), 0.197 / 0.176 / 0.173 / 0.213 mA (data).
* Device limits (same runs; after the bias has started):
*   lvl=1: largest VCE 1.308 / 1.224 / 1.161 / 1.431 V (the tail at typ, slow and fast); largest forward
*     base-collector bias 338 / 348 / 361 / 321 mV (the input pair's on device, its base at vcc: the 0.3 V
*     load drop plus the rcdrop stub); the tail's base-collector reverse biased by 0.2 V or more.
*   lvl=2: largest VCE 1.296 / 1.149 / 1.429 / 1.365 V (the input pair's off device, at slow, slow_cold
*     and fast the duts on the bench's Nx=1 followers at 0.5 mA; behind the ckbuf 1.102 / 1.385 / 1.313 V
*     there); largest forward base-collector bias 97 / 17 / 388 / 74 mV, the tail's but at slow (the input
*     pair's); at slow_cold 388 mV with the bench followers, 329 mV behind the ckbuf.
*   Comparator: smallest tail VDS 223 / 177 / 77 / 321 mV (77 mV at slow_cold: the taps' level follows
*     vcc - VBE, lowest at slow_cold, where the NMOS thresholds are highest; 57 mV before this change);
*     largest NMOS gate (the taps, the nodes nearest the 2.5 V domain) 1.132 / 1.105 / 1.027 / 1.192 V, under
*     vdd (1.2 / 1.14 / 1.14 / 1.26 V); no sg13_lv device sees more than vdd between terminals.
* Start: the four clock converters in the top's 1.25 GHz clock chain from a power-up as the lane's
*   (benches/ckw_chain_tb_tran.py, schematic, commit 1fc420a; typ / slow / slow_cold / fast): ckw toggles
*   at every corner, its first rising edge at 3.81 / 4.75 / 5.12 / 3.73 ns, period 3.2 ns; ck125 duty
*   49.0 / 53.2 to 53.3 / 53.6 to 53.7 / 46.1 to 46.2 %; the converters' largest VCE 1.264 / 1.120 / 1.400 /
*   1.332 V and forward base-collector bias 55 / 20 / 348 / 29 mV (the tail's at slow_cold).
* Proven by: benches/cml2cmos_tb_tran.sp, benches/ckw_chain_tb_tran.py
.subckt cml2cmos inp inn out vbt vbn vcc vdd vss lvl=1
* ---- stage 1: npn13G2 pair, its output common mode set from ctop (vcc less the lvl drop) ----
.param nx_pair=1      ; 100 uA tail: small devices, the pair only needs to switch 100 uA fully
.param nx_tail=1      ; one tail unit (docs/interfaces.md): 100 uA from vbt
.param wtail_e=1u     ; tail unit's emitter rppd as the interface's unit (w=1u l=4u, about 1.1 kohm)
.param ltail_e=4u
.param wload=0.5u     ; load rppd: 508 ohm/um at w=0.5u plus ~140 ohm of heads
.param lload=5.6u     ; 3 kohm: swing 100 uA * 3 k = 0.3 V per side, under the 0.4 V base-collector limit
*                       when an L1 high input sits at vcc (with the lvl=1 rcdrop stub: 0.34 V at typ); pole
*                       3 k * ~15 fF = 45 ps
* level drops, each an rppd of w=2u, its length set by lvl (lengths ltdN, lcdN at lvl=N), about
*   (257 l + 70) / 2 ohm (l in um, typical corner; the rppd formula of spice/ckbuf.sp)
.param wtdrop=2u      ; rtdrop: lvl=1 23u (3.0 kohm, 0.30 V at 100 uA: the tail's VCE 1.43 V at fast);
.param ltd1=23u ltd2=0.5u ; lvl=2 0.5u (0.1 kohm, a stub: the tail's base-collector bias has no room)
.param ltdrop={ltd1+(lvl-1)*(ltd2-ltd1)}
.param wcdrop=2u      ; rcdrop: lvl=1 0.5u (0.1 kohm, a stub: the pair's base-collector bias has no room);
.param lcd1=0.5u lcd2=10.6u ; lvl=2 10.6u (1.4 kohm at some 0.29 mA: 0.41 V, the off pair device's VCE
*                       1.43 V at slow_cold)
.param lcdrop={lcd1+(lvl-1)*(lcd2-lcd1)}
* ---- stage 2: emitter followers into rppd dividers ----
.param nx_ef=1        ; follower: ~96 uA each
.param wdiv=0.5u      ; divider rppd width: 514 ohm/um at w=0.5u plus ~140 ohm of heads
.param ldt1=11.5u     ; divider top at lvl=1: 6.1 kohm; with the bottom's 11.6 kohm the tap is 0.656 of the
*                       follower's emitter (1.69 V at typ): 1.10 V high, 0.91 V low at typ
.param ldt2=4.0u      ; divider top at lvl=2: 2.2 kohm, tap 0.84 of the emitter (1.33 V at typ, ctop
*                       0.38 V lower): 1.12 V high, 0.88 V low at typ. The taps sit some 0.1 V above the
*                       earlier 0.91 V, for the comparator tail's VDS at slow_cold; the highest, 1.19 V at
*                       fast, stays under vdd
.param ldiv_top={ldt1+(lvl-1)*(ldt2-ldt1)}
.param ldiv_bot=22.2u ; divider bottom: 11.6 kohm; some 96 uA a side at typ
.param wcsp=4.4u      ; speed-up cap_cmim across each divider top, about 30 fF (1.5 fF/um^2): with the
*                       comparator gate and the divider's own some 15 fF, about the same high-frequency
*                       ratio (0.67) for both kinds, whose DC ratios differ (0.66, 0.84)
* ---- stage 3: CMOS comparator and inverters on vdd ----
.param wn_in=3u       ; NMOS pair: 75 uA each at VGS ~0.6 V; full switching at ~0.25 V differential. 3u
*                       against the earlier 2u: some 20 mV more tail VDS at slow_cold; 4u and 6u gave
*                       more, but their drains on the mirror node slowed the mirror and raised the duty
*                       cycle at slow (4u: 55.9 %, 3u: 54.7 %, with a first inverter PMOS of 2.85u)
.param ln_in=0.13u
.param wn_tail=6u     ; tail: three vbn units (w=2u l=0.5u, 50 uA each) in one device: 150 uA
.param ln_tail=0.5u
.param wp_mir=3u      ; PMOS mirror: 150 uA at VSG ~0.75 V; narrow, for a small drain capacitance on cmpo
.param lp_mir=0.13u
.param wn_inv1=1u     ; first inverter: small (3.2 um of gate on cmpo, which 150 uA slews), yet a taper
.param wp_inv1=2.75u  ; of 4 into inv2. PMOS 2.75x NMOS: its trip point sets the duty cycle, centred
*                       between fast (46.2 %) and slow (53.9 %); with a 4u pair, 2.2u gave 45.1 % at typ
*                       and 2.85u 55.9 % at slow
.param wn_inv2=5u     ; taper 2.6 into inv3 (42 um of gate): a steep edge into the last stage, whose
.param wp_inv2=11u    ; input edge set the output edges. With inv1 0.5u/1.1u, inv2 2.5u/5.5u and inv3
*                       9u/20u the clock rose in 106 ps at slow; inv3 alone at 13u/29u gave 92 ps
.param wn_inv3=13u    ; last inverter: 10-90 % edges of 79 ps (rise) and 70 ps (fall) at slow into ~220 fF
.param wp_inv3=29u    ; (7 cmos_dmx14 ck inputs, ~25 fF each, plus cw_out); PMOS 2.2x NMOS
.param l_inv=0.13u    ; minimum length: speed
.param cwout=50f      ; estimated wire load of out: ~250 um, the clock route along 7 cmos_dmx14
* stage 1 (qin_p on inp pulls c1n down: c1p follows inp)
xqin_p c1n inp tail1 vss npn13G2 Nx={nx_pair}
xqin_n c1p inn tail1 vss npn13G2 Nx={nx_pair}
xrtdrop tail1 tailc vss rppd w={wtdrop} l={ltdrop} b=0
xqtail tailc vbt etail vss npn13G2 Nx={nx_tail}
xrtail etail vss vss rppd w={wtail_e} l={ltail_e} b=0
xrcdrop vcc ctop vss rppd w={wcdrop} l={lcdrop} b=0
xrload_p ctop c1p vss rppd w={wload} l={lload} b=0
xrload_n ctop c1n vss rppd w={wload} l={lload} b=0
* stage 2
xqef_p ctop c1p e2p vss npn13G2 Nx={nx_ef}
xqef_n ctop c1n e2n vss npn13G2 Nx={nx_ef}
xrtop_p e2p lsp vss rppd w={wdiv} l={ldiv_top} b=0
xrbot_p lsp vss vss rppd w={wdiv} l={ldiv_bot} b=0
xrtop_n e2n lsn vss rppd w={wdiv} l={ldiv_top} b=0
xcsp_p e2p lsp cap_cmim w={wcsp} l={wcsp}
xcsp_n e2n lsn cap_cmim w={wcsp} l={wcsp}
xrbot_n lsn vss vss rppd w={wdiv} l={ldiv_bot} b=0
* stage 3: lsp high -> mn_n takes the tail current -> cmpo low; three inverters -> out high
xmn_p mird lsn tail3 vss sg13_lv_nmos w={wn_in} l={ln_in} ng=1 m=1
xmn_n cmpo lsp tail3 vss sg13_lv_nmos w={wn_in} l={ln_in} ng=1 m=1
xmtail tail3 vbn vss vss sg13_lv_nmos w={wn_tail} l={ln_tail} ng=1 m=1
xmp_dio mird mird vdd vdd sg13_lv_pmos w={wp_mir} l={lp_mir} ng=1 m=1
xmp_out cmpo mird vdd vdd sg13_lv_pmos w={wp_mir} l={lp_mir} ng=1 m=1
xmn_inv1 inv1o cmpo vss vss sg13_lv_nmos w={wn_inv1} l={l_inv} ng=1 m=1
xmp_inv1 inv1o cmpo vdd vdd sg13_lv_pmos w={wp_inv1} l={l_inv} ng=1 m=1
xmn_inv2 inv2o inv1o vss vss sg13_lv_nmos w={wn_inv2} l={l_inv} ng=1 m=1
xmp_inv2 inv2o inv1o vdd vdd sg13_lv_pmos w={wp_inv2} l={l_inv} ng=1 m=1
xmn_inv3 out inv2o vss vss sg13_lv_nmos w={wn_inv3} l={l_inv} ng=4 m=1
xmp_inv3 out inv2o vdd vdd sg13_lv_pmos w={wp_inv3} l={l_inv} ng=4 m=1
* estimated wire load: ~250 um of out, the clock route along 7 cmos_dmx14 (data: a shorter route)
cw_out out vss {cwout}
.ends cml2cmos
