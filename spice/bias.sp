* bias: bias generator of the Lavrel receive slice
* Topology: iref (100 uA from the bench, into the pin) runs through rcol into the reference unit qref
*   (npn13G2 Nx=1 with the tail unit's emitter resistor rref); the beta helper qbeta, base at the pin,
*   drives vbt, the base line of every CML tail in the slice, and is kept on by one more tail unit
*   (qpull, rpull). vbn: a tail unit qvbn (from vbt) sinks 100 uA from the sg13_lv_pmos diode mpd on vdd;
*   the half-size mirror mpm gives 50 uA to the sg13_lv_nmos diode mnd, the CMOS DAC unit, whose gate is vbn.
* Ports: iref vbt vbn vcc vdd vss (as the project's block list)
* Must give: vbt such that each tail unit (npn13G2 Nx=1 with rppd w=1u l=4u b=0 to vss) sinks 100 uA,
*   and vbn such that each sg13_lv_nmos w=2u l=0.5u sinks 50 uA, with the whole slice's base current
*   (about 0.2 mA) on vbt; see the project's interface page. No device beyond 1.6 V VCE or 1.32 V (MOS).
* Proven by: benches/bias_tb_op.sp (operating point), benches/bias_tb_step.sp (loop stability)
.subckt bias iref vbt vbn vcc vdd vss
.param re_w=1u re_l=4u    ; tail unit's emitter resistor, about 1.1 kohm: 0.11 V at 100 uA, for headroom
.param rcol_l=18u         ; about 5 kohm in qref's collector: drops 0.5 V at 100 uA, so qref's VCE stays near 1.1 V
.param rbc_l=7u           ; about 1.9 kohm in qbeta's collector: keeps its VCE near 1.1 V at 0.3 mA (vce_max 1.6 V)
.param cdec_w=36u cdec_l=36u ; 2 pF cmim on vbt and on vbn: holds the bias lines against clock coupling
.param ccomp_w=36u ccomp_l=36u ; 2 pF cmim on iref, the loop's dominant pole. The loop qref -> iref -> qbeta
*                      -> vbt -> qref has two poles: iref (high impedance, some 20 fF alone) and vbt (qbeta's
*                      1/gm of about 90 ohm into 2 pF plus the bases of every tail, some 15 pF in the lane,
*                      near 110 MHz). Without this cap the loop crossed unity near 6 GHz and rang:
*                      vbt still swung 17 mV peak to peak 1.5 to 3 ns after a 10 % step of iref (a step bench of
*                      bias with 1000 tail units, typ). With it (gm of qref degenerated, about 0.7 mS, into
*                      2 pF: unity near 60 MHz) the same step settles to 1 mV in 7.7 ns with no overshoot
*                      (bench bias_tb_step, typ).
.param wp_u=10u lp=0.5u ; pmos unit: the diode mpd is two units (100 uA), its mirror mpm one (50 uA), so
*                      the ratio is a count (m), not a width. Wide, for a small VSG: the diode's drain is
*                      qvbn's collector, which must stay well above vss. At 4u (diode) and 2u (mirror),
*                      VSG was about 0.92 V at typ: qvbn saturated at every corner (VCE 0.06 V at slow,
*                      bench bias_tb_op) and the DAC unit sank 43 uA at slow instead of 50. Now (same
*                      bench) qvbn's VCE is 0.36 V or more and the DAC unit sinks 46.9 to 50.4 uA; its
*                      base-collector bias is 0.48 V at slow_cold (0.33 V at slow), a bias device only.
.param wdac=2u ldac=0.5u  ; the CMOS DAC unit, as the interface page (ln is a function name in ngspice)

* reference unit and its beta helper
xrcol   iref ref_c vss rppd w=1u l={rcol_l} b=0
xqref   ref_c vbt ref_e vss npn13G2 Nx=1
xrref   ref_e vss vss rppd w={re_w} l={re_l} b=0
xqbeta  beta_c iref vbt vss npn13G2 Nx=1
xrbc    vcc beta_c vss rppd w=1u l={rbc_l} b=0
xqpull  vbt vbt pull_e vss npn13G2 Nx=1
xrpull  pull_e vss vss rppd w={re_w} l={re_l} b=0
xcvbt   vbt vss cap_cmim w={cdec_w} l={cdec_l}
xcomp   iref vss cap_cmim w={ccomp_w} l={ccomp_l}

* vbn: 100 uA tail unit into a pmos diode, half mirrored into the nmos DAC unit
xqvbn   pd vbt vbn_e vss npn13G2 Nx=1
xrvbn   vbn_e vss vss rppd w={re_w} l={re_l} b=0
xmpd    pd pd vdd vdd sg13_lv_pmos w={wp_u} l={lp} ng=1 m=2
xmpm    vbn pd vdd vdd sg13_lv_pmos w={wp_u} l={lp} ng=1 m=1
xmnd    vbn vbn vss vss sg13_lv_nmos w={wdac} l={ldac} ng=1
xcvbn   vbn vss cap_cmim w={cdec_w} l={cdec_l}
.ends bias
