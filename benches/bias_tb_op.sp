* bias_tb_op: operating point of the bias generator under the slice's full load
* Shows: the current of one CML tail unit and one CMOS DAC unit as the slice loads vbt and vbn, and the
*   bias block's own current. Run: signoff sim signoff/lavrel.toml bias_tb_op --corner typ
* Load: 1000 tail units (the slice's 100 mA of tails, collectors held at 0.8 V as in a CML stack) and
*   40 DAC units (drains at 0.5 V). iref: 100 uA from the bench, with 10 Mohm of source resistance.
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iiref vcc iref 100u
riref vcc iref 10meg
xbias iref vbt vbn vcc vdd 0 bias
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
let ivcc_bias_ma = (-i(vcc) - (-i(vcoll))*0 ) * 1e3
let ivdd_ma = -i(vdd)*1e3
print itail_ua idac_ua vbt_v vbn_v viref_v vce_ref_v vce_beta_v ivdd_ma
.endc
.end
