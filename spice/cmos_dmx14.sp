* cmos_dmx14: CMOS 1:4 demultiplexer of one 1.25 Gb/s stream, for the Lavrel receive slice
* Topology: a 4-bit shift register of dynamic TSPC flip-flops (9 MOS each, inverting) on ck rising,
*   then a 4-bit parallel register of the same flip-flops on ckwi, a local copy of ckw delayed by a
*   two-inverter buffer; each parallel flip-flop is followed by a static inverter that drives its
*   output. The shift flip-flops invert, so the even taps (s0, s2) pass one more inverter before their
*   parallel flip-flop: every q is then the stream bit itself. 88 MOS (8 over the planned 80: the ckw
*   buffer, see below).
* Ports: d ck ckw q0 q1 q2 q3 vdd vss  (as the project's block list)
* Must give: after each ckw rising edge, q0..q3 hold the last four bits sampled on ck rising, q0 the
*   oldest (q0 = d(n-3) ... q3 = d(n) for the last ck edge n before ckw). Static outputs, changing
*   after ckw rising by the buffer's and a flip-flop's delay (estimated ~300 ps typ; not printed).
* Timing: the shift taps change 50-115 ps after ck rising (typ, the slower edge is qb rising) and hold
*   until the next ck edge. The ckw buffer (first inverter long-channel) delays ckw by ~200 ps, so
*   a ckw edge 100 ps to 300 ps after a ck edge (the contract's range) samples the taps ~300-500 ps after
*   it, clear of their change at every corner; cmos_ckdiv's own delay (~200 ps typ) lies in that range.
* Loads it presents: d one TSPC input (PMOS 0.6u + NMOS 0.3u); ck the 16 clocked gates of the shift
*   register (~15 fF); ckw one inverter (PMOS 0.6u + NMOS 0.3u, l=0.5u, ~3 fF).
* Dynamic nodes hold for at most half a ckw period (1.6 ns): checked at slow (110 C) in the bench.
* Proven by: benches/cmos_dmx14_tb_tran.py (bench cmos_dmx14_tb_tran)
.subckt cmos_dmx14 d ck ckw q0 q1 q2 q3 vdd vss
.param lmin=0.13u    ; minimum length everywhere: speed and small clock load
.param wp_s1=0.6u    ; TSPC stage 1: two PMOS in series (D, ck) against one NMOS: PMOS ~2x wider
.param wn_s1=0.3u
.param wp_s2=0.5u    ; stage 2: precharge PMOS on ck, NMOS stack (x, ck) evaluates y
.param wn_s2=0.5u    ; stack sized to pull y down before the stage 3 stack discharges qb (glitch)
.param wp_s3=0.6u    ; stage 3: drives the next flip-flop or the output inverter
.param wn_s3=0.5u
.param wn_inb=0.3u   ; polarity inverters on s0 and s2: one flip-flop input of load
.param wp_inb=0.6u
.param wn_kb1=0.3u   ; ckw buffer, first inverter: the only load on ckw (~1.5 fF), small and slow
.param wp_kb1=0.6u
.param l_kb1=0.5u   ; long channel: slower, so that the buffer delays ckw by ~200 ps (typ), tracking the
*                      shift register's clock-to-output time over the corners
.param wn_kb2=1u     ; second inverter: drives the 16 clocked gates of the parallel register (~12 fF)
.param wp_kb2=2.2u
.param wn_out=0.6u   ; output inverters: drive q into the output wire (cw_q, ~10 fF) in ~30 ps
.param wp_out=1.2u
.param cwq=10f       ; estimated wire load of each q output: ~50 um to the logic's input register
* ---- shift register on ck: s0 = not d(n), s1 = d(n-1), s2 = not d(n-2), s3 = d(n-3) ----
* sh0: TSPC, s0 = not d at ck rising
xmp1a_sh0 sh0_n1 d vdd vdd sg13_lv_pmos w={wp_s1} l={lmin} ng=1 m=1
xmp1b_sh0 sh0_x ck sh0_n1 vdd sg13_lv_pmos w={wp_s1} l={lmin} ng=1 m=1
xmn1_sh0 sh0_x d vss vss sg13_lv_nmos w={wn_s1} l={lmin} ng=1 m=1
xmp2_sh0 sh0_y ck vdd vdd sg13_lv_pmos w={wp_s2} l={lmin} ng=1 m=1
xmn2a_sh0 sh0_y sh0_x sh0_n2 vss sg13_lv_nmos w={wn_s2} l={lmin} ng=1 m=1
xmn2b_sh0 sh0_n2 ck vss vss sg13_lv_nmos w={wn_s2} l={lmin} ng=1 m=1
xmp3_sh0 s0 sh0_y vdd vdd sg13_lv_pmos w={wp_s3} l={lmin} ng=1 m=1
xmn3a_sh0 s0 ck sh0_n3 vss sg13_lv_nmos w={wn_s3} l={lmin} ng=1 m=1
xmn3b_sh0 sh0_n3 sh0_y vss vss sg13_lv_nmos w={wn_s3} l={lmin} ng=1 m=1
* sh1: TSPC, s1 = not s0 at ck rising
xmp1a_sh1 sh1_n1 s0 vdd vdd sg13_lv_pmos w={wp_s1} l={lmin} ng=1 m=1
xmp1b_sh1 sh1_x ck sh1_n1 vdd sg13_lv_pmos w={wp_s1} l={lmin} ng=1 m=1
xmn1_sh1 sh1_x s0 vss vss sg13_lv_nmos w={wn_s1} l={lmin} ng=1 m=1
xmp2_sh1 sh1_y ck vdd vdd sg13_lv_pmos w={wp_s2} l={lmin} ng=1 m=1
xmn2a_sh1 sh1_y sh1_x sh1_n2 vss sg13_lv_nmos w={wn_s2} l={lmin} ng=1 m=1
xmn2b_sh1 sh1_n2 ck vss vss sg13_lv_nmos w={wn_s2} l={lmin} ng=1 m=1
xmp3_sh1 s1 sh1_y vdd vdd sg13_lv_pmos w={wp_s3} l={lmin} ng=1 m=1
xmn3a_sh1 s1 ck sh1_n3 vss sg13_lv_nmos w={wn_s3} l={lmin} ng=1 m=1
xmn3b_sh1 sh1_n3 sh1_y vss vss sg13_lv_nmos w={wn_s3} l={lmin} ng=1 m=1
* sh2: TSPC, s2 = not s1 at ck rising
xmp1a_sh2 sh2_n1 s1 vdd vdd sg13_lv_pmos w={wp_s1} l={lmin} ng=1 m=1
xmp1b_sh2 sh2_x ck sh2_n1 vdd sg13_lv_pmos w={wp_s1} l={lmin} ng=1 m=1
xmn1_sh2 sh2_x s1 vss vss sg13_lv_nmos w={wn_s1} l={lmin} ng=1 m=1
xmp2_sh2 sh2_y ck vdd vdd sg13_lv_pmos w={wp_s2} l={lmin} ng=1 m=1
xmn2a_sh2 sh2_y sh2_x sh2_n2 vss sg13_lv_nmos w={wn_s2} l={lmin} ng=1 m=1
xmn2b_sh2 sh2_n2 ck vss vss sg13_lv_nmos w={wn_s2} l={lmin} ng=1 m=1
xmp3_sh2 s2 sh2_y vdd vdd sg13_lv_pmos w={wp_s3} l={lmin} ng=1 m=1
xmn3a_sh2 s2 ck sh2_n3 vss sg13_lv_nmos w={wn_s3} l={lmin} ng=1 m=1
xmn3b_sh2 sh2_n3 sh2_y vss vss sg13_lv_nmos w={wn_s3} l={lmin} ng=1 m=1
* sh3: TSPC, s3 = not s2 at ck rising
xmp1a_sh3 sh3_n1 s2 vdd vdd sg13_lv_pmos w={wp_s1} l={lmin} ng=1 m=1
xmp1b_sh3 sh3_x ck sh3_n1 vdd sg13_lv_pmos w={wp_s1} l={lmin} ng=1 m=1
xmn1_sh3 sh3_x s2 vss vss sg13_lv_nmos w={wn_s1} l={lmin} ng=1 m=1
xmp2_sh3 sh3_y ck vdd vdd sg13_lv_pmos w={wp_s2} l={lmin} ng=1 m=1
xmn2a_sh3 sh3_y sh3_x sh3_n2 vss sg13_lv_nmos w={wn_s2} l={lmin} ng=1 m=1
xmn2b_sh3 sh3_n2 ck vss vss sg13_lv_nmos w={wn_s2} l={lmin} ng=1 m=1
xmp3_sh3 s3 sh3_y vdd vdd sg13_lv_pmos w={wp_s3} l={lmin} ng=1 m=1
xmn3a_sh3 s3 ck sh3_n3 vss sg13_lv_nmos w={wn_s3} l={lmin} ng=1 m=1
xmn3b_sh3 sh3_n3 sh3_y vss vss sg13_lv_nmos w={wn_s3} l={lmin} ng=1 m=1
* ---- local ckw buffer: delays ckw by ~200 ps (see the header) and keeps cmos_ckdiv's load small ----
xmn_ckwb ckwb ckw vss vss sg13_lv_nmos w={wn_kb1} l={l_kb1} ng=1 m=1
xmp_ckwb ckwb ckw vdd vdd sg13_lv_pmos w={wp_kb1} l={l_kb1} ng=1 m=1
xmn_ckwi ckwi ckwb vss vss sg13_lv_nmos w={wn_kb2} l={lmin} ng=1 m=1
xmp_ckwi ckwi ckwb vdd vdd sg13_lv_pmos w={wp_kb2} l={lmin} ng=1 m=1
* ---- parallel register on ckwi, polarity restored so that q_m = d(n-3+m) ----
xmn_inb2 s2b s2 vss vss sg13_lv_nmos w={wn_inb} l={lmin} ng=1 m=1
xmp_inb2 s2b s2 vdd vdd sg13_lv_pmos w={wp_inb} l={lmin} ng=1 m=1
xmn_inb0 s0b s0 vss vss sg13_lv_nmos w={wn_inb} l={lmin} ng=1 m=1
xmp_inb0 s0b s0 vdd vdd sg13_lv_pmos w={wp_inb} l={lmin} ng=1 m=1
* pw0: TSPC, w0b = not s3 at ckw rising
xmp1a_pw0 pw0_n1 s3 vdd vdd sg13_lv_pmos w={wp_s1} l={lmin} ng=1 m=1
xmp1b_pw0 pw0_x ckwi pw0_n1 vdd sg13_lv_pmos w={wp_s1} l={lmin} ng=1 m=1
xmn1_pw0 pw0_x s3 vss vss sg13_lv_nmos w={wn_s1} l={lmin} ng=1 m=1
xmp2_pw0 pw0_y ckwi vdd vdd sg13_lv_pmos w={wp_s2} l={lmin} ng=1 m=1
xmn2a_pw0 pw0_y pw0_x pw0_n2 vss sg13_lv_nmos w={wn_s2} l={lmin} ng=1 m=1
xmn2b_pw0 pw0_n2 ckwi vss vss sg13_lv_nmos w={wn_s2} l={lmin} ng=1 m=1
xmp3_pw0 w0b pw0_y vdd vdd sg13_lv_pmos w={wp_s3} l={lmin} ng=1 m=1
xmn3a_pw0 w0b ckwi pw0_n3 vss sg13_lv_nmos w={wn_s3} l={lmin} ng=1 m=1
xmn3b_pw0 pw0_n3 pw0_y vss vss sg13_lv_nmos w={wn_s3} l={lmin} ng=1 m=1
* pw1: TSPC, w1b = not s2b at ckw rising
xmp1a_pw1 pw1_n1 s2b vdd vdd sg13_lv_pmos w={wp_s1} l={lmin} ng=1 m=1
xmp1b_pw1 pw1_x ckwi pw1_n1 vdd sg13_lv_pmos w={wp_s1} l={lmin} ng=1 m=1
xmn1_pw1 pw1_x s2b vss vss sg13_lv_nmos w={wn_s1} l={lmin} ng=1 m=1
xmp2_pw1 pw1_y ckwi vdd vdd sg13_lv_pmos w={wp_s2} l={lmin} ng=1 m=1
xmn2a_pw1 pw1_y pw1_x pw1_n2 vss sg13_lv_nmos w={wn_s2} l={lmin} ng=1 m=1
xmn2b_pw1 pw1_n2 ckwi vss vss sg13_lv_nmos w={wn_s2} l={lmin} ng=1 m=1
xmp3_pw1 w1b pw1_y vdd vdd sg13_lv_pmos w={wp_s3} l={lmin} ng=1 m=1
xmn3a_pw1 w1b ckwi pw1_n3 vss sg13_lv_nmos w={wn_s3} l={lmin} ng=1 m=1
xmn3b_pw1 pw1_n3 pw1_y vss vss sg13_lv_nmos w={wn_s3} l={lmin} ng=1 m=1
* pw2: TSPC, w2b = not s1 at ckw rising
xmp1a_pw2 pw2_n1 s1 vdd vdd sg13_lv_pmos w={wp_s1} l={lmin} ng=1 m=1
xmp1b_pw2 pw2_x ckwi pw2_n1 vdd sg13_lv_pmos w={wp_s1} l={lmin} ng=1 m=1
xmn1_pw2 pw2_x s1 vss vss sg13_lv_nmos w={wn_s1} l={lmin} ng=1 m=1
xmp2_pw2 pw2_y ckwi vdd vdd sg13_lv_pmos w={wp_s2} l={lmin} ng=1 m=1
xmn2a_pw2 pw2_y pw2_x pw2_n2 vss sg13_lv_nmos w={wn_s2} l={lmin} ng=1 m=1
xmn2b_pw2 pw2_n2 ckwi vss vss sg13_lv_nmos w={wn_s2} l={lmin} ng=1 m=1
xmp3_pw2 w2b pw2_y vdd vdd sg13_lv_pmos w={wp_s3} l={lmin} ng=1 m=1
xmn3a_pw2 w2b ckwi pw2_n3 vss sg13_lv_nmos w={wn_s3} l={lmin} ng=1 m=1
xmn3b_pw2 pw2_n3 pw2_y vss vss sg13_lv_nmos w={wn_s3} l={lmin} ng=1 m=1
* pw3: TSPC, w3b = not s0b at ckw rising
xmp1a_pw3 pw3_n1 s0b vdd vdd sg13_lv_pmos w={wp_s1} l={lmin} ng=1 m=1
xmp1b_pw3 pw3_x ckwi pw3_n1 vdd sg13_lv_pmos w={wp_s1} l={lmin} ng=1 m=1
xmn1_pw3 pw3_x s0b vss vss sg13_lv_nmos w={wn_s1} l={lmin} ng=1 m=1
xmp2_pw3 pw3_y ckwi vdd vdd sg13_lv_pmos w={wp_s2} l={lmin} ng=1 m=1
xmn2a_pw3 pw3_y pw3_x pw3_n2 vss sg13_lv_nmos w={wn_s2} l={lmin} ng=1 m=1
xmn2b_pw3 pw3_n2 ckwi vss vss sg13_lv_nmos w={wn_s2} l={lmin} ng=1 m=1
xmp3_pw3 w3b pw3_y vdd vdd sg13_lv_pmos w={wp_s3} l={lmin} ng=1 m=1
xmn3a_pw3 w3b ckwi pw3_n3 vss sg13_lv_nmos w={wn_s3} l={lmin} ng=1 m=1
xmn3b_pw3 pw3_n3 pw3_y vss vss sg13_lv_nmos w={wn_s3} l={lmin} ng=1 m=1
xmn_qdrv0 q0 w0b vss vss sg13_lv_nmos w={wn_out} l={lmin} ng=1 m=1
xmp_qdrv0 q0 w0b vdd vdd sg13_lv_pmos w={wp_out} l={lmin} ng=1 m=1
xmn_qdrv1 q1 w1b vss vss sg13_lv_nmos w={wn_out} l={lmin} ng=1 m=1
xmp_qdrv1 q1 w1b vdd vdd sg13_lv_pmos w={wp_out} l={lmin} ng=1 m=1
xmn_qdrv2 q2 w2b vss vss sg13_lv_nmos w={wn_out} l={lmin} ng=1 m=1
xmp_qdrv2 q2 w2b vdd vdd sg13_lv_pmos w={wp_out} l={lmin} ng=1 m=1
xmn_qdrv3 q3 w3b vss vss sg13_lv_nmos w={wn_out} l={lmin} ng=1 m=1
xmp_qdrv3 q3 w3b vdd vdd sg13_lv_pmos w={wp_out} l={lmin} ng=1 m=1
* ---- estimated wire loads ----
* estimated wire load: ~50 um route of q0 to the logic
cw_q0 q0 vss {cwq}
* estimated wire load: ~50 um route of q1 to the logic
cw_q1 q1 vss {cwq}
* estimated wire load: ~50 um route of q2 to the logic
cw_q2 q2 vss {cwq}
* estimated wire load: ~50 um route of q3 to the logic
cw_q3 q3 vss {cwq}
.ends cmos_dmx14
