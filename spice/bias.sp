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
* Proven by: benches/bias_tb_op.sp
.subckt bias iref vbt vbn vcc vdd vss
.param re_w=1u re_l=4u    ; tail unit's emitter resistor, about 1.1 kohm: 0.11 V at 100 uA, for headroom
.param rcol_l=18u         ; about 5 kohm in qref's collector: drops 0.5 V at 100 uA, so qref's VCE stays near 1.1 V
.param rbc_l=7u           ; about 1.9 kohm in qbeta's collector: keeps its VCE near 1.1 V at 0.3 mA (vce_max 1.6 V)
.param cdec_w=36u cdec_l=36u ; 2 pF cmim on vbt and on vbn: holds the bias lines against clock coupling
.param wp_d=4u wp_m=2u lp=0.5u ; pmos diode (100 uA) and its half-size mirror (50 uA)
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

* vbn: 100 uA tail unit into a pmos diode, half mirrored into the nmos DAC unit
xqvbn   pd vbt vbn_e vss npn13G2 Nx=1
xrvbn   vbn_e vss vss rppd w={re_w} l={re_l} b=0
xmpd    pd pd vdd vdd sg13_lv_pmos w={wp_d} l={lp} ng=1
xmpm    vbn pd vdd vdd sg13_lv_pmos w={wp_m} l={lp} ng=1
xmnd    vbn vbn vss vss sg13_lv_nmos w={wdac} l={ldac} ng=1
xcvbn   vbn vss cap_cmim w={cdec_w} l={cdec_l}
.ends bias
