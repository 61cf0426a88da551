* cml2cmos_tb_tran: CML to CMOS conversion of the 1.25 GHz clock (L2, lvl=2) and of 1.25 Gb/s data (L1, lvl=1)
* Shows: delay, clock duty cycle, output edges, supply currents and device limits of cml2cmos for each
*   instance kind that the top (spice/lavrel_rx.py) uses: the data kind (lvl=1, L1 input from a
*   second-level dmx12) and the clock kind (lvl=2, L2 input from a 1.25 GHz ckbuf). Run:
*   signoff sim signoff/lavrel.toml cml2cmos_tb_tran --corner typ   (also slow, slow_cold, fast)
* Duts:
*   xclk_a, xclk_b: clock kind (lvl=2), both on the output of a real ckbuf (xckb, m_pd 12 as the top's
*     xckb_125a), as the top's xc2c_ck0 and xc2c_ck2 on k125a; each loaded by the ck inputs of 7
*     cmos_dmx14. The ckbuf's other loads on k125a: eight second-level dmx12 clock inputs as their
*     estimated capacitance (benches/dmx12_tb_tran.py CK_IN_F, 36.4 fF per side each: bench capacitors)
*     and the net's estimated wire load (cap_cmim, 100 fF per side, as spice/lavrel_rx.py). The ckbuf's
*     input: a bench pulse pair between vcc and vcc - 0.25 V, 50 ps edges (10-90 %), through 50 ohm per
*     side and a bench npn13G2 follower pair (0.5 mA per side from bias units), which puts it at L2 for
*     the corner's own VBE (as div2i's output).
*   xclk_m: clock kind at the contract's smallest input: bench pulses of 150 mV per side, 50 ps edges,
*     through 50 ohm and a bench follower pair (L2), no ckbuf; 7 cmos_dmx14 ck inputs.
*   xdat: data kind (lvl=1) at the contract's smallest input: the first 16 bits of PRBS7 (x^7 + x^6 + 1
*     from all ones) at 1.25 Gb/s between vcc and vcc - 0.15 V (L1), 50 ps edges, through 50 ohm per
*     side, with its run of five zeros; loaded by the d input of one cmos_dmx14.
*   Each dut has its own vcc and vdd sources, so its currents are its own (vdd includes charging its load).
* Figures: delay_ps (worst of the duts, input differential zero crossing at the dut's pins to out at
*   vdd/2, worse of rising and falling), delay_clk_ps (xclk_a), delay_clk_min_ps (xclk_m), delay_dat_ps,
*   delay_skew_ps (delay_clk_ps less delay_dat_ps), duty_pct (the clock dut farthest from 50 %),
*   duty_clk_pct (xclk_a), duty_clk_min_pct (xclk_m), rise_ps and fall_ps (10-90 %, worse clock dut),
*   ivcc_ma and ivdd_ma (xclk_a, mean over 4 whole periods from t_ck), ivcc_dat_ma, ivdd_dat_ma (xdat over its 16
*   bits); device limits after 6 ns, each kind apart: vce_clk_max_v and vce_dat_max_v (largest VCE of
*   the kind's npn13G2: input pair, tail, followers), vce_max_v (the larger), vbc_fwd_clk_max_mv and
*   vbc_fwd_dat_max_mv (largest base-collector bias, base minus collector, of the same devices),
*   vbc_fwd_max_mv (the larger), vce_tail_clk_max_v, vce_tail_dat_max_v, vbc_tail_clk_max_mv,
*   vbc_tail_dat_max_mv (the tails' own), vds_cmp_tail_min_mv (smallest VDS of the comparator tails,
*   every dut), vgate_max_v (largest NMOS gate voltage of the comparators, the node nearest the 2.5 V
*   domain), kin_swing_mv (the ckbuf's output swing per side at the clock duts' pins, peak to peak).
.param sw=0.15          ; input swing per side: the contract's minimum
.param swb=0.25         ; the ckbuf's input swing per side (as div2i's output)
.param tr=62.5p         ; ramp 0-100 %: 50 ps from 10 to 90 %
.param per=800p         ; 1.25 GHz clock period, also the 1.25 Gb/s bit
.param m_pd125=12       ; the ckbuf's pull-down tail, as spice/lavrel_rx.py CKBUF_M_PD (125a, 125b)
.param cw125=8.11u      ; estimated wire load of k125a (spice/lavrel_rx.py): 500 um x 0.2 fF/um = 100 fF per side
.param cdmx12=291.2f    ; eight dmx12 clock inputs, 36.4 fF per side each (benches/dmx12_tb_tran.py CK_IN_F)

