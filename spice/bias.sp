* bias: bias generator of the Lavrel receive slice
* Topology: iref (100 uA from the bench, into the pin) runs through rcol into the reference unit qref
*   (npn13G2 Nx=1 with the tail unit's emitter resistor rref); the beta helper qbeta, base at the pin,
*   drives vbt, the base line of every CML tail in the slice, and is kept on by ten more tail units
*   (qpull, rpull). A kick-start qsu (base at the collector of one tail unit, qsut, loaded by rsu from
*   vcc) lifts the pin to about vcc - VBE while vbt is still down, and is reverse biased once that unit
*   sinks its 100 uA. vbn: twenty tail units qvbn (from vbt) sink 2 mA from the sg13_lv_pmos diode mpd on
*   vdd; the mirror mpm gives twice that to the sg13_lv_nmos diode mnd, eighty CMOS DAC units in
*   parallel, whose gate is vbn (the tdacs and the cml2cmos tails); a start booster (a sense pair, an
*   inverter and a pmos from vdd) charges vbn until it is within some 3.5 % of its value. vbp, the gate
*   line of the two pidacs, is a diode of four DAC units fed from vcc through rvbp: it needs no vbt, so
*   it is up as soon as the supplies are, before any CML tail conducts.
* Ports: iref vbt vbn vcc vdd vss vbp (the project's block list, plus vbp at the end: the pidacs' own
*   bias line; see below why it does not come from vbt)
* Must give: vbt such that each tail unit (npn13G2 Nx=1 with rppd w=1u l=4u b=0 to vss) sinks 100 uA,
*   and vbn such that each sg13_lv_nmos w=2u l=0.5u sinks 50 uA, with the whole slice's base current
*   (about 0.2 mA) on vbt; see the project's interface page. No device beyond 1.6 V VCE or 1.32 V (MOS).
*   vbp: each DAC unit on it sinks about 50 uA at typical; as a resistor reference it follows vcc, the
*   rppd spread and the nmos threshold (about -20 % to +20 % over the corners). The PI's phase is set by
*   the ratio of its weights, not by their scale; the limiting buffer takes up the amplitude.
*   Why vbp does not come from vbt: with the PI DACs on vbn, the PI had no tail current for some 10 ns
*   after the CML tails were up, so every slicer and divider saw a clock of zero; whole-lane transients
*   then stopped ('timestep too small') and could start only with the PI biased first (docs/failures.md).
*   Start: with the lane's loads (about 1300 tail bases on vbt, some 60 pF of DAC gates on vbn: the tdac
*   units of ten 1u/0.5u devices), all three lines settle within a few nanoseconds of the supplies' ramp
*   (bias_tb_start prints the times at each corner: vbn within 1 % 4.9 / 7.2 / 5.7 / 3.7 ns after the ramp
*   at typ / slow / slow_cold / fast, schematic, this landing; without the booster 13.0 ns at typ and 14.2
*   at slow_cold; with the tdac units of five 0.5u/0.5u and about 16 pF, before, 4.6 / 6.0 / 6.4 / 2.7 ns).
*   vbn start booster (xmpbs, xmnbs, the inverter xmpbi/xmnbi, xmpbo): while vbn is more than some 3.5 %
*   below its value, mpbo adds some 3 mA from vdd to the mirror's 4 mA; then it is off (its gate at vdd),
*   and it draws only the sense branch's 40 uA from vdd. An earlier cut took about 40 ns for vbt (100 uA slewing a 2 pF pin) and some 200 ns for vbn
*   (50 uA into 18 pF, behind a pmos diode that 100 uA slewed), which the whole slice waited for.
* Proven by: benches/bias_tb_op.sp (operating point), benches/bias_tb_step.sp (loop stability),
*   benches/bias_tb_start.sp (start from the supplies' ramp)
.subckt bias iref vbt vbn vcc vdd vss vbp
.param re_w=1u re_l=4u    ; tail unit's emitter resistor, about 1.1 kohm: 0.11 V at 100 uA, for headroom
.param rcol_l=18u         ; about 5 kohm in qref's collector: drops 0.5 V at 100 uA, so qref's VCE stays near 1.1 V
.param rbc_w=2u rbc_l=3.6u ; about 500 ohm in qbeta's collector: keeps its VCE near 1.0 V at 1.2 mA (vce_max 1.6 V)
.param m_pull=10          ; qpull: ten tail units, 1 mA, so qbeta's 1/gm (about 22 ohm) puts the vbt pole
*                           (some 17 pF of tail bases and decoupling) near 430 MHz, not 110 MHz as at 0.1 mA
.param cdec_w=36u cdec_l=36u ; 2 pF cmim on vbt and on vbn: holds the bias lines against clock coupling
.param ccomp_w=18u ccomp_l=18u ; 0.5 pF cmim on iref, the loop's dominant pole. The loop qref -> iref -> qbeta
*                      -> vbt -> qref has two poles: iref (high impedance, some 20 fF alone) and vbt (qbeta's
*                      1/gm into 2 pF plus the bases of every tail, some 15 pF in the lane). Without this cap
*                      the loop crossed unity near 6 GHz and rang. qref's gm (degenerated, about 0.7 mS) into
*                      0.5 pF puts unity near 220 MHz, half the vbt pole's 430 MHz (qpull at 1 mA): about 60
*                      degrees of margin. The earlier 2 pF (with qpull at 0.1 mA) made 100 uA slew the pin for
*                      about 40 ns at start.
.param m_qvbn=20         ; qvbn: twenty tail units, 2 mA into the pmos diode, so that the diode's node pd (the
*                      gates of mpd and mpm, some 8 pF) slews in about 2 ns
.param m_pd=40           ; mpd: forty pmos units at 50 uA each
.param m_vbn=80          ; mnd: eighty DAC units in parallel at 4 mA (mpm: eighty pmos units), so that vbn,
*                      loaded by some 16 pF of DAC gates and cvbn (the tdac units of five devices, before),
*                      slewed in under 3 ns (4 mA into 19 pF, 0.56 V) once vbt was up; with the ten-device
*                      units' some 60 pF the start booster below adds its current. vbn sits at 1/80 of the
*                      impedance of a single unit against the
*                      cml2cmos tails' disturbances; with mpd it costs 6 mA from vdd (7.2 mW, 0.36 pJ/bit).
*                      At half these counts (2 mA into vbn) vbn stood 0.6 % low at 7 ns and 0.2 % low only
*                      after 10 ns (bias_tb_start, typ, schematic; a scratch copy that wrote vbn), while the
*                      lane's first compared symbols reached the slicers near 6.3 ns (9.5 ns since the lane
*                      compares one word later, benches/lane.py T_VALID): the lane at typ read three
*                      +-1 symbols there as outer ones (its outer thresholds, which scale with the DAC unit's
*                      current, stood low). With these counts vbn is within 0.2 % from 6.3 ns (same copy).
*                      Less current costs start time (bias_tb_start's deck at typ, scratch copies with
*                      waveforms, commit 0a97997, schematic): a 1:4 pmos mirror (m_qvbn 10, m_pd 20, mpm and
*                      mnd as here; 0.98 mA less of vdd, bias_tb_op's deck) put vbn within 1 % at 5.49 ns,
*                      not 4.65 (7.20 ns, not 6.45, at slow_cold); a generator of the product's size (m_qvbn 2, m_pd 4, m_vbn 8: 0.59 mA of vdd
*                      in place of 5.87) at 26.3 ns. The reference branch (qvbn into mpd) is not idle
*                      current: it slews pd, the gates of mpd and mpm (Design failures, "Energy: bias vbn").
.param wp_u=10u lp=0.5u ; pmos unit, 50 uA each in mpd and in mpm, so the ratio is a count (m), not a width. Wide, for a small VSG: the diode's drain is
*                      qvbn's collector, which must stay well above vss. At 4u (diode) and 2u (mirror),
*                      VSG was about 0.92 V at typ: qvbn saturated at every corner (VCE 0.06 V at slow,
*                      bench bias_tb_op) and the DAC unit sank 43 uA at slow instead of 50. Now (same
*                      bench) qvbn's VCE is 0.36 V or more and the DAC unit sinks 46.9 to 50.4 uA; its
*                      base-collector bias is 0.48 V at slow_cold (0.33 V at slow), a bias device only.
.param wbs=8u          ; booster sense pull-up: 0.8 of a pmos unit (about 40 uA) against mnbs, one DAC unit
*                      on vbn, so that sb falls once vbn is within some 3.5 % of its value (one unit sinks
*                      40 uA some 21 mV below vbn's value) and rises again should vbn sag below it while the
*                      tdac units' stacks fill (a dip to 94 % after the boost with a trip at 90 %, scratch
*                      copy of bias_tb_start at slow_cold); the trip sits under the value at every corner,
*                      so the booster is off once vbn has settled (vbn_final_v as without it, bias_tb_start)
.param m_bo=8          ; booster: eight pmos units from vdd, some 3 mA at full gate drive; more overshot
*                      (twelve: 104 % at slow_cold) and fewer slowed the start
.param wbi_p=8u wbi_n=4u lbi=0.13u ; booster inverter: drives mpbo's some 0.5 pF of gate in about 0.2 ns
.param wdac=2u ldac=0.5u  ; the CMOS DAC unit, as the interface page (ln is a function name in ngspice)
.param m_vbp=4          ; vbp diode: four DAC units, 0.2 mA: its gm (about 1.5 mS) into the pidacs' some 2 pF
*                      of gates and cvbp settles vbp within about 2 ns of the supplies
.param rvbp_w=1u rvbp_l=37.5u ; about 9.7 kohm from vcc: (2.5 V - 0.56 V) / 9.7 kohm = 0.2 mA at typical
.param cvbp_w=18u cvbp_l=18u  ; 0.5 pF cmim on vbp: holds it against the pidacs' switching
.param rsu_w=0.5u rsu_l=23u ; kick-start load, about 12 kohm: its tail unit's 100 uA drops about 1.2 V, so
*                      qsu's base sits 0.2 to 0.4 V below the pin at every corner (off); with vbt down the base
*                      is at vcc and qsu charges the pin at once. qsut's VCE is 1.2 V (typ) to 1.45 V (fast).

