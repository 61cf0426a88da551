* cml2cmos_tb_tran: CML to CMOS conversion of the 1.25 GHz clock and of 1.25 Gb/s data, at L1 and at L2
* Shows: delay, clock duty cycle, output edges and supply currents of cml2cmos with the smallest input
*   the contract allows (150 mV per side), at both input levels. Run:
*   signoff sim signoff/lavrel.toml cml2cmos_tb_tran --corner typ   (also slow, slow_cold, fast)
* Stimulus: bench pulse pairs between vcc and vcc - 0.15 V (L1 high level), 50 ps edges (10-90 %,
*   62.5 ps ramps), through 50 ohm per side. L1 cases take them directly; L2 cases take them through a
*   bench npn13G2 emitter-follower pair with 0.5 mA per side from bias units, which puts them at
*   vcc - VBE for the corner's own VBE (as a div2 output does). Clock: 1.25 GHz, 50 % duty. Data:
*   the first 16 bits of PRBS7 (x^7 + x^6 + 1 from all ones) at 1.25 Gb/s, with its run of five zeros.
* Duts: xclk_l1, xclk_l2 (each loaded by the ck inputs of 7 cmos_dmx14, as a clock instance of the
*   lane), xdat_l1, xdat_l2 (each loaded by the d input of one cmos_dmx14). Each dut has its own vcc and
*   vdd sources, so its currents are its own (vdd includes charging its load).
* Figures: delay_ps (worst of the four duts, input differential zero crossing to out at vdd/2, worse
*   of rising and falling), delay_<case>_ps each, duty_pct (the clock case farthest from 50 %),
*   duty_clk_l1_pct, duty_clk_l2_pct, rise_ps and fall_ps (10-90 %, worse clock dut), ivcc_ma and
*   ivdd_ma (clock dut at L2, mean over 4 whole periods), ivcc_dat_ma, ivdd_dat_ma (data dut at L1, over
*   its 16 bits), vbc_fwd_max_mv (largest base-collector forward bias of the input pairs, L1 high input
*   at vcc), vce_max_v (largest VCE of the duts' npn13G2: followers, input pair, tail), vce_tail_max_v
*   (the tail's, L1 input), vbc_tail_max_mv (the tail's base-collector bias, L2 input), vgate_max_v
*   (largest NMOS gate voltage of the comparators, the node nearest the 2.5 V domain).
.param sw=0.15          ; input swing per side: the contract's minimum
.param tr=62.5p         ; ramp 0-100 %: 50 ps from 10 to 90 %
.param per=800p         ; 1.25 GHz clock period, also the 1.25 Gb/s bit
.param t_meas=3.2n      ; measurements start after start-up: clock edge counts below start here

vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
iiref vcc iref 100u
riref vcc iref 10meg
xbias iref vbt vbn vcc vdd 0 vbp bias
* rshunt: 10 Gohm from every node to ground. At the operating point the cmos_dmx14 loads have dynamic
*   nodes with no DC path (a TSPC stage leaves its output open in one clock phase, and the loads' d,
*   ck or ckw inputs are tied); at slow_cold their junction leakage alone left the matrix near singular
*   and the operating point failed ("trouble with xbias.xqref"; the same deck without the loads
*   converged). 10 Gohm moves no node of the duts (their highest impedances are kohms); it discharges
*   a 2 fF load node by at most 0.1 V over a 1.6 ns word clock half-period, and no figure reads those.
*   At slow and fast, where the deck also converged without it, every figure agreed within 0.01 ps,
*   0.01 %, 0.1 mV and 0.02 uA.
.option rshunt=1e10

* ---- clock sources: inp high first ----
vckp1 sckp1 0 pulse({vcc} {vcc-sw} {per/2-tr} {tr} {tr} {per/2-tr} {per})
vckn1 sckn1 0 pulse({vcc-sw} {vcc} {per/2-tr} {tr} {tr} {per/2-tr} {per})
rckp1 sckp1 ckp1 50
rckn1 sckn1 ckn1 50
vckp2 sckp2 0 pulse({vcc} {vcc-sw} {per/2-tr} {tr} {tr} {per/2-tr} {per})
vckn2 sckn2 0 pulse({vcc-sw} {vcc} {per/2-tr} {tr} {tr} {per/2-tr} {per})
rckp2 sckp2 bckp2 50
rckn2 sckn2 bckn2 50
xqfckp vcc bckp2 ckp2 0 npn13G2 Nx=1
xqfckn vcc bckn2 ckn2 0 npn13G2 Nx=1
xqtckp ckp2 vbt tckp 0 npn13G2 Nx=1 m=5
xrtckp tckp 0 0 rppd w=1u l=4u b=0 m=5
xqtckn ckn2 vbt tckn 0 npn13G2 Nx=1 m=5
xrtckn tckn 0 0 rppd w=1u l=4u b=0 m=5

* ---- data sources: bits 0000001000001100, 800 ps each ----
.param vh={vcc} vl={vcc-sw}
vdp1 sdp1 0 pwl(0 {vl} {6*per} {vl} {6*per+tr} {vh} {7*per} {vh} {7*per+tr} {vl} {12*per} {vl}
+ {12*per+tr} {vh} {14*per} {vh} {14*per+tr} {vl} {16*per} {vl})
vdn1 sdn1 0 pwl(0 {vh} {6*per} {vh} {6*per+tr} {vl} {7*per} {vl} {7*per+tr} {vh} {12*per} {vh}
+ {12*per+tr} {vl} {14*per} {vl} {14*per+tr} {vh} {16*per} {vh})
rdp1 sdp1 dp1 50
rdn1 sdn1 dn1 50
vdp2 sdp2 0 pwl(0 {vl} {6*per} {vl} {6*per+tr} {vh} {7*per} {vh} {7*per+tr} {vl} {12*per} {vl}
+ {12*per+tr} {vh} {14*per} {vh} {14*per+tr} {vl} {16*per} {vl})
vdn2 sdn2 0 pwl(0 {vh} {6*per} {vh} {6*per+tr} {vl} {7*per} {vl} {7*per+tr} {vh} {12*per} {vh}
+ {12*per+tr} {vl} {14*per} {vl} {14*per+tr} {vh} {16*per} {vh})
rdp2 sdp2 bdp2 50
rdn2 sdn2 bdn2 50
xqfdp vcc bdp2 dp2 0 npn13G2 Nx=1
xqfdn vcc bdn2 dn2 0 npn13G2 Nx=1
xqtdp dp2 vbt tdp 0 npn13G2 Nx=1 m=5
xrtdp tdp 0 0 rppd w=1u l=4u b=0 m=5
xqtdn dn2 vbt tdn 0 npn13G2 Nx=1 m=5
xrtdn tdn 0 0 rppd w=1u l=4u b=0 m=5

* ---- the duts, each on its own supply sources ----
vcc_c1 vcc vcc_c1 0
vdd_c1 vdd vdd_c1 0
xclk_l1 ckp1 ckn1 oc1 vbt vbn vcc_c1 vdd_c1 0 cml2cmos
vcc_c2 vcc vcc_c2 0
vdd_c2 vdd vdd_c2 0
xclk_l2 ckp2 ckn2 oc2 vbt vbn vcc_c2 vdd_c2 0 cml2cmos
vcc_d1 vcc vcc_d1 0
vdd_d1 vdd vdd_d1 0
xdat_l1 dp1 dn1 od1 vbt vbn vcc_d1 vdd_d1 0 cml2cmos
vcc_d2 vcc vcc_d2 0
vdd_d2 vdd vdd_d2 0
xdat_l2 dp2 dn2 od2 vbt vbn vcc_d2 vdd_d2 0 cml2cmos

* ---- loads: 7 cmos_dmx14 ck inputs on each clock dut, one d input on each data dut ----
xlc1_1 0 oc1 0 lc1_1a lc1_1b lc1_1c lc1_1d vdd 0 cmos_dmx14
xlc1_2 0 oc1 0 lc1_2a lc1_2b lc1_2c lc1_2d vdd 0 cmos_dmx14
xlc1_3 0 oc1 0 lc1_3a lc1_3b lc1_3c lc1_3d vdd 0 cmos_dmx14
xlc1_4 0 oc1 0 lc1_4a lc1_4b lc1_4c lc1_4d vdd 0 cmos_dmx14
xlc1_5 0 oc1 0 lc1_5a lc1_5b lc1_5c lc1_5d vdd 0 cmos_dmx14
xlc1_6 0 oc1 0 lc1_6a lc1_6b lc1_6c lc1_6d vdd 0 cmos_dmx14
xlc1_7 0 oc1 0 lc1_7a lc1_7b lc1_7c lc1_7d vdd 0 cmos_dmx14
xlc2_1 0 oc2 0 lc2_1a lc2_1b lc2_1c lc2_1d vdd 0 cmos_dmx14
xlc2_2 0 oc2 0 lc2_2a lc2_2b lc2_2c lc2_2d vdd 0 cmos_dmx14
xlc2_3 0 oc2 0 lc2_3a lc2_3b lc2_3c lc2_3d vdd 0 cmos_dmx14
xlc2_4 0 oc2 0 lc2_4a lc2_4b lc2_4c lc2_4d vdd 0 cmos_dmx14
xlc2_5 0 oc2 0 lc2_5a lc2_5b lc2_5c lc2_5d vdd 0 cmos_dmx14
xlc2_6 0 oc2 0 lc2_6a lc2_6b lc2_6c lc2_6d vdd 0 cmos_dmx14
xlc2_7 0 oc2 0 lc2_7a lc2_7b lc2_7c lc2_7d vdd 0 cmos_dmx14
xld1 od1 0 0 ld1a ld1b ld1c ld1d vdd 0 cmos_dmx14
xld2 od2 0 0 ld2a ld2b ld2c ld2d vdd 0 cmos_dmx14

.control
* tmax=5p: 16 points per 50 ps edge, for the 10-90 % and the delay figures
tran 1p 12.8n 0 5p
let vsup = mean(v(vdd))
let vmid = vsup/2
let v10 = 0.1*vsup
let v90 = 0.9*vsup
let ic1 = v(ckp1)-v(ckn1)
let ic2 = v(ckp2)-v(ckn2)
let id1 = v(dp1)-v(dn1)
let id2 = v(dp2)-v(dn2)
* clock delays: input falls at per/2 + k per, rises at k per (k >= 1); edges 5 and 6 lie after t_meas
meas tran dcf1 trig ic1 val=0 fall=5 targ v(oc1) val=$&vmid fall=5
meas tran dcr1 trig ic1 val=0 rise=5 targ v(oc1) val=$&vmid rise=5
meas tran dcf2 trig ic2 val=0 fall=5 targ v(oc2) val=$&vmid fall=5
meas tran dcr2 trig ic2 val=0 rise=5 targ v(oc2) val=$&vmid rise=5
* data delays: the lone one after five zeros (rise 1, fall 1) and the pair (rise 2, fall 2)
meas tran ddr1 trig id1 val=0 rise=1 targ v(od1) val=$&vmid rise=1
meas tran ddf1 trig id1 val=0 fall=1 targ v(od1) val=$&vmid fall=1
meas tran ddr1b trig id1 val=0 rise=2 targ v(od1) val=$&vmid rise=2
meas tran ddf1b trig id1 val=0 fall=2 targ v(od1) val=$&vmid fall=2
meas tran ddr2 trig id2 val=0 rise=1 targ v(od2) val=$&vmid rise=1
meas tran ddf2 trig id2 val=0 fall=1 targ v(od2) val=$&vmid fall=1
meas tran ddr2b trig id2 val=0 rise=2 targ v(od2) val=$&vmid rise=2
meas tran ddf2b trig id2 val=0 fall=2 targ v(od2) val=$&vmid fall=2
* duty: out rises at edges r5, r6 and falls at f6 in between (out high while inp > inn)
meas tran tr5_1 when v(oc1)=$&vmid rise=5
meas tran tf6_1 when v(oc1)=$&vmid fall=6
meas tran tr6_1 when v(oc1)=$&vmid rise=6
meas tran tr5_2 when v(oc2)=$&vmid rise=5
meas tran tf6_2 when v(oc2)=$&vmid fall=6
meas tran tr6_2 when v(oc2)=$&vmid rise=6
* 10-90 % edges
meas tran rise1 trig v(oc1) val=$&v10 rise=5 targ v(oc1) val=$&v90 rise=5
meas tran fall1 trig v(oc1) val=$&v90 fall=5 targ v(oc1) val=$&v10 fall=5
meas tran rise2 trig v(oc2) val=$&v10 rise=5 targ v(oc2) val=$&v90 rise=5
meas tran fall2 trig v(oc2) val=$&v90 fall=5 targ v(oc2) val=$&v10 fall=5
* currents: clock dut at L2 over four whole periods, data dut at L1 over all 16 bits
meas tran ivcc2 avg i(vcc_c2) from=3.2n to=6.4n
meas tran ivdd2 avg i(vdd_c2) from=3.2n to=6.4n
meas tran ivccd avg i(vcc_d1) from=0 to=12.8n
meas tran ivddd avg i(vdd_d1) from=0 to=12.8n
* device limits: base-collector forward bias of the input pairs (L1), VCE, comparator gate voltage
let vbc1 = max(v(ckp1)-v(xclk_l1.c1n), v(ckn1)-v(xclk_l1.c1p))
let vbc2 = max(v(dp1)-v(xdat_l1.c1n), v(dn1)-v(xdat_l1.c1p))
meas tran vbcm1 max vbc1 from=1n
meas tran vbcm2 max vbc2 from=1n
let vce_ef = v(vcc)-min(v(xclk_l2.e2p), v(xclk_l2.e2n))
let vce_pair = max(v(xclk_l1.c1p), v(xclk_l1.c1n))-v(xclk_l1.tail1)
* tail npn: its collector (tail1) sits one VBE below the higher input: highest with L1 in (VCE), lowest
*   with L2 in (base-collector bias, base at vbt)
let vce_tail = v(xclk_l1.tail1)-v(xclk_l1.etail)
let vbc_tail = v(vbt)-v(xclk_l2.tail1)
meas tran vcem1 max vce_ef from=1n
meas tran vcem2 max vce_pair from=1n
meas tran vcem3 max vce_tail from=1n
meas tran vbctm max vbc_tail from=1n
meas tran vgm1 max v(xclk_l1.lsp) from=1n
meas tran vgm2 max v(xclk_l1.lsn) from=1n
meas tran vgm3 max v(xdat_l1.lsp) from=1n

let dl_c1 = 1e12*max(dcf1, dcr1)
let dl_c2 = 1e12*max(dcf2, dcr2)
let dl_d1 = 1e12*max(max(ddr1, ddf1), max(ddr1b, ddf1b))
let dl_d2 = 1e12*max(max(ddr2, ddf2), max(ddr2b, ddf2b))
let dl = max(max(dl_c1, dl_c2), max(dl_d1, dl_d2))
let du1 = 100*(tf6_1-tr5_1)/(tr6_1-tr5_1)
let du2 = 100*(tf6_2-tr5_2)/(tr6_2-tr5_2)
let du = du1
if abs(du2-50) > abs(du1-50)
  let du = du2
end
let ri = 1e12*max(rise1, rise2)
let fa = 1e12*max(fall1, fall2)
let ivc = 1e3*ivcc2
let ivd = 1e3*ivdd2
let ivcd = 1e3*ivccd
let ivdd = 1e3*ivddd
let vbcm = 1e3*max(vbcm1, vbcm2)
let vcem = max(max(vcem1, vcem2), vcem3)
let vbctail = 1e3*vbctm
let vgm = max(max(vgm1, vgm2), vgm3)
echo "delay_ps = $&dl"
echo "delay_clk_l1_ps = $&dl_c1"
echo "delay_clk_l2_ps = $&dl_c2"
echo "delay_dat_l1_ps = $&dl_d1"
echo "delay_dat_l2_ps = $&dl_d2"
echo "duty_pct = $&du"
echo "duty_clk_l1_pct = $&du1"
echo "duty_clk_l2_pct = $&du2"
echo "rise_ps = $&ri"
echo "fall_ps = $&fa"
echo "ivcc_ma = $&ivc"
echo "ivdd_ma = $&ivd"
echo "ivcc_dat_ma = $&ivcd"
echo "ivdd_dat_ma = $&ivdd"
echo "vbc_fwd_max_mv = $&vbcm"
echo "vce_max_v = $&vcem"
echo "vce_tail_max_v = $&vcem3"
echo "vbc_tail_max_mv = $&vbctail"
echo "vgate_max_v = $&vgm"
.endc
.end
