* div2_tb_tran: the CML divide-by-two at 5 GHz and at 2.5 GHz, from both starting states
* Shows: whether div2 divides a 5 GHz and a 2.5 GHz L2 clock (edges counted over 40 and 20 clock
*   periods), its clock-to-output delay, the quadrature between out and oq, the output swing per side and
*   its vcc current. Run: signoff sim signoff/lavrel.toml div2_tb_tran --corner typ
* Stimulus: each clock is a bench pulse pair between vcc - 0.25 V and vcc (L1), 20 ps edges (0 to 100 %),
*   through 50 ohm per side (bench resistors) into an npn13G2 emitter-follower pair with 0.5 mA per side,
*   which puts it at L2 for the corner's own VBE, then through the project's ckbuf into the div2 clock
*   inputs, so the div2 sees a ckbuf's levels and edges.
* Load: every div2 output drives one ckbuf input (the project's ckbuf, its outputs unloaded).
* Duts: xdiv_a (5 GHz, starts from master = 1, slave = 0), xdiv_b (5 GHz, the opposite state),
*   xdiv_c (2.5 GHz, starts from the operating point), xdiv_d (2.5 GHz, a div2i as the top's div2 #2:
*   div2 without the master's output followers; its own copy of the 2.5 GHz clock chain, so that xdiv_c's
*   clock is loaded as before). Each dut has its own vcc source for its current.
* Figures: divides_5ghz, divides_2p5ghz (1 when out and oq make exactly one rising edge per two clock
*   rising edges in the window, at both starting states), tckq_ps (ckp rising
*   to out, differential zero crossings, 5 GHz), tckq_oq_ps (ckp falling to oq), quadrature_ps (out edge
*   minus the oq edge before it, 5 GHz; 100 ps is exact quadrature), swing_mv (smallest settled swing
*   per side of outp, outn and oqp, 5 GHz), tckq_2p5ghz_ps, swing_2p5ghz_mv, ivcc_ma (xdiv_a, mean
*   over whole output periods), ivcc_2p5ghz_ma; divides_2p5ghz_noq, tckq_2p5ghz_noq_ps,
*   swing_2p5ghz_noq_mv, ivcc_2p5ghz_noq_ma (xdiv_d, as the xdiv_c figures); vbc_max_v (xdiv_a: largest base-collector bias, base
*   minus collector, of its signal path over the window: every npn13G2 but the tails), vbc_tail_max_v
*   (its tails), vce_max_v (largest VCE of any of its npn13G2), out_high_drop_v
*   (vcc less the highest outp of xdiv_a: the L2 high level's distance below vcc); div2i_vbc_max_v,
*   div2i_vbc_tail_max_v, div2i_vce_max_v (the same of xdiv_d, the div2i, from each npn13G2's own terminals).
* A figure that cannot be made (the dut does not divide, a crossing is not found) ends the run with
*   exit status 1 (the figures printed before it stand; the run fails).
.param tr_ck=20p        ; bench clock edge, 0 to 100 %
.param tck5=200p        ; 5 GHz clock period
.param tck25=400p       ; 2.5 GHz clock period
.param t_settle=2n      ; counting and measuring start here, after start-up
.param t_stop=10.4n     ; window of 8.4 ns: 42 periods at 5 GHz, 21 at 2.5 GHz

vcc   vcc   0 {vcc}
vcca  vcca  0 {vcc}
vccb  vccb  0 {vcc}
vccc  vccc  0 {vcc}
vccd  vccd  0 {vcc}
iiref vcc iref 100u
riref vcc iref 10meg
xbias iref vbt vbn vcc vdd 0 vbp bias
vdd   vdd   0 {vdd}

* 5 GHz clock at L1 through 50 ohm, then followers to L2, then a ckbuf
vck5p src5p 0 pulse({vcc-0.25} {vcc} 0 {tr_ck} {tr_ck} {tck5/2-tr_ck} {tck5})
vck5n src5n 0 pulse({vcc} {vcc-0.25} 0 {tr_ck} {tr_ck} {tck5/2-tr_ck} {tck5})
rs5p src5p b5p 50
rs5n src5n b5n 50
xqf5p vcc b5p ci5p 0 npn13G2 Nx=1
xqf5n vcc b5n ci5n 0 npn13G2 Nx=1
xqt5p ci5p vbt t5p 0 npn13G2 Nx=1 m=5
xrt5p t5p 0 0 rppd w=1u l=4u b=0 m=5
xqt5n ci5n vbt t5n 0 npn13G2 Nx=1 m=5
xrt5n t5n 0 0 rppd w=1u l=4u b=0 m=5
xcb5 ci5p ci5n ck5p ck5n vbt vcc 0 ckbuf m_pd=13 ls=1   ; as xckb_de (spice/lavrel_rx.py CKBUF_M_PD, CKBUF_LS): the slicer clock level

* 2.5 GHz clock, the same way
vck25p src25p 0 pulse({vcc-0.25} {vcc} 0 {tr_ck} {tr_ck} {tck25/2-tr_ck} {tck25})
vck25n src25n 0 pulse({vcc} {vcc-0.25} 0 {tr_ck} {tr_ck} {tck25/2-tr_ck} {tck25})
rs25p src25p b25p 50
rs25n src25n b25n 50
xqf25p vcc b25p ci25p 0 npn13G2 Nx=1
xqf25n vcc b25n ci25n 0 npn13G2 Nx=1
xqt25p ci25p vbt t25p 0 npn13G2 Nx=1 m=5
xrt25p t25p 0 0 rppd w=1u l=4u b=0 m=5
xqt25n ci25n vbt t25n 0 npn13G2 Nx=1 m=5
xrt25n t25n 0 0 rppd w=1u l=4u b=0 m=5
xcb25 ci25p ci25n ck25p ck25n vbt vcc 0 ckbuf

* the same 2.5 GHz chain again, for xdiv_d alone
rs25dp src25p b25dp 50
rs25dn src25n b25dn 50
xqf25dp vcc b25dp ci25dp 0 npn13G2 Nx=1
xqf25dn vcc b25dn ci25dn 0 npn13G2 Nx=1
xqt25dp ci25dp vbt t25dp 0 npn13G2 Nx=1 m=5
xrt25dp t25dp 0 0 rppd w=1u l=4u b=0 m=5
xqt25dn ci25dn vbt t25dn 0 npn13G2 Nx=1 m=5
xrt25dn t25dn 0 0 rppd w=1u l=4u b=0 m=5
xcb25d ci25dp ci25dn ck25dp ck25dn vbt vcc 0 ckbuf

* the duts
xdiv_a ck5p ck5n outap outan vbt vcca 0 oqap oqan div2
xdiv_b ck5p ck5n outbp outbn vbt vccb 0 oqbp oqbn div2
xdiv_c ck25p ck25n outcp outcn vbt vccc 0 oqcp oqcn div2
xdiv_d ck25dp ck25dn outdp outdn vbt vccd 0 div2i
.ic v(xdiv_a.m_outp)={vcc} v(xdiv_a.m_outn)={vcc-0.25} v(xdiv_a.s_outp)={vcc-0.25} v(xdiv_a.s_outn)={vcc}
.ic v(xdiv_b.m_outp)={vcc-0.25} v(xdiv_b.m_outn)={vcc} v(xdiv_b.s_outp)={vcc} v(xdiv_b.s_outn)={vcc-0.25}

* one ckbuf input on each output
xlao outap outan lao_p lao_n vbt vcc 0 ckbuf
xlaq oqap oqan laq_p laq_n vbt vcc 0 ckbuf
xlbo outbp outbn lbo_p lbo_n vbt vcc 0 ckbuf
xlbq oqbp oqbn lbq_p lbq_n vbt vcc 0 ckbuf
xlco outcp outcn lco_p lco_n vbt vcc 0 ckbuf
xlcq oqcp oqcn lcq_p lcq_n vbt vcc 0 ckbuf
xldo outdp outdn ldo_p ldo_n vbt vcc 0 ckbuf

* maxstep 1 ps: edges of about 20 ps need several points each for the crossing times
.tran 0.5p {t_stop} 0 1p

.control
run
let t1 = 2n
let t2 = 10.4n
let ckd5 = v(ck5p) - v(ck5n)
let ckd25 = v(ck25p) - v(ck25n)
let ckd25d = v(ck25dp) - v(ck25dn)
let oad = v(outap) - v(outan)
let qad = v(oqap) - v(oqan)
let obd = v(outbp) - v(outbn)
let qbd = v(oqbp) - v(oqbn)
let ocd = v(outcp) - v(outcn)
let qcd = v(oqcp) - v(oqcn)
let odd = v(outdp) - v(outdn)
* rising zero crossings in [t1, t2], counted from the sign of each waveform (no meas, nothing to fail)
let tt = time
let n = length(tt)
let win = (tt[1,n-1] ge t1) * (tt[1,n-1] le t2)
let sck5 = ckd5 gt 0
let sck25 = ckd25 gt 0
let sck25d = ckd25d gt 0
let sod = odd gt 0
let soa = oad gt 0
let sqa = qad gt 0
let sob = obd gt 0
let sqb = qbd gt 0
let soc = ocd gt 0
let sqc = qcd gt 0
let nck5_e = win * ((sck5[1,n-1] - sck5[0,n-2]) gt 0.5)
let nck5 = mean(nck5_e) * length(nck5_e)
let nck25_e = win * ((sck25[1,n-1] - sck25[0,n-2]) gt 0.5)
let nck25 = mean(nck25_e) * length(nck25_e)
let noa_e = win * ((soa[1,n-1] - soa[0,n-2]) gt 0.5)
let noa = mean(noa_e) * length(noa_e)
let nqa_e = win * ((sqa[1,n-1] - sqa[0,n-2]) gt 0.5)
let nqa = mean(nqa_e) * length(nqa_e)
let nob_e = win * ((sob[1,n-1] - sob[0,n-2]) gt 0.5)
let nob = mean(nob_e) * length(nob_e)
let nqb_e = win * ((sqb[1,n-1] - sqb[0,n-2]) gt 0.5)
let nqb = mean(nqb_e) * length(nqb_e)
let noc_e = win * ((soc[1,n-1] - soc[0,n-2]) gt 0.5)
let noc = mean(noc_e) * length(noc_e)
let nqc_e = win * ((sqc[1,n-1] - sqc[0,n-2]) gt 0.5)
let nqc = mean(nqc_e) * length(nqc_e)
let nck25d_e = win * ((sck25d[1,n-1] - sck25d[0,n-2]) gt 0.5)
let nck25d = mean(nck25d_e) * length(nck25d_e)
let nod_e = win * ((sod[1,n-1] - sod[0,n-2]) gt 0.5)
let nod = mean(nod_e) * length(nod_e)
let nout5 = noa
let nout25 = noc
echo "ck_edges_5ghz = $&nck5"
echo "out_edges_5ghz = $&nout5"
echo "ck_edges_2p5ghz = $&nck25"
echo "out_edges_2p5ghz = $&nout25"
let div5 = 0
if (abs(2 * noa - nck5) le 1) & (abs(2 * nqa - nck5) le 1) & (abs(2 * nob - nck5) le 1) & (abs(2 * nqb - nck5) le 1) & (nck5 ge 40)
  let div5 = 1
end
let div25 = 0
if (abs(2 * noc - nck25) le 1) & (abs(2 * nqc - nck25) le 1) & (nck25 ge 20)
  let div25 = 1
end
let div25d = 0
if (abs(2 * nod - nck25d) le 1) & (nck25d ge 20)
  let div25d = 1
end
echo "divides_5ghz = $&div5"
echo "divides_2p5ghz = $&div25"
echo "divides_2p5ghz_noq = $&div25d"
* currents: mean over the 8 ns from 2 ns to 10 ns (20 output periods at 5 GHz, 10 at 2.5 GHz)
meas tran iavg_a avg i(vcca) from=2n to=10n
meas tran iavg_c avg i(vccc) from=2n to=10n
meas tran iavg_d avg i(vccd) from=2n to=10n
let ivcc_ma = -iavg_a * 1000
let ivcc_2p5ghz_ma = -iavg_c * 1000
echo "ivcc_ma = $&ivcc_ma"
let ivcc_2p5ghz_noq_ma = -iavg_d * 1000
echo "ivcc_2p5ghz_ma = $&ivcc_2p5ghz_ma"
echo "ivcc_2p5ghz_noq_ma = $&ivcc_2p5ghz_noq_ma"
* device limits of xdiv_a (5 GHz) over the window: base-collector bias (base minus collector) and VCE,
*   each the largest over its npn13G2 and over time (latch: clock pair, track pair, hold pair, tail;
*   followers and their tails)
let bc_ck = max(max(v(ck5n)-v(xdiv_a.m_trk), v(ck5p)-v(xdiv_a.m_hld)), max(v(ck5p)-v(xdiv_a.s_trk), v(ck5n)-v(xdiv_a.s_hld)))
let bc_d = max(max(v(xdiv_a.s_outn)-v(xdiv_a.m_outn), v(xdiv_a.s_outp)-v(xdiv_a.m_outp)), max(v(xdiv_a.m_outp)-v(xdiv_a.s_outn), v(xdiv_a.m_outn)-v(xdiv_a.s_outp)))
let bc_h = max(abs(v(xdiv_a.m_outp)-v(xdiv_a.m_outn)), abs(v(xdiv_a.s_outp)-v(xdiv_a.s_outn)))
let bc_tl = v(vbt) - min(min(min(v(xdiv_a.m_tail), v(xdiv_a.s_tail)), min(v(xdiv_a.eft_outp_c), v(xdiv_a.eft_outn_c))), min(v(xdiv_a.eft_oqp_c), v(xdiv_a.eft_oqn_c)))
let bc_ef = max(max(v(xdiv_a.m_outp), v(xdiv_a.m_outn)), max(v(xdiv_a.s_outp), v(xdiv_a.s_outn))) - v(vcca)
let bc_sig = max(max(bc_ck, bc_d), max(bc_h, bc_ef))
let ce_m = max(v(xdiv_a.m_outp), v(xdiv_a.m_outn)) - min(v(xdiv_a.m_trk), v(xdiv_a.m_hld))
let ce_s = max(v(xdiv_a.s_outp), v(xdiv_a.s_outn)) - min(v(xdiv_a.s_trk), v(xdiv_a.s_hld))
let ce_ck = max(max(v(xdiv_a.m_trk), v(xdiv_a.m_hld)) - v(xdiv_a.m_tail), max(v(xdiv_a.s_trk), v(xdiv_a.s_hld)) - v(xdiv_a.s_tail))
let ce_tl = max(v(xdiv_a.m_tail)-v(xdiv_a.m_te), v(xdiv_a.s_tail)-v(xdiv_a.s_te))
let ce_ef = v(vcca) - min(min(v(outap), v(outan)), min(v(oqap), v(oqan)))
let ce_eft = max(max(v(xdiv_a.eft_outp_c)-v(xdiv_a.eft_outp_e), v(xdiv_a.eft_outn_c)-v(xdiv_a.eft_outn_e)), max(v(xdiv_a.eft_oqp_c)-v(xdiv_a.eft_oqp_e), v(xdiv_a.eft_oqn_c)-v(xdiv_a.eft_oqn_e)))
let ce_all = max(max(max(ce_m, ce_s), max(ce_ck, ce_tl)), max(ce_ef, ce_eft))
meas tran vbcmax max bc_sig from=2n to=10.4n
meas tran vbctmax max bc_tl from=2n to=10.4n
meas tran vcemax max ce_all from=2n to=10.4n
meas tran vohmax max v(outap) from=2n to=10.4n
let out_high_drop_v = v(vcca)[0] - vohmax
echo "vbc_max_v = $&vbcmax"
echo "vbc_tail_max_v = $&vbctmax"
echo "vce_max_v = $&vcemax"
echo "out_high_drop_v = $&out_high_drop_v"
* device limits of xdiv_d (div2i, the top's div2 #2, 2.5 GHz) over the same window: every npn13G2 by its
*   own terminals (c, b, e as spice/div2i.sp connects them); signal path (latches, followers) and tails apart
let dbc_sig = max(max(max(max(v(ck25dn)-v(xdiv_d.m_trk), v(ck25dp)-v(xdiv_d.m_hld)), max(v(xdiv_d.s_outn)-v(xdiv_d.m_outn), v(xdiv_d.s_outp)-v(xdiv_d.m_outp))), max(max(v(xdiv_d.m_outp)-v(xdiv_d.m_outn), v(xdiv_d.m_outn)-v(xdiv_d.m_outp)), max(v(ck25dp)-v(xdiv_d.s_trk), v(ck25dn)-v(xdiv_d.s_hld)))), max(max(max(v(xdiv_d.m_outp)-v(xdiv_d.s_outn), v(xdiv_d.m_outn)-v(xdiv_d.s_outp)), max(v(xdiv_d.s_outp)-v(xdiv_d.s_outn), v(xdiv_d.s_outn)-v(xdiv_d.s_outp))), max(v(xdiv_d.s_outp)-v(vccd), v(xdiv_d.s_outn)-v(vccd))))
let dbc_tl = max(max(v(vbt)-v(xdiv_d.m_tail), v(vbt)-v(xdiv_d.s_tail)), max(v(vbt)-v(xdiv_d.eft_outp_c), v(vbt)-v(xdiv_d.eft_outn_c)))
let dce_all = max(max(max(max(max(v(xdiv_d.m_trk)-v(xdiv_d.m_tail), v(xdiv_d.m_hld)-v(xdiv_d.m_tail)), max(v(xdiv_d.m_outn)-v(xdiv_d.m_trk), v(xdiv_d.m_outp)-v(xdiv_d.m_trk))), max(max(v(xdiv_d.m_outn)-v(xdiv_d.m_hld), v(xdiv_d.m_outp)-v(xdiv_d.m_hld)), max(v(xdiv_d.s_trk)-v(xdiv_d.s_tail), v(xdiv_d.s_hld)-v(xdiv_d.s_tail)))), max(max(max(v(xdiv_d.s_outn)-v(xdiv_d.s_trk), v(xdiv_d.s_outp)-v(xdiv_d.s_trk)), max(v(xdiv_d.s_outn)-v(xdiv_d.s_hld), v(xdiv_d.s_outp)-v(xdiv_d.s_hld))), max(max(v(vccd)-v(outdp), v(vccd)-v(outdn)), max(v(xdiv_d.m_tail)-v(xdiv_d.m_te), v(xdiv_d.s_tail)-v(xdiv_d.s_te))))), max(v(xdiv_d.eft_outp_c)-v(xdiv_d.eft_outp_e), v(xdiv_d.eft_outn_c)-v(xdiv_d.eft_outn_e)))
meas tran dvbcmax max dbc_sig from=2n to=10.4n
meas tran dvbctmax max dbc_tl from=2n to=10.4n
meas tran dvcemax max dce_all from=2n to=10.4n
echo "div2i_vbc_max_v = $&dvbcmax"
echo "div2i_vbc_tail_max_v = $&dvbctmax"
echo "div2i_vce_max_v = $&dvcemax"
* delays, only when the 5 GHz dut divides (a failed measure would keep an old value)
if div5 eq 1
  let t_ck = -1
  let t_out = -1
  let t_ckf = -1
  let t_oq = -1
  let t_oqb = -1
  meas tran t_ck when v(ck5p)=v(ck5n) rise=1 td=5n
  let t_ck_lo = t_ck + 1p
  meas tran t_out when v(outap)=v(outan) cross=1 td=$&t_ck_lo
  meas tran t_ckf when v(ck5p)=v(ck5n) fall=1 td=5n
  let t_ckf_lo = t_ckf + 1p
  meas tran t_oq when v(oqap)=v(oqan) cross=1 td=$&t_ckf_lo
  let t_q_lo = t_out - 200p
  meas tran t_oqb when v(oqap)=v(oqan) cross=1 td=$&t_q_lo
  if (t_out gt t_ck) & (t_oq gt t_ckf) & (t_oqb gt t_q_lo) & (t_oqb lt t_out)
    let tckq_ps = (t_out - t_ck) * 1e12
    let tckq_oq_ps = (t_oq - t_ckf) * 1e12
    let quadrature_ps = (t_out - t_oqb) * 1e12
    echo "tckq_ps = $&tckq_ps"
    echo "tckq_oq_ps = $&tckq_oq_ps"
    echo "quadrature_ps = $&quadrature_ps"
*   swing per side: settled levels (means over 20 ps) 150 ps and 350 ps after an out or oq edge,
*   clear of the clock's kick-back at the edges (plain vector arithmetic: nothing can fail)
    let ta1 = t_out + 150p
    let ta2 = t_out + 350p
    let tq1 = t_oq + 150p
    let tq2 = t_oq + 350p
    let w_va1 = (time ge (ta1 - 10p)) * (time le (ta1 + 10p))
    let va1 = mean(v(outap) * w_va1) / mean(w_va1)
    let w_va2 = (time ge (ta2 - 10p)) * (time le (ta2 + 10p))
    let va2 = mean(v(outap) * w_va2) / mean(w_va2)
    let w_vn1 = (time ge (ta1 - 10p)) * (time le (ta1 + 10p))
    let vn1 = mean(v(outan) * w_vn1) / mean(w_vn1)
    let w_vn2 = (time ge (ta2 - 10p)) * (time le (ta2 + 10p))
    let vn2 = mean(v(outan) * w_vn2) / mean(w_vn2)
    let w_vq1 = (time ge (tq1 - 10p)) * (time le (tq1 + 10p))
    let vq1 = mean(v(oqap) * w_vq1) / mean(w_vq1)
    let w_vq2 = (time ge (tq2 - 10p)) * (time le (tq2 + 10p))
    let vq2 = mean(v(oqap) * w_vq2) / mean(w_vq2)
    let sw5 = abs(va1 - va2)
    if abs(vn1 - vn2) lt sw5
      let sw5 = abs(vn1 - vn2)
    end
    if abs(vq1 - vq2) lt sw5
      let sw5 = abs(vq1 - vq2)
    end
    let swing_mv = sw5 * 1000
    echo "swing_mv = $&swing_mv"
  else
    echo "delay measures failed: no delay figures"
    quit 1
  end
else
  echo "the 5 GHz duts do not divide: no delay or swing figures"
  quit 1
end
if div25 eq 1
  let t_ckc = -1
  let t_outc = -1
  meas tran t_ckc when v(ck25p)=v(ck25n) rise=1 td=5n
  let t_ckc_lo = t_ckc + 1p
  meas tran t_outc when v(outcp)=v(outcn) cross=1 td=$&t_ckc_lo
  if t_outc gt t_ckc
    let tckq_2p5ghz_ps = (t_outc - t_ckc) * 1e12
    echo "tckq_2p5ghz_ps = $&tckq_2p5ghz_ps"
    let tc1 = t_outc + 300p
    let tc2 = t_outc + 700p
    let w_vc1 = (time ge (tc1 - 10p)) * (time le (tc1 + 10p))
    let vc1 = mean(v(outcp) * w_vc1) / mean(w_vc1)
    let w_vc2 = (time ge (tc2 - 10p)) * (time le (tc2 + 10p))
    let vc2 = mean(v(outcp) * w_vc2) / mean(w_vc2)
    let swing_2p5ghz_mv = abs(vc1 - vc2) * 1000
    echo "swing_2p5ghz_mv = $&swing_2p5ghz_mv"
  else
    echo "delay measures failed at 2.5 GHz: no delay figures"
    quit 1
  end
else
  echo "the 2.5 GHz dut does not divide: no delay or swing figures"
  quit 1
end
if div25d eq 1
  let t_ckd = -1
  let t_outd = -1
  meas tran t_ckd when v(ck25dp)=v(ck25dn) rise=1 td=5n
  let t_ckd_lo = t_ckd + 1p
  meas tran t_outd when v(outdp)=v(outdn) cross=1 td=$&t_ckd_lo
  if t_outd gt t_ckd
    let tckq_2p5ghz_noq_ps = (t_outd - t_ckd) * 1e12
    echo "tckq_2p5ghz_noq_ps = $&tckq_2p5ghz_noq_ps"
    let td1 = t_outd + 300p
    let td2 = t_outd + 700p
    let w_vd1 = (time ge (td1 - 10p)) * (time le (td1 + 10p))
    let vd1 = mean(v(outdp) * w_vd1) / mean(w_vd1)
    let w_vd2 = (time ge (td2 - 10p)) * (time le (td2 + 10p))
    let vd2 = mean(v(outdp) * w_vd2) / mean(w_vd2)
    let swing_2p5ghz_noq_mv = abs(vd1 - vd2) * 1000
    echo "swing_2p5ghz_noq_mv = $&swing_2p5ghz_noq_mv"
  else
    echo "delay measures failed at 2.5 GHz (div2i): no delay figures"
    quit 1
  end
else
  echo "the 2.5 GHz div2i does not divide: no delay or swing figures"
  quit 1
end
.endc
.end