* reference unit and its beta helper
xrcol   iref ref_c vss rppd w=1u l={rcol_l} b=0
xqref   ref_c vbt ref_e vss npn13G2 Nx=1
xrref   ref_e vss vss rppd w={re_w} l={re_l} b=0
xqbeta  beta_c iref vbt vss npn13G2 Nx=1
xrbc    vcc beta_c vss rppd w={rbc_w} l={rbc_l} b=0
xqpull  vbt vbt pull_e vss npn13G2 Nx=1 m={m_pull}
xrpull  pull_e vss vss rppd w={re_w} l={re_l} b=0 m={m_pull}
xcvbt   vbt vss cap_cmim w={cdec_w} l={cdec_l}
xcomp   iref vss cap_cmim w={ccomp_w} l={ccomp_l}

* kick-start: on while vbt is down, reverse biased once qsut sinks its unit current
xrsu    vcc su_c vss rppd w={rsu_w} l={rsu_l} b=0
xqsut   su_c vbt su_e vss npn13G2 Nx=1
xrsut   su_e vss vss rppd w={re_w} l={re_l} b=0
xqsu    vcc su_c iref vss npn13G2 Nx=1

* vbn: 1 mA of tail units into a pmos diode, mirrored twice into forty nmos DAC units
xqvbn   pd vbt vbn_e vss npn13G2 Nx=1 m={m_qvbn}
xrvbn   vbn_e vss vss rppd w={re_w} l={re_l} b=0 m={m_qvbn}
xmpd    pd pd vdd vdd sg13_lv_pmos w={wp_u} l={lp} ng=1 m={m_pd}
xmpm    vbn pd vdd vdd sg13_lv_pmos w={wp_u} l={lp} ng=1 m={m_vbn}
xmnd    vbn vbn vss vss sg13_lv_nmos w={wdac} l={ldac} ng=1 m={m_vbn}
xcvbn   vbn vss cap_cmim w={cdec_w} l={cdec_l}
* vbn start booster: sb is pulled up by one pmos unit once pd is up and pulled down by mnbs once vbn
* nears its value; while sb is high the inverter turns mpbo on, which charges vbn from vdd
xmpbs   sb pd vdd vdd sg13_lv_pmos w={wbs} l={lp} ng=1 m=1
xmnbs   sb vbn vss vss sg13_lv_nmos w={wdac} l={ldac} ng=1 m=1
xmpbi   sbn sb vdd vdd sg13_lv_pmos w={wbi_p} l={lbi} ng=1
xmnbi   sbn sb vss vss sg13_lv_nmos w={wbi_n} l={lbi} ng=1
xmpbo   vbn sbn vdd vdd sg13_lv_pmos w={wp_u} l={lp} ng=1 m={m_bo}

* vbp: a resistor reference from vcc into four DAC units, for the pidacs
xrvbp   vcc vbp vss rppd w={rvbp_w} l={rvbp_l} b=0
xmndp   vbp vbp vss vss sg13_lv_nmos w={wdac} l={ldac} ng=1 m={m_vbp}
xcvbp   vbp vss cap_cmim w={cvbp_w} l={cvbp_l}
.ends bias
