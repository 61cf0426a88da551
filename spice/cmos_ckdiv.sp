* cmos_ckdiv: CMOS divide-by-four of the 1.25 GHz clock to the 312.5 MHz word clock, Lavrel receive slice
* Topology: a 2-bit Johnson counter of two dynamic TSPC flip-flops (inverting, 9 MOS each) on ck rising:
*   ja = not jb, jb = not (not ja), so (ja, jb) runs 00 -> 10 -> 11 -> 01 -> 00. All four states lie on
*   the cycle, so the counter divides by four from any power-up state (no reset needed). jb feeds a
*   chain of three inverters (taper ~4) that drives ckw = not jb. 26 MOS.
* Ports: ck ckw vdd vss  (as the project's block list)
* Must give: ckw at ck / 4, duty ~50 %, rising ~200 ps (typ) after a ck rising edge, into 28 cmos_dmx14
*   ckw inputs (one small inverter each, ~2 fF) plus the word clock's route and pin (cw_ckw).
*   ck load: the 8 clocked gates of the two flip-flops (~8 fF).
* Proven by: benches/cmos_ckdiv_tb_tran.sp
.subckt cmos_ckdiv ck ckw vdd vss
.param lmin=0.13u    ; minimum length everywhere: speed
.param wp_s1=0.6u    ; TSPC stage 1: two PMOS in series (D, ck) against one NMOS: PMOS ~2x wider
.param wn_s1=0.3u
.param wp_s2=0.5u    ; stage 2: precharge PMOS on ck, NMOS stack (x, ck) evaluates y
.param wn_s2=0.5u
.param wp_s3=0.6u    ; stage 3: drives the other flip-flop, the inverter and the buffer
.param wn_s3=0.5u
.param wp_o3=1.5u    ; stage 3 of jb_ff: drives the buffer's first stage (5 um of gate) as well
.param wn_o3=1.2u
.param wn_fb=0.3u    ; inverter in the Johnson loop: one flip-flop input of load
.param wp_fb=0.6u
.param wn_b1=1.5u    ; buffer: taper ~4 per stage, PMOS ~2.2x NMOS (sg13_lv PMOS ~0.45 of NMOS per um)
.param wp_b1=3.3u
.param wn_b2=5u
.param wp_b2=11u
.param wn_b3=16u     ; last stage: ~6 mA peak, 10-90 % edges 59-111 ps (fast to slow, bench cmos_ckdiv_tb_tran) into ~0.25 pF
.param wp_b3=35u     ; (28 cmos_dmx14 ckw inputs, one small inverter each, ~40 fF, plus cw_ckw)
.param cwckw=200f    ; estimated wire load: ~1 mm of ckw route along 28 cmos_dmx14 and to the logic
* ja_ff: TSPC, ja = not jb at ck rising
xmp1a_ja_ff ja_ff_n1 jb vdd vdd sg13_lv_pmos w={wp_s1} l={lmin} ng=1 m=1
xmp1b_ja_ff ja_ff_x ck ja_ff_n1 vdd sg13_lv_pmos w={wp_s1} l={lmin} ng=1 m=1
xmn1_ja_ff ja_ff_x jb vss vss sg13_lv_nmos w={wn_s1} l={lmin} ng=1 m=1
xmp2_ja_ff ja_ff_y ck vdd vdd sg13_lv_pmos w={wp_s2} l={lmin} ng=1 m=1
xmn2a_ja_ff ja_ff_y ja_ff_x ja_ff_n2 vss sg13_lv_nmos w={wn_s2} l={lmin} ng=1 m=1
xmn2b_ja_ff ja_ff_n2 ck vss vss sg13_lv_nmos w={wn_s2} l={lmin} ng=1 m=1
xmp3_ja_ff ja ja_ff_y vdd vdd sg13_lv_pmos w={wp_s3} l={lmin} ng=1 m=1
xmn3a_ja_ff ja ck ja_ff_n3 vss sg13_lv_nmos w={wn_s3} l={lmin} ng=1 m=1
xmn3b_ja_ff ja_ff_n3 ja_ff_y vss vss sg13_lv_nmos w={wn_s3} l={lmin} ng=1 m=1
xmn_fb jan ja vss vss sg13_lv_nmos w={wn_fb} l={lmin} ng=1 m=1
xmp_fb jan ja vdd vdd sg13_lv_pmos w={wp_fb} l={lmin} ng=1 m=1
* jb_ff: TSPC, jb = not jan at ck rising
xmp1a_jb_ff jb_ff_n1 jan vdd vdd sg13_lv_pmos w={wp_s1} l={lmin} ng=1 m=1
xmp1b_jb_ff jb_ff_x ck jb_ff_n1 vdd sg13_lv_pmos w={wp_s1} l={lmin} ng=1 m=1
xmn1_jb_ff jb_ff_x jan vss vss sg13_lv_nmos w={wn_s1} l={lmin} ng=1 m=1
xmp2_jb_ff jb_ff_y ck vdd vdd sg13_lv_pmos w={wp_s2} l={lmin} ng=1 m=1
xmn2a_jb_ff jb_ff_y jb_ff_x jb_ff_n2 vss sg13_lv_nmos w={wn_s2} l={lmin} ng=1 m=1
xmn2b_jb_ff jb_ff_n2 ck vss vss sg13_lv_nmos w={wn_s2} l={lmin} ng=1 m=1
xmp3_jb_ff jb jb_ff_y vdd vdd sg13_lv_pmos w={wp_o3} l={lmin} ng=1 m=1
xmn3a_jb_ff jb ck jb_ff_n3 vss sg13_lv_nmos w={wn_o3} l={lmin} ng=1 m=1
xmn3b_jb_ff jb_ff_n3 jb_ff_y vss vss sg13_lv_nmos w={wn_o3} l={lmin} ng=1 m=1
* ---- ckw buffer ----
xmn_b1 ckb1 jb vss vss sg13_lv_nmos w={wn_b1} l={lmin} ng=1 m=1
xmp_b1 ckb1 jb vdd vdd sg13_lv_pmos w={wp_b1} l={lmin} ng=1 m=1
xmn_b2 ckb2 ckb1 vss vss sg13_lv_nmos w={wn_b2} l={lmin} ng=2 m=1
xmp_b2 ckb2 ckb1 vdd vdd sg13_lv_pmos w={wp_b2} l={lmin} ng=2 m=1
xmn_b3 ckw ckb2 vss vss sg13_lv_nmos w={wn_b3} l={lmin} ng=4 m=1
xmp_b3 ckw ckb2 vdd vdd sg13_lv_pmos w={wp_b3} l={lmin} ng=4 m=1
* estimated wire load: ~1 mm of ckw route along 28 cmos_dmx14 and to the logic's word clock pin
cw_ckw ckw vss {cwckw}
.ends cmos_ckdiv