* power-up: supplies and iref ramp from zero over tpu, as ckbuf_tb_tran and the lane start: an operating
*   point of this deck with the ckbuf failed at typ ('timestep too small' in the transient op). The clock
*   runs from t = 0 on the ramping vcc; the clock windows open at t_ck (the bias within 1 % by then at
*   every corner, bias_tb_start), the data pattern starts at t_d0.
.param tpu=2n
.param t_ck=8n          ; clock measurements: the first input edges after this
.param t_d0=6.4n        ; data: bit 0 starts here
vvcc vcc 0 pwl(0 0 {tpu} {vcc})
vvdd vdd 0 pwl(0 0 {tpu} {vdd})
iiref vcc iref pwl(0 0 {tpu} 100u)
riref vcc iref 10meg
xbias iref vbt vbn vcc vdd 0 vbp bias
* rshunt: 10 Gohm from every node to ground. The cmos_dmx14 loads have dynamic nodes with no DC path (a
*   TSPC stage leaves its output open in one clock phase, and the loads' d, ck or ckw inputs are tied); in
*   an operating point at slow_cold their junction leakage alone left the matrix near singular. 10 Gohm
*   moves no node of the duts (their highest impedances are kohms); it discharges a 2 fF load node by at
*   most 0.1 V over a 1.6 ns word clock half-period, and no figure reads those.
.option rshunt=1e10

* ---- unit waveforms (bench sources): the clock, high first, and the data bits 0000001000001100
vckr ckr 0 pulse(1 0 {per/2-tr} {tr} {tr} {per/2-tr} {per})
vdr dr 0 pwl(0 0 {t_d0+6*per} 0 {t_d0+6*per+tr} 1 {t_d0+7*per} 1 {t_d0+7*per+tr} 0 {t_d0+12*per} 0
+ {t_d0+12*per+tr} 1 {t_d0+14*per} 1 {t_d0+14*per+tr} 0 {t_d0+16*per} 0)

* ---- clock through the ckbuf: L1 pulses of swb per side on vcc, bench followers to L2, the ckbuf
eckpb sckpb 0 vol='v(vcc)-swb+swb*v(ckr)'
ecknb scknb 0 vol='v(vcc)-swb*v(ckr)'
rckpb sckpb bckpb 50
rcknb scknb bcknb 50
xqfckpb vcc bckpb kinp 0 npn13G2 Nx=1
xqfcknb vcc bcknb kinn 0 npn13G2 Nx=1
xqtckpb kinp vbt tckpb 0 npn13G2 Nx=1 m=5
xrtckpb tckpb 0 0 rppd w=1u l=4u b=0 m=5
xqtcknb kinn vbt tcknb 0 npn13G2 Nx=1 m=5
xrtcknb tcknb 0 0 rppd w=1u l=4u b=0 m=5
xckb kinp kinn k125a_p k125a_n vbt vcc 0 ckbuf m_pd={m_pd125}
* k125a's other loads: eight second-level dmx12 clock inputs (bench capacitors, estimated) and its wire
ck12p k125a_p 0 {cdmx12}
ck12n k125a_n 0 {cdmx12}
xcw125_p k125a_p 0 cap_cmim w={cw125} l={cw125}
xcw125_n k125a_n 0 cap_cmim w={cw125} l={cw125}

* ---- clock at the smallest input, sw per side, L2 through bench followers
eckpm sckpm 0 vol='v(vcc)-sw+sw*v(ckr)'
ecknm scknm 0 vol='v(vcc)-sw*v(ckr)'
rckpm sckpm bckpm 50
rcknm scknm bcknm 50
xqfckpm vcc bckpm ckpm 0 npn13G2 Nx=1
xqfcknm vcc bcknm cknm 0 npn13G2 Nx=1
xqtckpm ckpm vbt tckpm 0 npn13G2 Nx=1 m=5
xrtckpm tckpm 0 0 rppd w=1u l=4u b=0 m=5
xqtcknm cknm vbt tcknm 0 npn13G2 Nx=1 m=5
xrtcknm tcknm 0 0 rppd w=1u l=4u b=0 m=5

* ---- data at L1, sw per side on vcc
edp sdp 0 vol='v(vcc)-sw+sw*v(dr)'
edn sdn 0 vol='v(vcc)-sw*v(dr)'
rdp sdp dp 50
rdn sdn dn 50

* ---- the duts, each on its own supply sources
vcc_ca vcc vcc_ca 0
vdd_ca vdd vdd_ca 0
xclk_a k125a_p k125a_n oca vbt vbn vcc_ca vdd_ca 0 cml2cmos lvl=2
vcc_cb vcc vcc_cb 0
vdd_cb vdd vdd_cb 0
xclk_b k125a_p k125a_n ocb vbt vbn vcc_cb vdd_cb 0 cml2cmos lvl=2
vcc_cm vcc vcc_cm 0
vdd_cm vdd vdd_cm 0
xclk_m ckpm cknm ocm vbt vbn vcc_cm vdd_cm 0 cml2cmos lvl=2
vcc_d vcc vcc_d 0
vdd_d vdd vdd_d 0
xdat dp dn od vbt vbn vcc_d vdd_d 0 cml2cmos lvl=1

* ---- loads: 7 cmos_dmx14 ck inputs on each clock dut, one d input on the data dut
xla_1 0 oca 0 la_1a la_1b la_1c la_1d vdd 0 cmos_dmx14
xla_2 0 oca 0 la_2a la_2b la_2c la_2d vdd 0 cmos_dmx14
xla_3 0 oca 0 la_3a la_3b la_3c la_3d vdd 0 cmos_dmx14
xla_4 0 oca 0 la_4a la_4b la_4c la_4d vdd 0 cmos_dmx14
xla_5 0 oca 0 la_5a la_5b la_5c la_5d vdd 0 cmos_dmx14
xla_6 0 oca 0 la_6a la_6b la_6c la_6d vdd 0 cmos_dmx14
xla_7 0 oca 0 la_7a la_7b la_7c la_7d vdd 0 cmos_dmx14
xlb_1 0 ocb 0 lb_1a lb_1b lb_1c lb_1d vdd 0 cmos_dmx14
xlb_2 0 ocb 0 lb_2a lb_2b lb_2c lb_2d vdd 0 cmos_dmx14
xlb_3 0 ocb 0 lb_3a lb_3b lb_3c lb_3d vdd 0 cmos_dmx14
xlb_4 0 ocb 0 lb_4a lb_4b lb_4c lb_4d vdd 0 cmos_dmx14
xlb_5 0 ocb 0 lb_5a lb_5b lb_5c lb_5d vdd 0 cmos_dmx14
xlb_6 0 ocb 0 lb_6a lb_6b lb_6c lb_6d vdd 0 cmos_dmx14
xlb_7 0 ocb 0 lb_7a lb_7b lb_7c lb_7d vdd 0 cmos_dmx14
xlm_1 0 ocm 0 lm_1a lm_1b lm_1c lm_1d vdd 0 cmos_dmx14
xlm_2 0 ocm 0 lm_2a lm_2b lm_2c lm_2d vdd 0 cmos_dmx14
xlm_3 0 ocm 0 lm_3a lm_3b lm_3c lm_3d vdd 0 cmos_dmx14
xlm_4 0 ocm 0 lm_4a lm_4b lm_4c lm_4d vdd 0 cmos_dmx14
xlm_5 0 ocm 0 lm_5a lm_5b lm_5c lm_5d vdd 0 cmos_dmx14
xlm_6 0 ocm 0 lm_6a lm_6b lm_6c lm_6d vdd 0 cmos_dmx14
xlm_7 0 ocm 0 lm_7a lm_7b lm_7c lm_7d vdd 0 cmos_dmx14
xld od 0 0 ld_a ld_b ld_c ld_d vdd 0 cmos_dmx14

.control
* tmax=5p: 16 points per 50 ps edge, for the 10-90 % and the delay figures
tran 1p 19.2n 0 5p
let vsup = v(vdd)[length(v(vdd))-1]
let vmid = vsup/2
let v10 = 0.1*vsup
let v90 = 0.9*vsup
let ica = v(k125a_p)-v(k125a_n)
let icm = v(ckpm)-v(cknm)
let idd = v(dp)-v(dn)
* clock delays: the first input fall and rise after t_ck, each to the output's next crossing of vdd/2
meas tran tfa when ica=0 fall=1 td=8n
meas tran tra when ica=0 rise=1 td=8n
meas tran tfm when icm=0 fall=1 td=8n
meas tran trm when icm=0 rise=1 td=8n
meas tran ofa when v(oca)=$&vmid fall=1 td=$&tfa
meas tran ora when v(oca)=$&vmid rise=1 td=$&tra
meas tran ofm when v(ocm)=$&vmid fall=1 td=$&tfm
meas tran orm when v(ocm)=$&vmid rise=1 td=$&trm
* data delays: the lone one after five zeros and the pair, each input edge to the output's next crossing
meas tran tdr1 when idd=0 rise=1 td=6.4n
meas tran tdf1 when idd=0 fall=1 td=6.4n
meas tran tdr2 when idd=0 rise=2 td=6.4n
meas tran tdf2 when idd=0 fall=2 td=6.4n
meas tran odr1 when v(od)=$&vmid rise=1 td=$&tdr1
meas tran odf1 when v(od)=$&vmid fall=1 td=$&tdf1
meas tran odr2 when v(od)=$&vmid rise=1 td=$&tdr2
meas tran odf2 when v(od)=$&vmid fall=1 td=$&tdf2
* duty: out rises at r1, falls at f1 after it, rises again at r2 (out high while inp > inn)
meas tran tr5_a when v(oca)=$&vmid rise=1 td=8n
meas tran tf6_a when v(oca)=$&vmid fall=1 td=$&tr5_a
meas tran tr6_a when v(oca)=$&vmid rise=2 td=8n
meas tran tr5_m when v(ocm)=$&vmid rise=1 td=8n
meas tran tf6_m when v(ocm)=$&vmid fall=1 td=$&tr5_m
meas tran tr6_m when v(ocm)=$&vmid rise=2 td=8n
* 10-90 % edges: the first whole ones after t_ck, each from its first crossing to the next crossing
meas tran ra10 when v(oca)=$&v10 rise=1 td=8n
meas tran ra90 when v(oca)=$&v90 rise=1 td=$&ra10
meas tran fa90 when v(oca)=$&v90 fall=1 td=8n
meas tran fa10 when v(oca)=$&v10 fall=1 td=$&fa90
meas tran rm10 when v(ocm)=$&v10 rise=1 td=8n
meas tran rm90 when v(ocm)=$&v90 rise=1 td=$&rm10
meas tran fm90 when v(ocm)=$&v90 fall=1 td=8n
meas tran fm10 when v(ocm)=$&v10 fall=1 td=$&fm90
* currents: xclk_a over four whole periods, xdat over all 16 bits
meas tran ivcca avg i(vcc_ca) from=8n to=11.2n
meas tran ivdda avg i(vdd_ca) from=8n to=11.2n
meas tran ivccd avg i(vcc_d) from=6.4n to=19.2n
meas tran ivddd avg i(vdd_d) from=6.4n to=19.2n
* the ckbuf's output swing per side at the clock duts' pins
meas tran kpmax max v(k125a_p) from=8n
meas tran kpmin min v(k125a_p) from=8n
* device limits, after 6 ns (the ramp's end plus the bias's start). Clock kind: xclk_a (ckbuf) and xclk_m (smallest input)
let e_vcepa1 = v(xclk_a.c1n)-v(xclk_a.tail1)
meas tran vcepa1 max e_vcepa1 from=6n
let e_vcepa2 = v(xclk_a.c1p)-v(xclk_a.tail1)
meas tran vcepa2 max e_vcepa2 from=6n
let e_vcepm1 = v(xclk_m.c1n)-v(xclk_m.tail1)
meas tran vcepm1 max e_vcepm1 from=6n
let e_vcepm2 = v(xclk_m.c1p)-v(xclk_m.tail1)
meas tran vcepm2 max e_vcepm2 from=6n
let e_vceta = v(xclk_a.tailc)-v(xclk_a.etail)
meas tran vceta max e_vceta from=6n
let e_vcetm = v(xclk_m.tailc)-v(xclk_m.etail)
meas tran vcetm max e_vcetm from=6n
let e_vcefa1 = v(xclk_a.ctop)-v(xclk_a.e2p)
meas tran vcefa1 max e_vcefa1 from=6n
let e_vcefa2 = v(xclk_a.ctop)-v(xclk_a.e2n)
meas tran vcefa2 max e_vcefa2 from=6n
let e_vcefm1 = v(xclk_m.ctop)-v(xclk_m.e2p)
meas tran vcefm1 max e_vcefm1 from=6n
let e_vcefm2 = v(xclk_m.ctop)-v(xclk_m.e2n)
meas tran vcefm2 max e_vcefm2 from=6n
let e_vbcpa1 = v(k125a_p)-v(xclk_a.c1n)
meas tran vbcpa1 max e_vbcpa1 from=6n
let e_vbcpa2 = v(k125a_n)-v(xclk_a.c1p)
meas tran vbcpa2 max e_vbcpa2 from=6n
let e_vbcpm1 = v(ckpm)-v(xclk_m.c1n)
meas tran vbcpm1 max e_vbcpm1 from=6n
let e_vbcpm2 = v(cknm)-v(xclk_m.c1p)
meas tran vbcpm2 max e_vbcpm2 from=6n
let e_vbcta = v(vbt)-v(xclk_a.tailc)
meas tran vbcta max e_vbcta from=6n
let e_vbctm = v(vbt)-v(xclk_m.tailc)
meas tran vbctm max e_vbctm from=6n
let e_vbcfa1 = v(xclk_a.c1p)-v(xclk_a.ctop)
meas tran vbcfa1 max e_vbcfa1 from=6n
let e_vbcfa2 = v(xclk_a.c1n)-v(xclk_a.ctop)
meas tran vbcfa2 max e_vbcfa2 from=6n
* data kind: xdat
let e_vcepd1 = v(xdat.c1n)-v(xdat.tail1)
meas tran vcepd1 max e_vcepd1 from=6n
let e_vcepd2 = v(xdat.c1p)-v(xdat.tail1)
meas tran vcepd2 max e_vcepd2 from=6n
let e_vcetd = v(xdat.tailc)-v(xdat.etail)
meas tran vcetd max e_vcetd from=6n
let e_vcefd1 = v(xdat.ctop)-v(xdat.e2p)
meas tran vcefd1 max e_vcefd1 from=6n
let e_vcefd2 = v(xdat.ctop)-v(xdat.e2n)
meas tran vcefd2 max e_vcefd2 from=6n
let e_vbcpd1 = v(dp)-v(xdat.c1n)
meas tran vbcpd1 max e_vbcpd1 from=6n
let e_vbcpd2 = v(dn)-v(xdat.c1p)
meas tran vbcpd2 max e_vbcpd2 from=6n
let e_vbctd = v(vbt)-v(xdat.tailc)
meas tran vbctd max e_vbctd from=6n
let e_vbcfd1 = v(xdat.c1p)-v(xdat.ctop)
meas tran vbcfd1 max e_vbcfd1 from=6n
let e_vbcfd2 = v(xdat.c1n)-v(xdat.ctop)
meas tran vbcfd2 max e_vbcfd2 from=6n
* comparators: tail VDS (smallest), NMOS gates (largest)
meas tran vdsta min v(xclk_a.tail3) from=6n
meas tran vdstm min v(xclk_m.tail3) from=6n
meas tran vdstd min v(xdat.tail3) from=6n
meas tran vga1 max v(xclk_a.lsp) from=6n
meas tran vga2 max v(xclk_a.lsn) from=6n
meas tran vgm1 max v(xclk_m.lsp) from=6n
meas tran vgd1 max v(xdat.lsp) from=6n
meas tran vgd2 max v(xdat.lsn) from=6n

let dl_ca = 1e12*max(ofa-tfa, ora-tra)
let dl_cm = 1e12*max(ofm-tfm, orm-trm)
let dl_d = 1e12*max(max(odr1-tdr1, odf1-tdf1), max(odr2-tdr2, odf2-tdf2))
let dl = max(max(dl_ca, dl_cm), dl_d)
let skew = dl_ca-dl_d
let dua = 100*(tf6_a-tr5_a)/(tr6_a-tr5_a)
let dum = 100*(tf6_m-tr5_m)/(tr6_m-tr5_m)
let du = dua
if abs(dum-50) gt abs(dua-50)
  let du = dum
end
let ri = 1e12*max(ra90-ra10, rm90-rm10)
let fa = 1e12*max(fa10-fa90, fm10-fm90)
let ivc = 1e3*ivcca
let ivd = 1e3*ivdda
let ivcd = 1e3*ivccd
let ivdd = 1e3*ivddd
let ksw = 1e3*(kpmax-kpmin)
let vce_tail_c = max(vceta, vcetm)
let vce_c = max(max(max(vcepa1, vcepa2), max(vcepm1, vcepm2)), max(vce_tail_c, max(max(vcefa1, vcefa2), max(vcefm1, vcefm2))))
let vce_d = max(max(max(vcepd1, vcepd2), vcetd), max(vcefd1, vcefd2))
let vce = max(vce_c, vce_d)
let vbc_tail_c = 1e3*max(vbcta, vbctm)
let vbc_tail_d = 1e3*vbctd
let vbc_c = max(1e3*max(max(vbcpa1, vbcpa2), max(vbcpm1, vbcpm2)), max(vbc_tail_c, 1e3*max(vbcfa1, vbcfa2)))
let vbc_d = max(1e3*max(vbcpd1, vbcpd2), max(vbc_tail_d, 1e3*max(vbcfd1, vbcfd2)))
let vbc = max(vbc_c, vbc_d)
let vdst = 1e3*min(min(vdsta, vdstm), vdstd)
let vgm = max(max(max(vga1, vga2), vgm1), max(vgd1, vgd2))
echo "delay_ps = $&dl"
echo "delay_clk_ps = $&dl_ca"
echo "delay_clk_min_ps = $&dl_cm"
echo "delay_dat_ps = $&dl_d"
echo "delay_skew_ps = $&skew"
echo "duty_pct = $&du"
echo "duty_clk_pct = $&dua"
echo "duty_clk_min_pct = $&dum"
echo "rise_ps = $&ri"
echo "fall_ps = $&fa"
echo "ivcc_ma = $&ivc"
echo "ivdd_ma = $&ivd"
echo "ivcc_dat_ma = $&ivcd"
echo "ivdd_dat_ma = $&ivdd"
echo "kin_swing_mv = $&ksw"
echo "vce_clk_max_v = $&vce_c"
echo "vce_dat_max_v = $&vce_d"
echo "vce_max_v = $&vce"
echo "vce_tail_clk_max_v = $&vce_tail_c"
echo "vce_tail_dat_max_v = $&vcetd"
echo "vbc_fwd_clk_max_mv = $&vbc_c"
echo "vbc_fwd_dat_max_mv = $&vbc_d"
echo "vbc_fwd_max_mv = $&vbc"
echo "vbc_tail_clk_max_mv = $&vbc_tail_c"
echo "vbc_tail_dat_max_mv = $&vbc_tail_d"
echo "vds_cmp_tail_min_mv = $&vdst"
echo "vgate_max_v = $&vgm"
.endc
.end
