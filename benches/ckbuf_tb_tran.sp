* ckbuf_tb_tran: the CML clock buffers at 5, 2.5 and 1.25 GHz, each into the real fan-out of its top net
* Shows: each speed's clock buffer with the load and the driver that spice/lavrel_rx.py gives it: delay,
*   output edges, output swing per side and vcc current; device limits of the three.
*   Run: signoff sim signoff/lavrel.toml ckbuf_tb_tran --corner typ
* The clock chain of the top (spice/lavrel_rx.py), its worst-loaded branch at each speed:
*   5 GHz: a bench pulse pair at L2 (high vcc - 0.85 V, low vcc - 1.10 V, 250 mV per side), 25 ps ramps
*     (0 to 100 %, 20 ps from 10 to 90 %), through 50 ohm per side (bench resistors), in place of the
*     data PI, into xdut5 (as xckb_de), which drives ckde: the clock inputs of the four even slicers
*     (e0, e1, e2, er; data inputs held at vcc - 0.3 V +-25 mV by bench sources, thp/thn open: their
*     tdacs do not touch the clock), div2 #1 and the net's estimated wire load.
*   2.5 GHz: div2 #1's master output c25m (its slave output c25s drives a ckbuf as xckb_25o, outputs
*     open) into xdut25 (as xckb_25e), which drives k25e: four first-level dmx12 (data held at L1 by
*     bench sources), div2 #2 and the net's estimated wire load.
*   1.25 GHz: div2 #2's output c125 (div2 #2 is a div2i, as in the top: div2 without the master's
*     followers, whose output drives nothing) into xdut125 (as xckb_125a) and a second ckbuf (as xckb_125b,
*     outputs open); xdut125 drives k125a: eight second-level dmx12 (data at L1), the two clock
*     cml2cmos of the net (ck0, ck2; vbn from the bench's bias) and the net's estimated wire load.
*   Each dut's m_pd and each wire's cap_cmim are those of spice/lavrel_rx.py (CKBUF_M_PD, the estimated
*   wire loads of ckde, k25e, k125a); tests/test_clock_loads.py holds them equal.
* Bias: xbias from iref = 100 uA. Each dut has its own vcc branch (a zero-volt source), for its current.
* Figures (5 GHz dut unsuffixed, as before; _2p5ghz and _1p25ghz for the others):
*   delay_ps (input differential zero crossing at the dut's pins to its output's differential zero
*   crossing, mean of rising and falling), rise_ps and fall_ps (10-90 % of the settled differential
*   output), side_fall_ps (10-90 % of outp alone falling: the follower's slow edge, the pull-down's),
*   swing_mv (smaller swing per side of outp and outn, peak to peak over the window: with the real
*   loads the followers overshoot, some 30 mV at 5 GHz, so the settled swing is smaller; the run's
*   waveforms, ckbuf_waves.txt, show it), ivcc_ma (mean over whole periods, the
*   dut alone: its own vcc source); over the three duts: vbc_max_v (largest base-collector bias, base
*   minus collector, of a signal-path npn13G2: input pair, cascodes, followers, pull-down pair),
*   vbc_tail_max_v (the same, its tails), vce_max_v (largest VCE of any of its npn13G2),
*   out_high_drop_v, out_high_drop_2p5ghz_v, out_high_drop_1p25ghz_v (vcc less the highest outp of each dut:
*   its high level's distance below vcc; the 5 GHz dut gives the slicer clock level, ls=1).
*   vbt_settle_mv: vbt at the window's end less vbt at its start (-0.16 to -0.18 mV at typ, slow, fast).
*   Windows: 5 GHz 4 periods and 2.5 GHz 2 periods from 8.4 ns; 1.25 GHz 2 periods from 8.4 ns.
*   Waveforms of the three duts' outputs and vbt: ckbuf_waves.txt in the run folder.
.param tck=200p          ; 5 GHz
.param tr_ck=25p         ; 0 to 100 % ramp, 20 ps 10-90 %
.param vl2_hi=0.85       ; L2 high below vcc: one VBE
.param vl2_sw=0.25       ; L2 swing per side
.param vcm_sl=0.3        ; slicer data common mode below vcc, the middle of the ctle's range
* pull-down tails of the duts, as spice/lavrel_rx.py CKBUF_M_PD (de, 25e and 25o, 125a and 125b)
.param m_pd5=13 m_pd25=11 m_pd125=12
* level shift of the 5 GHz dut, as spice/lavrel_rx.py CKBUF_LS (xckb_de: 1, the slicer clock level)
.param ls5=1
* estimated wire loads of ckde, k25e, k125a, as spice/lavrel_rx.py: cmim sides (42, 50, 100 fF)
.param cw5=5.24u cw25=5.72u cw125=8.11u

* power-up: supplies and iref ramp from zero over 2 ns (uic; corners every 0.2 ns), as slicer_mc and
*   slicer_tb_tran start: an operating point of the slicers failed at slow (110 C) with NaN in an
*   npn13G2's self-heating and dynamic gmin stepping (signoff sim ckbuf_tb_tran --corner slow, this deck
*   with an operating point). The clock starts at 2.4 ns; the window opens at 8.4 ns: with the
*   window at 4.4 ns, the 5 GHz dut drew 2.33 mA at slow_cold (2.73 mA from an operating point) and the
*   2.5 GHz dut's edges were 144 ps (the bias and self-heating not yet settled).
.param tpu=2n
vcc    vcc    0 pwl(0 0 0.2n {0.1*vcc} 0.4n {0.2*vcc} 0.6n {0.3*vcc} 0.8n {0.4*vcc} 1n {0.5*vcc} 1.2n {0.6*vcc} 1.4n {0.7*vcc} 1.6n {0.8*vcc} 1.8n {0.9*vcc} {tpu} {vcc})
evcc5   vcc5   0 vol='v(vcc)'
evcc25  vcc25  0 vol='v(vcc)'
evcc125 vcc125 0 vol='v(vcc)'
vi5    vcc5   vcc5d   0
vi25   vcc25  vcc25d  0
vi125  vcc125 vcc125d 0
vdd    vdd    0 pwl(0 0 {tpu} {vdd})
iiref vcc iref pwl(0 0 {tpu} 100u)
riref vcc iref 10meg
xbias iref vbt vbn vcc vdd 0 vbp bias

* ---- 5 GHz: bench source in place of the data PI, xdut5 as xckb_de
vckr ckr 0 pulse(0 1 2.4n {tr_ck} {tr_ck} {tck/2-tr_ck} {tck})
eckp srcp 0 vol='v(vcc)-vl2_hi-vl2_sw+vl2_sw*v(ckr)'
eckn srcn 0 vol='v(vcc)-vl2_hi-vl2_sw*v(ckr)'
rsp srcp inp 50
rsn srcn inn 50
xdut5 inp inn ckde_p ckde_n vbt vcc5d 0 ckbuf m_pd={m_pd5} ls={ls5}
* ckde's fan-out: e0, e1, e2, er and div2 #1
eslp slp 0 vol='v(vcc)-vcm_sl+0.025'
esln sln 0 vol='v(vcc)-vcm_sl-0.025'
xsl_e0 slp sln ckde_p ckde_n se0_p se0_n the0p the0n vbt vcc 0 slicer
xsl_e1 slp sln ckde_p ckde_n se1_p se1_n the1p the1n vbt vcc 0 slicer
xsl_e2 slp sln ckde_p ckde_n se2_p se2_n the2p the2n vbt vcc 0 slicer
xsl_er slp sln ckde_p ckde_n ser_p ser_n therp thern vbt vcc 0 slicer
xdiv1 ckde_p ckde_n c25s_p c25s_n vbt vcc 0 c25m_p c25m_n div2
* estimated wire load of ckde (spice/lavrel_rx.py): 210 um of route x 0.2 fF/um = 42 fF per side
xcw5_p ckde_p 0 cap_cmim w={cw5} l={cw5}
xcw5_n ckde_n 0 cap_cmim w={cw5} l={cw5}

* ---- 2.5 GHz: div2 #1's master output into xdut25 (as xckb_25e); its slave output into xckb_25o
xckb_25o c25s_p c25s_n k25o_p k25o_n vbt vcc 0 ckbuf m_pd={m_pd25}
xdut25 c25m_p c25m_n k25e_p k25e_n vbt vcc25d 0 ckbuf m_pd={m_pd25}
* k25e's fan-out: the first-level dmx12 of streams 0, 1, 4, 6 and div2 #2
edlp dlp 0 vol='v(vcc)'
edln dln 0 vol='v(vcc)-0.25'
xdm1_0 dlp dln k25e_p k25e_n a00_p a00_n a01_p a01_n vbt vcc 0 dmx12
xdm1_1 dlp dln k25e_p k25e_n a10_p a10_n a11_p a11_n vbt vcc 0 dmx12
xdm1_4 dlp dln k25e_p k25e_n a40_p a40_n a41_p a41_n vbt vcc 0 dmx12
xdm1_6 dlp dln k25e_p k25e_n a60_p a60_n a61_p a61_n vbt vcc 0 dmx12
xdiv2 k25e_p k25e_n c125_p c125_n vbt vcc 0 div2i
* estimated wire load of k25e (spice/lavrel_rx.py): 250 um of route x 0.2 fF/um = 50 fF per side
xcw25_p k25e_p 0 cap_cmim w={cw25} l={cw25}
xcw25_n k25e_n 0 cap_cmim w={cw25} l={cw25}

* ---- 1.25 GHz: div2 #2's output into xdut125 (as xckb_125a) and xckb_125b
xckb_125b c125_p c125_n k125b_p k125b_n vbt vcc 0 ckbuf m_pd={m_pd125}
xdut125 c125_p c125_n k125a_p k125a_n vbt vcc125d 0 ckbuf m_pd={m_pd125}
* k125a's fan-out: the second-level dmx12 of streams 0 to 3 and the clock cml2cmos ck0, ck2
xdm2_00 dlp dln k125a_p k125a_n b00_p b00_n b02_p b02_n vbt vcc 0 dmx12
xdm2_01 dlp dln k125a_p k125a_n b01_p b01_n b03_p b03_n vbt vcc 0 dmx12
xdm2_10 dlp dln k125a_p k125a_n b10_p b10_n b12_p b12_n vbt vcc 0 dmx12
xdm2_11 dlp dln k125a_p k125a_n b11_p b11_n b13_p b13_n vbt vcc 0 dmx12
xdm2_20 dlp dln k125a_p k125a_n b20_p b20_n b22_p b22_n vbt vcc 0 dmx12
xdm2_21 dlp dln k125a_p k125a_n b21_p b21_n b23_p b23_n vbt vcc 0 dmx12
xdm2_30 dlp dln k125a_p k125a_n b30_p b30_n b32_p b32_n vbt vcc 0 dmx12
xdm2_31 dlp dln k125a_p k125a_n b31_p b31_n b33_p b33_n vbt vcc 0 dmx12
xc2c_ck0 k125a_p k125a_n ck125_0 vbt vbn vcc vdd 0 cml2cmos lvl=2
xc2c_ck2 k125a_p k125a_n ck125_2 vbt vbn vcc vdd 0 cml2cmos lvl=2
* estimated wire load of k125a (spice/lavrel_rx.py): 500 um of route x 0.2 fF/um = 100 fF per side
xcw125_p k125a_p 0 cap_cmim w={cw125} l={cw125}
xcw125_n k125a_n 0 cap_cmim w={cw125} l={cw125}

* tmax 1 ps: edges of 20 ps and more, crossings interpolated linearly between points
.tran 1p 10.2n 0 1p uic

.control
run
let t0 = 8.4e-9
let t1 = 9.2e-9
let t1s = 10.0e-9
* ---- 5 GHz dut
let vdo = v(ckde_p) - v(ckde_n)
let vdi = v(inp) - v(inn)
meas tran vpmax MAX v(ckde_p) from=$&t0 to=$&t1
meas tran vpmin MIN v(ckde_p) from=$&t0 to=$&t1
meas tran vnmax MAX v(ckde_n) from=$&t0 to=$&t1
meas tran vnmin MIN v(ckde_n) from=$&t0 to=$&t1
meas tran vdmax MAX vdo from=$&t0 to=$&t1
meas tran vdmin MIN vdo from=$&t0 to=$&t1
meas tran ivcc AVG i(vi5) from=$&t0 to=$&t1
let swing_mv = 1000 * min(vpmax - vpmin, vnmax - vnmin)
let v10 = vdmin + 0.1 * (vdmax - vdmin)
let v90 = vdmin + 0.9 * (vdmax - vdmin)
let vmid = 0.5 * (vdmax + vdmin)
let s10 = vpmin + 0.1 * (vpmax - vpmin)
let s90 = vpmin + 0.9 * (vpmax - vpmin)
meas tran ti_r when vdi=0 rise=1 from=$&t0
meas tran ti_f when vdi=0 fall=1 from=$&t0
meas tran to_r when vdo=$&vmid rise=1 from=$&ti_r
meas tran to_f when vdo=$&vmid fall=1 from=$&ti_f
meas tran tr10 when vdo=$&v10 rise=1 from=$&t0
meas tran tr90 when vdo=$&v90 rise=1 from=$&tr10
meas tran tf90 when vdo=$&v90 fall=1 from=$&t0
meas tran tf10 when vdo=$&v10 fall=1 from=$&tf90
meas tran ts90 when v(ckde_p)=$&s90 fall=1 from=$&t0
meas tran ts10 when v(ckde_p)=$&s10 fall=1 from=$&ts90
let delay_ps = 0.5e12 * ((to_r - ti_r) + (to_f - ti_f))
let rise_ps = 1e12 * (tr90 - tr10)
let fall_ps = 1e12 * (tf10 - tf90)
let side_fall_ps = 1e12 * (ts10 - ts90)
let ivcc_ma = 1000 * ivcc
* ---- 2.5 GHz dut
let vdo25 = v(k25e_p) - v(k25e_n)
let vdi25 = v(c25m_p) - v(c25m_n)
meas tran vpmax25 MAX v(k25e_p) from=$&t0 to=$&t1
meas tran vpmin25 MIN v(k25e_p) from=$&t0 to=$&t1
meas tran vnmax25 MAX v(k25e_n) from=$&t0 to=$&t1
meas tran vnmin25 MIN v(k25e_n) from=$&t0 to=$&t1
meas tran vdmax25 MAX vdo25 from=$&t0 to=$&t1
meas tran vdmin25 MIN vdo25 from=$&t0 to=$&t1
meas tran ivcc25 AVG i(vi25) from=$&t0 to=$&t1
let swing_2p5ghz_mv = 1000 * min(vpmax25 - vpmin25, vnmax25 - vnmin25)
let v10_25 = vdmin25 + 0.1 * (vdmax25 - vdmin25)
let v90_25 = vdmin25 + 0.9 * (vdmax25 - vdmin25)
let vmid25 = 0.5 * (vdmax25 + vdmin25)
let s10_25 = vpmin25 + 0.1 * (vpmax25 - vpmin25)
let s90_25 = vpmin25 + 0.9 * (vpmax25 - vpmin25)
meas tran ti_r25 when vdi25=0 rise=1 from=$&t0
meas tran ti_f25 when vdi25=0 fall=1 from=$&t0
meas tran to_r25 when vdo25=$&vmid25 rise=1 from=$&ti_r25
meas tran to_f25 when vdo25=$&vmid25 fall=1 from=$&ti_f25
meas tran tr10_25 when vdo25=$&v10_25 rise=1 from=$&t0
meas tran tr90_25 when vdo25=$&v90_25 rise=1 from=$&tr10_25
meas tran tf90_25 when vdo25=$&v90_25 fall=1 from=$&t0
meas tran tf10_25 when vdo25=$&v10_25 fall=1 from=$&tf90_25
meas tran ts90_25 when v(k25e_p)=$&s90_25 fall=1 from=$&t0
meas tran ts10_25 when v(k25e_p)=$&s10_25 fall=1 from=$&ts90_25
let delay_2p5ghz_ps = 0.5e12 * ((to_r25 - ti_r25) + (to_f25 - ti_f25))
let rise_2p5ghz_ps = 1e12 * (tr90_25 - tr10_25)
let fall_2p5ghz_ps = 1e12 * (tf10_25 - tf90_25)
let side_fall_2p5ghz_ps = 1e12 * (ts10_25 - ts90_25)
let ivcc_2p5ghz_ma = 1000 * ivcc25
* ---- 1.25 GHz dut (window t0 to t1s: 2 periods)
let vdo125 = v(k125a_p) - v(k125a_n)
let vdi125 = v(c125_p) - v(c125_n)
meas tran vpmax125 MAX v(k125a_p) from=$&t0 to=$&t1s
meas tran vpmin125 MIN v(k125a_p) from=$&t0 to=$&t1s
meas tran vnmax125 MAX v(k125a_n) from=$&t0 to=$&t1s
meas tran vnmin125 MIN v(k125a_n) from=$&t0 to=$&t1s
meas tran vdmax125 MAX vdo125 from=$&t0 to=$&t1s
meas tran vdmin125 MIN vdo125 from=$&t0 to=$&t1s
meas tran ivcc125 AVG i(vi125) from=$&t0 to=$&t1s
let swing_1p25ghz_mv = 1000 * min(vpmax125 - vpmin125, vnmax125 - vnmin125)
let v10_125 = vdmin125 + 0.1 * (vdmax125 - vdmin125)
let v90_125 = vdmin125 + 0.9 * (vdmax125 - vdmin125)
let vmid125 = 0.5 * (vdmax125 + vdmin125)
let s10_125 = vpmin125 + 0.1 * (vpmax125 - vpmin125)
let s90_125 = vpmin125 + 0.9 * (vpmax125 - vpmin125)
meas tran ti_r125 when vdi125=0 rise=1 from=$&t0
meas tran ti_f125 when vdi125=0 fall=1 from=$&t0
meas tran to_r125 when vdo125=$&vmid125 rise=1 from=$&ti_r125
meas tran to_f125 when vdo125=$&vmid125 fall=1 from=$&ti_f125
meas tran tr10_125 when vdo125=$&v10_125 rise=1 from=$&t0
meas tran tr90_125 when vdo125=$&v90_125 rise=1 from=$&tr10_125
meas tran tf90_125 when vdo125=$&v90_125 fall=1 from=$&t0
meas tran tf10_125 when vdo125=$&v10_125 fall=1 from=$&tf90_125
meas tran ts90_125 when v(k125a_p)=$&s90_125 fall=1 from=$&t0
meas tran ts10_125 when v(k125a_p)=$&s10_125 fall=1 from=$&ts90_125
let delay_1p25ghz_ps = 0.5e12 * ((to_r125 - ti_r125) + (to_f125 - ti_f125))
let rise_1p25ghz_ps = 1e12 * (tr90_125 - tr10_125)
let fall_1p25ghz_ps = 1e12 * (tf10_125 - tf90_125)
let side_fall_1p25ghz_ps = 1e12 * (ts10_125 - ts90_125)
let ivcc_1p25ghz_ma = 1000 * ivcc125
* ---- device limits over the window, every npn13G2 of the three duts: base-collector bias (base minus
*   collector) and VCE, each the largest over its devices and over time
let bc_sig = 0 * vdo - 10
let bc_tl = 0 * vdo - 10
let ce_all = 0 * vdo - 10
* xdut5
let bc_d = max(max(max(v(inp) - v(xdut5.cas_n), v(inn) - v(xdut5.cas_p)), max(v(xdut5.ltop) - v(xdut5.amp_p), v(xdut5.ltop) - v(xdut5.amp_n))), max(max(v(xdut5.amp_p), v(xdut5.amp_n)) - v(vcc5d), max(v(inn) - v(ckde_p), v(inp) - v(ckde_n))))
let tl_d = v(vbt) - min(min(v(xdut5.tail), v(xdut5.pd_tail)), min(v(xdut5.st_p_t), v(xdut5.st_n_t)))
let ce_a = max(max(v(xdut5.cas_n), v(xdut5.cas_p)) - v(xdut5.tail), max(v(xdut5.amp_p) - v(xdut5.cas_p), v(xdut5.amp_n) - v(xdut5.cas_n)))
let ce_b = max(v(vcc5d) - min(v(ckde_p), v(ckde_n)), max(v(ckde_p), v(ckde_n)) - v(xdut5.pd_tail))
let ce_c = max(max(v(xdut5.st_p_t) - v(xdut5.st_p_te), v(xdut5.st_n_t) - v(xdut5.st_n_te)), max(v(xdut5.tail) - v(xdut5.tail_e), v(xdut5.pd_tail) - v(xdut5.pd_te)))
let bc_sig = max(bc_sig, bc_d)
let bc_tl = max(bc_tl, tl_d)
let ce_all = max(ce_all, max(max(ce_a, ce_b), ce_c))
let hi_d5 = v(ckde_p) - v(vcc5d)
* xdut25
let bc_d = max(max(max(v(c25m_p) - v(xdut25.cas_n), v(c25m_n) - v(xdut25.cas_p)), max(v(xdut25.ltop) - v(xdut25.amp_p), v(xdut25.ltop) - v(xdut25.amp_n))), max(max(v(xdut25.amp_p), v(xdut25.amp_n)) - v(vcc25d), max(v(c25m_n) - v(k25e_p), v(c25m_p) - v(k25e_n))))
let tl_d = v(vbt) - min(min(v(xdut25.tail), v(xdut25.pd_tail)), min(v(xdut25.st_p_t), v(xdut25.st_n_t)))
let ce_a = max(max(v(xdut25.cas_n), v(xdut25.cas_p)) - v(xdut25.tail), max(v(xdut25.amp_p) - v(xdut25.cas_p), v(xdut25.amp_n) - v(xdut25.cas_n)))
let ce_b = max(v(vcc25d) - min(v(k25e_p), v(k25e_n)), max(v(k25e_p), v(k25e_n)) - v(xdut25.pd_tail))
let ce_c = max(max(v(xdut25.st_p_t) - v(xdut25.st_p_te), v(xdut25.st_n_t) - v(xdut25.st_n_te)), max(v(xdut25.tail) - v(xdut25.tail_e), v(xdut25.pd_tail) - v(xdut25.pd_te)))
let bc_sig = max(bc_sig, bc_d)
let bc_tl = max(bc_tl, tl_d)
let ce_all = max(ce_all, max(max(ce_a, ce_b), ce_c))
let hi_d25 = v(k25e_p) - v(vcc25d)
* xdut125
let bc_d = max(max(max(v(c125_p) - v(xdut125.cas_n), v(c125_n) - v(xdut125.cas_p)), max(v(xdut125.ltop) - v(xdut125.amp_p), v(xdut125.ltop) - v(xdut125.amp_n))), max(max(v(xdut125.amp_p), v(xdut125.amp_n)) - v(vcc125d), max(v(c125_n) - v(k125a_p), v(c125_p) - v(k125a_n))))
let tl_d = v(vbt) - min(min(v(xdut125.tail), v(xdut125.pd_tail)), min(v(xdut125.st_p_t), v(xdut125.st_n_t)))
let ce_a = max(max(v(xdut125.cas_n), v(xdut125.cas_p)) - v(xdut125.tail), max(v(xdut125.amp_p) - v(xdut125.cas_p), v(xdut125.amp_n) - v(xdut125.cas_n)))
let ce_b = max(v(vcc125d) - min(v(k125a_p), v(k125a_n)), max(v(k125a_p), v(k125a_n)) - v(xdut125.pd_tail))
let ce_c = max(max(v(xdut125.st_p_t) - v(xdut125.st_p_te), v(xdut125.st_n_t) - v(xdut125.st_n_te)), max(v(xdut125.tail) - v(xdut125.tail_e), v(xdut125.pd_tail) - v(xdut125.pd_te)))
let bc_sig = max(bc_sig, bc_d)
let bc_tl = max(bc_tl, tl_d)
let ce_all = max(ce_all, max(max(ce_a, ce_b), ce_c))
let hi_d125 = v(k125a_p) - v(vcc125d)
meas tran vbc_max_v MAX bc_sig from=$&t0 to=$&t1s
meas tran vce_max_v MAX ce_all from=$&t0 to=$&t1s
meas tran vbc_tail_max_v MAX bc_tl from=$&t0 to=$&t1s
meas tran vouthi MAX hi_d5 from=$&t0 to=$&t1
meas tran vouthi25 MAX hi_d25 from=$&t0 to=$&t1
meas tran vouthi125 MAX hi_d125 from=$&t0 to=$&t1s
let out_high_drop_v = -vouthi
let out_high_drop_2p5ghz_v = -vouthi25
let out_high_drop_1p25ghz_v = -vouthi125
print delay_ps rise_ps fall_ps side_fall_ps swing_mv ivcc_ma
print delay_2p5ghz_ps rise_2p5ghz_ps fall_2p5ghz_ps side_fall_2p5ghz_ps swing_2p5ghz_mv ivcc_2p5ghz_ma
print delay_1p25ghz_ps rise_1p25ghz_ps fall_1p25ghz_ps side_fall_1p25ghz_ps swing_1p25ghz_mv ivcc_1p25ghz_ma
meas tran vbt0 FIND v(vbt) AT=$&t0
meas tran vbt1 FIND v(vbt) AT=$&t1s
let vbt_settle_mv = 1000 * (vbt1 - vbt0)
print vbc_max_v vce_max_v vbc_tail_max_v out_high_drop_v out_high_drop_2p5ghz_v out_high_drop_1p25ghz_v vbt_settle_mv
set wr_singlescale
set wr_vecnames
wrdata ckbuf_waves.txt v(ckde_p) v(ckde_n) v(k25e_p) v(k25e_n) v(k125a_p) v(k125a_n) v(vbt)
.endc
.end
