* cml2cmos: CML of the 2.5 V domain to a 1.2 V CMOS level, for the Lavrel receive slice
* Topology: (1) npn13G2 differential pair, tail unit from vbt, rppd loads to vcc: its output common mode
*   is fixed (vcc - I R / 2) whatever the input common mode between L2 and L1. (2) npn13G2 emitter
*   followers on vcc, each into an rppd divider to vss: the divider shifts the signal down to about
*   0.9 V and, being a ratio of like resistors, holds that level against process; it also divides the vcc
*   and VBE movements. (3) sg13_lv NMOS pair (tail from vbn) with a PMOS mirror load on vdd, giving one
*   single-ended output (inverted), then three CMOS inverters (tapers about 5, 2.6 and 5), the last
*   sized for the clock fan-out. 5 npn13G2, 6 rppd, 11 MOS.
* Ports: inp inn out vbt vbn vcc vdd vss  (as the project's block list)
* Takes: any CML level from L2 to L1 (input common mode about vcc - 1.1 V to vcc - 0.1 V), at least
*   150 mV per side, 1.25 Gb/s data or the 1.25 GHz clock.
* Must give: out rail to rail on vdd, in phase with inp - inn; clock duty cycle within 45-55 %, edges below
*   80 ps into 7 cmos_dmx14 ck inputs plus wire (so the lane's 28 cmos_dmx14 and cmos_ckdiv take 4 clock
*   instances, one per group of 7); 0.26 mA from vcc, 0.15 mA static from vdd (typ). Delay inp - inn
*   to out ~350 ps (typ), the same for data and clock instances within ~25 ps.
* Bench cml2cmos_tb_tran (typ, slow, slow_cold, fast): clock rise 59, 79, 67, 47 ps and fall 51, 70, 60,
*   41 ps; duty cycle 49.3, 52.6, 54.3, 46.6 %; delay 350, 443, 437, 305 ps. The duty cycle moves by
*   5 % between typ and slow_cold because the single-ended chain's rising and falling paths use PMOS and
*   NMOS unequally.
* Device limits: no sg13_lv device sees more than vdd between terminals (the NMOS gates sit at the divider
*   taps, ~1.0 V at most); the input pair's collectors sit at most ~0.33 V below an L1 high
*   input (base-collector forward bias below 0.4 V); the emitter followers' VCE is about 1 V.
* Known shortfall: with an L1 input the tail's collector (tail1, one VBE below vcc) gives the tail a
*   VCE of 1.60 V at typ and 1.70 V at fast (limit 1.6 V); with an L2 input at slow_cold the same node
*   leaves the tail 0.38 V of base-collector bias. tail1 spans about 0.58 to 1.81 V over inputs and
*   corners, more than a tail allows (about 0.56 to 1.71 V: 0.4 V of bias below vbt at slow_cold, 1.6 V
*   of VCE above its emitter at fast), so no fixed drop in the tail's collector fits both ends.
* Proven by: benches/cml2cmos_tb_tran.sp
.subckt cml2cmos inp inn out vbt vbn vcc vdd vss lvl=1
* ---- stage 1: npn13G2 pair, common mode normalised to vcc ----
.param nx_pair=1      ; 100 uA tail: small devices, the pair only needs to switch 100 uA fully
.param nx_tail=1      ; one tail unit (docs/interfaces.md): 100 uA from vbt
.param wtail_e=1u     ; tail unit's emitter rppd as the interface's unit (w=1u l=4u, about 1.1 kohm)
.param ltail_e=4u
.param wload=0.5u     ; load rppd: 508 ohm/um at w=0.5u plus ~140 ohm of heads
.param lload=5.6u     ; 3 kohm: swing 100 uA * 3 k = 0.3 V per side, under the 0.4 V base-collector limit
*                       when an L1 high input sits at vcc; pole 3 k * ~15 fF = 45 ps
* ---- stage 2: emitter followers into rppd dividers ----
.param nx_ef=1        ; follower: ~80 uA each
.param wdiv=0.5u      ; divider rppd width
.param ltd1=23u ltd2=0.5u lcd1=0.5u lcd2=10.6u ldt1=11.5u ldt2=4.0u
.param wtdrop=2u ltdrop={ltd1+(lvl-1)*(ltd2-ltd1)}
.param wcdrop=2u lcdrop={lcd1+(lvl-1)*(lcd2-lcd1)}
.param ldiv_top={ldt1+(lvl-1)*(ldt2-ldt1)} ; top 8.0 kohm, bottom 11.4 kohm: tap = 0.59 of the follower's emitter
.param wcsp=4.4u       ; speed-up cap_cmim across each divider top, about 30 fF
.param ldiv_bot=22.2u ; (1.55 V) = 0.91 V common mode, 0.18 V per side; 1.55 V / 19.4 k = 80 uA
* ---- stage 3: CMOS comparator and inverters on vdd ----
.param wn_in=3u       ; NMOS pair: 75 uA each at VGS ~0.6 V; full switching at ~0.25 V differential
.param ln_in=0.13u
.param wn_tail=6u     ; tail: three vbn units (w=2u l=0.5u, 50 uA each) in one device: 150 uA
.param ln_tail=0.5u
.param wp_mir=3u      ; PMOS mirror: 150 uA at VSG ~0.75 V; narrow, for a small drain capacitance on cmpo
.param lp_mir=0.13u
.param wn_inv1=1u     ; first inverter: small (3.2 um of gate on cmpo, which 150 uA slews), yet a taper
.param wp_inv1=2.75u   ; of 5 into inv2. PMOS 2.2x NMOS: trip point near the middle of the cmpo swing (0.25
*                       to 1.15 V); with the sizes below it sets the duty cycle (49.3 % typ, 54.3 % slow_cold)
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
