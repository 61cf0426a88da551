* ctle_tb_ac: small-signal response of the CTLE at each boost setting, behind the term, into 9 slicers
* Shows: dc_gain_db (pads to outputs, differential, 10 MHz, boost 0), peak_db_b0..peak_db_b3 (gain at
*   5 GHz over the gain at 10 MHz, per boost code boost1 boost0 = 00, 01, 10, 11), f3db_ghz (boost 0,
*   where the gain first falls 3 dB below its 10 MHz value), fpeak_ghz_b3 (frequency of the highest gain
*   at boost 3), vcm_out_v (output common mode), vcm_drop_v (vcc less vcm_out_v), ivcc_ma (the CTLE's
*   own vcc current), and at the operating point vbc_in_v / vce_in_v (input pair: base-collector bias
*   with the outer level's +0.2 V per side added to the base and its -0.15 V to the collector, and VCE)
*   and vbc_tail_v (tail npn, emitter swing of -0.2 V added). A DC sweep of a second CTLE, fed straight
*   from a source (25 ohm a side, the line and the term in parallel), gives gain_comp_pct: how far the
*   differential output at +-0.4 V in falls short of the small-signal gain times 0.4 V (the outer PAM4
*   level from the 800 mVppd transmitter at DC).
*   Noise (.noise, per boost code): noise_out_mv_b<k>, the rms differential noise at the CTLE outputs
*   from 1 MHz to 100 GHz (CTLE, term, bias, slicer loads and the source's 50 ohm a side all noisy), and
*   noise_above_10g_pct_b<k>, the share of that noise power above 10 GHz: the output pole's limit on the
*   noise bandwidth (the CTLE's gain peaks at 5 GHz).
* Run: signoff sim signoff/lavrel.toml ctle_tb_ac --corner typ
* Source: the bench transmitter's 50 ohm per side and 100 nF coupling capacitors (AC only here).
* Load: the nine real slicers (spice/slicer.sp), clocks held static at level L2 through 50 ohm: the five
*   even slicers tracking (ckn high), the four odd ones holding, as half a clock period has them; their
*   threshold nodes carry no tdac (its cascode adds a few fF there, not at the CTLE).
* Bias: spice/bias.sp from iref = 100 uA.
vcc vcc 0 {vcc}
vccc vcc_ctle 0 {vcc}
vdd vdd 0 {vdd}
iiref vcc iref 100u
xbias iref vbt vbn vcc vdd 0 vbp bias
vboost0 boost0 0 0
vboost1 boost1 0 0
* transmitter side: AC source, 50 ohm per side, 100 nF coupling
vsrc_p src_p 0 dc 0 ac 0.5
vsrc_n src_n 0 dc 0 ac -0.5
rsrc_p src_p txp 50
rsrc_n src_n txn 50
ccpl_p txp padp 100n
ccpl_n txn padn 100n
xterm padp padn vcc 0 term
xctle padp padn outp outn boost0 boost1 vbt vcc_ctle vdd 0 ctle
* the nine slicers as the load; static clocks at the slicer clock level (high vcc - 0.96 V, the top's
*   5 GHz ckbufs at ls=1, benches/slicer_threshold.py CK_HI_BELOW; low 0.25 V below)
vckh ckh_src 0 {vcc-0.96}
vckl ckl_src 0 {vcc-1.21}
rckh ckh_src ckh 50
rckl ckl_src ckl 50
xs_e0 outp outn ckl ckh oe0p oe0n te0p te0n vbt vcc 0 slicer
xs_e1 outp outn ckl ckh oe1p oe1n te1p te1n vbt vcc 0 slicer
xs_e2 outp outn ckl ckh oe2p oe2n te2p te2n vbt vcc 0 slicer
xs_ee outp outn ckl ckh oeep oeen teep teen vbt vcc 0 slicer
xs_er outp outn ckl ckh oerp oern terp tern vbt vcc 0 slicer
xs_o0 outp outn ckh ckl oo0p oo0n to0p to0n vbt vcc 0 slicer
xs_o1 outp outn ckh ckl oo1p oo1n to1p to1n vbt vcc 0 slicer
xs_o2 outp outn ckh ckl oo2p oo2n to2p to2n vbt vcc 0 slicer
xs_oe outp outn ckh ckl ooep ooen toep toen vbt vcc 0 slicer
* second CTLE for the DC transfer: 25 ohm a side, about the common mode of the term (0.793 vcc:
*   term_tb_ac's vcm_v at typical, 1.98 V);
*   the n side mirrors the swept p side (an ideal B source: bench only)
vdcp dcsp 0 {0.793*vcc}
bdcn dcsn 0 v = {2*0.793*vcc} - v(dcsp)
rdcp dcsp dinp 25
rdcn dcsn dinn 25
vdummy0 dboost0 0 0
xctle_dc dinp dinn doutp doutn dboost0 dboost0 vbt vcc vdd 0 ctle
cw_dcp doutp 0 100f
cw_dcn doutn 0 100f
.control
op
let vcm_out_v = (v(outp) + v(outn))/2
let vcm_drop_v = v(vcc) - vcm_out_v
let ivcc_ma = -i(vccc)*1e3
let vbc_in_v = v(padp) + 0.2 - (v(outn) - 0.15)
let vce_in_v = v(outn) - v(xctle.emit_p)
let vbc_tail_v = v(vbt) - (v(xctle.emit_p) - 0.2)
let vcm_in_v = v(padp)
print vcm_out_v vcm_drop_v ivcc_ma vbc_in_v vce_in_v vbc_tail_v vcm_in_v
* supplies as control variables (a later plot has no operating point to read them from)
let vdd_v = v(vdd)
let vcm_src_v = 0.793*v(vcc)
set vdd_s = $&vdd_v
let dclo = vcm_src_v - 0.2
let dchi = vcm_src_v + 0.2
set dclo_s = $&dclo
set dchi_s = $&dchi
* boost 0: DC gain, bandwidth
ac lin 1 10meg 10meg
let dc_gain_db = db((v(outp)-v(outn))/(v(padp)-v(padn)))
let g3lim = dc_gain_db - 3
set g3lim_s = $&g3lim
print dc_gain_db
ac dec 100 100meg 200g
let g = db((v(outp)-v(outn))/(v(padp)-v(padn)))
meas ac f3db_hz when g=$g3lim_s fall=1
let f3db_ghz = f3db_hz/1e9
print f3db_ghz
* peaking per boost code (exact 10 MHz and 5 GHz points)
foreach code 0 1 2 3
  if $code = 0
    alter vboost0 dc = 0
    alter vboost1 dc = 0
  end
  if $code = 1
    alter vboost0 dc = $vdd_s
    alter vboost1 dc = 0
  end
  if $code = 2
    alter vboost0 dc = 0
    alter vboost1 dc = $vdd_s
  end
  if $code = 3
    alter vboost0 dc = $vdd_s
    alter vboost1 dc = $vdd_s
  end
  ac lin 1 10meg 10meg
  let glo = db((v(outp)-v(outn))/(v(padp)-v(padn)))
  set glo_db = $&glo
  ac lin 1 5g 5g
  let ghi = db((v(outp)-v(outn))/(v(padp)-v(padn)))
  let peak_db_b{$code} = ghi - $glo_db
  print peak_db_b{$code}
end
ac dec 100 100meg 40g
let g3 = db((v(outp)-v(outn))/(v(padp)-v(padn)))
meas ac fpeak_hz max_at g3
let fpeak_ghz_b3 = fpeak_hz/1e9
print fpeak_ghz_b3
* noise at the outputs per boost code (the boost pins set as above)
foreach code 0 1 2 3
  if $code = 0
    alter vboost0 dc = 0
    alter vboost1 dc = 0
  end
  if $code = 1
    alter vboost0 dc = $vdd_s
    alter vboost1 dc = 0
  end
  if $code = 2
    alter vboost0 dc = 0
    alter vboost1 dc = $vdd_s
  end
  if $code = 3
    alter vboost0 dc = $vdd_s
    alter vboost1 dc = $vdd_s
  end
  noise v(outp,outn) vsrc_p dec 50 1meg 10g
  let n10 = onoise_total
  set n10_s = $&n10
  noise v(outp,outn) vsrc_p dec 50 1meg 100g
  let noise_out_mv_b{$code} = onoise_total*1e3
  let noise_above_10g_pct_b{$code} = 100*(1 - ($n10_s/onoise_total)^2)
  print noise_out_mv_b{$code} noise_above_10g_pct_b{$code}
end
* DC transfer of the second CTLE: +-0.4 V differential against the small-signal gain
dc vdcp $dclo_s $dchi_s 0.005
let vin = v(dinp) - v(dinn)
let vout = v(doutp) - v(doutn)
let ss = deriv(vout)/deriv(vin)
let npt = length(vin)
let imid = floor(npt/2)
let gain_ss_vv = ss[imid]
let gain_comp_pct = 100*(1 - (vout[npt-1] - vout[0])/(gain_ss_vv*(vin[npt-1] - vin[0])))
print gain_ss_vv gain_comp_pct
.endc
.end
