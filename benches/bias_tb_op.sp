* bias_tb_op: operating point of the bias generator under the slice's full load
* Shows: the current of one CML tail unit and one CMOS DAC unit as the slice loads vbt and vbn, and the
*   bias block's own current. Run: signoff sim signoff/lavrel.toml bias_tb_op --corner typ
* Figures: itail_ua, idac_ua (one tail unit, one DAC unit), vbt_v, vbn_v, viref_v, vce_ref_v, vce_beta_v,
*   vce_vbn_v (VCE of the reference, beta helper and vbn unit), vbc_ref_v, vbc_beta_v, vbc_vbn_v (their
*   base-collector bias, base minus collector), ivdd_ma (the bias block's own vdd current: the pmos
*   diode of the vbn branch and its half-size mirror).
* Load: 1000 tail units (the slice's 100 mA of tails, collectors held at 0.8 V as in a CML stack) and
*   40 DAC units (drains at 0.5 V). iref: 100 uA from the bench, with 10 Mohm of source resistance.
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iiref vcc iref 100u
riref vcc iref 10meg
xbias iref vbt vbn vcc vdd 0 vbp bias
vcoll coll 0 0.8
xqtail coll vbt tail_e 0 npn13G2 Nx=1 m=1000
xrtail tail_e 0 0 rppd w=1u l=4u b=0 m=1000
vdrn drn 0 0.5
xmdac drn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=40
.control
op
let itail_ua = -i(vcoll)/1000*1e6
let idac_ua = -i(vdrn)/40*1e6
let vbt_v = v(vbt)
let vbn_v = v(vbn)
let viref_v = v(iref)
let vce_ref_v = v(xbias.ref_c) - v(xbias.ref_e)
let vce_beta_v = v(xbias.beta_c) - v(vbt)
let ivdd_ma = -i(vdd)*1e3
* base-collector bias (base minus collector) of the bias npn13G2 (qpull is a diode, 0 V) and VCE of qvbn
let vbc_ref_v = v(vbt) - v(xbias.ref_c)
let vbc_beta_v = v(iref) - v(xbias.beta_c)
let vbc_vbn_v = v(vbt) - v(xbias.pd)
let vce_vbn_v = v(xbias.pd) - v(xbias.vbn_e)
print itail_ua idac_ua vbt_v vbn_v viref_v vce_ref_v vce_beta_v ivdd_ma vbc_ref_v vbc_beta_v vbc_vbn_v vce_vbn_v
.endc
.end
