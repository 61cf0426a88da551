* ckbuf_tb_tran: the CML clock buffer at 5 GHz into its full fan-out load
* Shows: the clock buffer's delay, output edges, output swing per side and vcc current at 5 GHz.
*   Run: signoff sim signoff/lavrel.toml ckbuf_tb_tran --corner typ
* Stimulus: a bench pulse pair at L2 (high vcc - 0.85 V, low vcc - 1.10 V, 250 mV per side), 5 GHz,
*   25 ps ramps (0 to 100 %, 20 ps from 10 to 90 %), through 50 ohm per side (bench resistors).
* Load: the clock inputs of 8 slicers, 16 latch clock pairs of about 8 fF per side (spice/slicer.sp is
*   still a placeholder): 128 fF of cap_cmim per side to vss, plus 40 fF of wire per side (bench C).
* Bias: xbias from iref = 100 uA.
* Figures: delay_ps (input differential zero crossing at the pins to output differential zero crossing,
*   mean of rising and falling, over 4 periods), rise_ps and fall_ps (10-90 % of the settled differential
*   output), side_fall_ps (10-90 % of outp alone falling: the follower's slow edge), swing_mv (smaller
*   settled swing per side of outp and outn), ivcc_ma (mean over 4 periods, the buffer alone: its
*   own vcc source), vbc_max_v (largest base-collector bias, base minus collector, of the buffer's
*   signal path over the window: input pair, cascodes, followers, pull-down pair), vbc_tail_max_v (the
*   same, its tails), vce_max_v (largest VCE of any of its npn13G2), out_high_drop_v (vcc less the
*   highest outp: the L2 high level's distance below vcc).
.param tck=200p          ; 5 GHz
.param tr_ck=25p         ; 0 to 100 % ramp, 20 ps 10-90 %
.param vl2_hi=0.85       ; L2 high below vcc: one VBE
.param vl2_sw=0.25       ; L2 swing per side
.param cload_w=9.2u cload_l=9.2u ; 128 fF cmim per side, 16 latch clock inputs of 8 fF

vcc   vcc  0 {vcc}
vccd  vccd 0 {vcc}
vdd   vdd  0 {vdd}
iiref vcc iref 100u
riref vcc iref 10meg
xbias iref vbt vbn vcc vdd 0 vbp bias

vckp srcp 0 pulse({vcc-vl2_hi-vl2_sw} {vcc-vl2_hi} 0 {tr_ck} {tr_ck} {tck/2-tr_ck} {tck})
vckn srcn 0 pulse({vcc-vl2_hi} {vcc-vl2_hi-vl2_sw} 0 {tr_ck} {tr_ck} {tck/2-tr_ck} {tck})
rsp srcp inp 50
rsn srcn inn 50

xdut inp inn outp outn vbt vccd 0 ckbuf

xcl_p outp 0 cap_cmim w={cload_w} l={cload_l}
xcl_n outn 0 cap_cmim w={cload_w} l={cload_l}
cwire_p outp 0 40f
cwire_n outn 0 40f

* tmax 0.5 ps: edges of about 20 ps need points every 1 ps or less for 10-90 % to 0.5 ps
.tran 0.5p 2n 0 0.5p

.control
run
* measuring window: 4 periods, after 6 periods of start-up
let t0 = 1.2e-9
let t1 = 2.0e-9
let vdo = v(outp) - v(outn)
let vdi = v(inp) - v(inn)
meas tran vpmax MAX v(outp) from=$&t0 to=$&t1
meas tran vpmin MIN v(outp) from=$&t0 to=$&t1
meas tran vnmax MAX v(outn) from=$&t0 to=$&t1
meas tran vnmin MIN v(outn) from=$&t0 to=$&t1
meas tran vdmax MAX vdo from=$&t0 to=$&t1
meas tran vdmin MIN vdo from=$&t0 to=$&t1
meas tran ivcc AVG i(vccd) from=$&t0 to=$&t1
let swp = vpmax - vpmin
let swn = vnmax - vnmin
let swing_mv = 1000 * swp
if swn < swp
  let swing_mv = 1000 * swn
end
let v10 = vdmin + 0.1 * (vdmax - vdmin)
let v90 = vdmin + 0.9 * (vdmax - vdmin)
let vmid = 0.5 * (vdmax + vdmin)
let s10 = vpmin + 0.1 * (vpmax - vpmin)
let s90 = vpmin + 0.9 * (vpmax - vpmin)
* input crossings (at the pins) and output crossings, rising and falling, from t0
meas tran ti_r when vdi=0 rise=1 from=$&t0
meas tran ti_f when vdi=0 fall=1 from=$&t0
meas tran to_r when vdo=$&vmid rise=1 from=$&ti_r
meas tran to_f when vdo=$&vmid fall=1 from=$&ti_f
meas tran tr10 when vdo=$&v10 rise=1 from=$&t0
meas tran tr90 when vdo=$&v90 rise=1 from=$&tr10
meas tran tf90 when vdo=$&v90 fall=1 from=$&t0
meas tran tf10 when vdo=$&v10 fall=1 from=$&tf90
meas tran ts90 when v(outp)=$&s90 fall=1 from=$&t0
meas tran ts10 when v(outp)=$&s10 fall=1 from=$&ts90
let delay_ps = 0.5e12 * ((to_r - ti_r) + (to_f - ti_f))
let rise_ps = 1e12 * (tr90 - tr10)
let fall_ps = 1e12 * (tf10 - tf90)
let side_fall_ps = 1e12 * (ts10 - ts90)
let ivcc_ma = -1000 * ivcc
* device limits over the window, every npn13G2 of the buffer: base-collector bias (base minus
*   collector) and VCE, each the largest over its devices and over time
let bc_in = max(v(inp) - v(xdut.cas_n), v(inn) - v(xdut.cas_p))
let bc_cas = max(v(vccd) - v(xdut.amp_p), v(vccd) - v(xdut.amp_n))
let bc_ef = max(v(xdut.amp_p), v(xdut.amp_n)) - v(vccd)
let bc_pd = max(v(inn) - v(outp), v(inp) - v(outn))
let bc_tl = v(vbt) - min(min(v(xdut.tail), v(xdut.pd_tail)), min(v(xdut.st_p_t), v(xdut.st_n_t)))
let bc_sig = max(max(bc_in, bc_cas), max(bc_ef, bc_pd))
let ce_in = max(v(xdut.cas_n), v(xdut.cas_p)) - v(xdut.tail)
let ce_cas = max(v(xdut.amp_p) - v(xdut.cas_p), v(xdut.amp_n) - v(xdut.cas_n))
let ce_ef = v(vccd) - min(v(outp), v(outn))
let ce_pd = max(v(outp), v(outn)) - v(xdut.pd_tail)
let ce_st = max(v(xdut.st_p_t) - v(xdut.st_p_te), v(xdut.st_n_t) - v(xdut.st_n_te))
let ce_tl = max(v(xdut.tail) - v(xdut.tail_e), v(xdut.pd_tail) - v(xdut.pd_te))
let ce_all = max(max(max(ce_in, ce_cas), max(ce_ef, ce_pd)), max(ce_st, ce_tl))
meas tran vbc_max_v MAX bc_sig from=$&t0 to=$&t1
meas tran vce_max_v MAX ce_all from=$&t0 to=$&t1
meas tran vbc_tail_max_v MAX bc_tl from=$&t0 to=$&t1
meas tran vouthi MAX v(outp) from=$&t0 to=$&t1
let out_high_drop_v = v(vccd)[0] - vouthi
print delay_ps rise_ps fall_ps side_fall_ps swing_mv ivcc_ma vbc_max_v vce_max_v vbc_tail_max_v out_high_drop_v
.endc
.end
