* pi: phase interpolator with its limiting buffer (the drawn cell) of the Lavrel receive slice
* Topology: I and Q inputs each through an rppd differential attenuator (series rs per side, shunt rsh
*   between the sides) so that the four npn13G2 pairs work near their linear range; I normal pair (tail
*   tip), I crossed pair (tin), Q normal (tqp), Q crossed (tqn), all collectors summed through one
*   npn13G2 cascode per side (base at vcc) into one pair of rppd loads with a cmim across them (the sum
*   node pole keeps the summed waveform near-sinusoidal). Each tail also has a keep-alive npn13G2
*   (base at vbt, long rppd emitter resistor, about 25 uA): a pair whose weight is zero stays biased,
*   so no tail node floats while codes change; the four are equal, so their differential output
*   cancels (normal against crossed pair). Limiting buffer: two CML stages (lb1, lb2,
*   rppd loads, tails from vbt) and an emitter follower per side to level L2.
* Ports: ckip ckin ckqp ckqn outp outn tip tin tqp tqn vbt vcc vss  (as the project's block list)
* Must give: outp/outn at L2 (vcc - VBE high, 250 mV per side swing), whose phase lags I by
*   code x 5.625 deg when pidac sinks the table's weights from tip/tin/tqp/tqn (tip adds +I, tin -I,
*   tqp +Q, tqn -Q to outp - outn); drives the inputs of up to two ckbufs.
*   Inputs: I/Q at common mode 1.7 V; input impedance about 450 ohm differential (rs + rsh + rs) per
*   pair of pins. Tail nodes tip..tqn sit at the input common mode less one VBE (0.75 to 0.8 V).
* Proven by: benches/pi_tb_phase.py (bench pi: phase of all 64 codes of the table, with pidac and ckbuf)
* Drawn by: layout/pi_layout.py (kit PCells; DRC, LVS and the extracted netlist: signoff/pi.toml). Each
*   device here is one drawn device: a tail of m units is one npn13G2 of m emitters over one resistor m
*   units wide; the wiring's capacitance comes from the extraction, so no wire load is estimated here.
* Resistor sizes use the simulated rppd value R = (257 ohm/um * l + 70 ohm um) / w (typical corner).
* Measured (bench pi in run 21, the .ci/run of commit 5a92e1a: the extracted layout, the half LSB pidac,
*   the PI loaded by one ckbuf as xckb_de (m_pd 13, ls=1), I and Q sines of 150 mV peak per side about
*   1.7 V, each side behind 50 ohm; typ / slow / slow_cold / fast): INL 1.39 / 2.03 / 1.36 / 0.70 deg,
*   smallest step 4.94 / 4.71 / 5.01 / 5.23 deg, swing per side at least 251 / 260 / 275 / 232 mV, PI delay
*   at code 0 39.5 / 50.7 / 44.7 / 31.5 ps, vcc 3.134 / 2.872 / 2.825 / 3.443 mA (mean over codes), largest
*   VBC of the signal path 0.349 / 0.290 / 0.292 / 0.412 V, VCE 1.33 / 1.25 / 1.15 / 1.45 V.
.subckt pi ckip ckin ckqp ckqn outp outn tip tin tqp tqn vbt vcc vss
.param rs_w=4u rs_l=2.45u     ; series attenuator arm, 175 ohm per side
.param rsh_w=4u rsh_l=1.28u   ; shunt arm, 100 ohm between the sides: with the bench's 50 ohm per side,
+                             ; 100/(100+2*(50+175)) = 0.18, so 300 mV at the source gives 55 mV at the
+                             ; bases, about 1.1 x 2VT: the pairs stay near-linear and every code's weight
+                             ; counts in proportion. Bench pi drives these sines only: a square drive
+                             ; with fast edges gives a larger INL than the figures above
.param nx_pair=2              ; core pairs: up to 0.83 mA (63 LSB) in one pair, 0.4 mA per emitter
.param nx_cas=2               ; cascodes: hold the pair VCE near 0.9 V (without them VCE reaches 1.77 V
+                             ; at the fast corner) and show one collector, not four, to the sum node
.param rl_w=2.3u rl_l=2.84u   ; sum node loads, 348 ohm: with the half LSB pidac (0.8 to 1.15 mA in all)
+                             ; 140 to 200 mV differential amplitude, 0.87 of the 200 ohm first cut's at
+                             ; twice the current; not 400 ohm: the keep-alive current, not halved, then
+                             ; drops twice as much and the cascodes' VBC rose from 0.43 to 0.47 V at fast
+                             ; (bench pi); the same length as the first cut (same drawn rows), narrower
.param csum_w=3.2u csum_l=3.2u ; 15 fF across the sum node (counts twice differentially), half the 30 fF
+                             ; of the 200 ohm first cut: with 348 ohm loads and the cascode, rppd and lb1
+                             ; loading the sum pole sits lower than the first cut's 8 GHz (estimated, not
+                             ; simulated: near 6.5 GHz); bench pi's PI delay at code 0 rose 2.1 ps at typ
.param rka_w=0.5u rka_l=9.85u ; keep-alive emitter resistor, 5.2 kohm: (vbt - VBE at 25 uA) / 5.2 kohm,
+                             ; about 25 uA per tail, 3 % of the full-scale weight; 0.1 mA in all;
+                             ; 0.5 um wide (Rppd.a) so that it lies in one row under its keep-alive npn
.param nx_lb=1                ; limiting buffer pairs
.param m_lb1=6                ; lb1 tail, 6 x 100 uA tail units, drawn as one npn13G2 of 6 emitters over
+                             ; one emitter resistor 6 units wide (the same current density as 6 units)
.param rlb1_w=2u rlb1_l=2.84u ; lb1 loads, 400 ohm: 0.6 mA x 400 ohm = 240 mV per side, L1
.param rdlb1_w=2u rdlb1_l=2.3u ; lb1 tail drop, 330 ohm: 0.2 V, keeps the tail's VCE below 1.6 V at fast
.param m_lb2=8                ; lb2 tail, 8 x 100 uA tail units, drawn as for lb1 (8 emitters)
.param rlb2_w=2u rlb2_l=2.14u ; lb2 loads, 310 ohm: 0.8 mA x 310 ohm = 250 mV per side, L1
.param rdlb2_w=2u rdlb2_l=1.67u ; lb2 tail drop, 250 ohm: 0.2 V, keeps the tail's VCE below 1.6 V at fast
.param nx_ef=1                ; output emitter followers
.param m_ef=3                 ; follower tails, 3 x 100 uA each: 2 ckbuf inputs and wire, about 40 fF;
+                             ; drawn as for lb1 (3 emitters)
.param rdef_w=1u rdef_l=3.6u  ; follower tail drop, 1 kohm: 0.3 V; the output high (vcc - VBE) would
+                             ; otherwise put 1.7 V across the follower tail at the fast corner
.param re_w=1u re_l=4u        ; tail unit emitter resistor, as the interface page; a tail of m units has
+                             ; one resistor m x re_w wide (R = (257 ohm/um * l + 70 ohm um) / w is 1/m of it)

* input attenuators (I, then Q)
xrsi_p  ckip bip vss rppd w={rs_w} l={rs_l} b=0
xrsi_n  ckin bin vss rppd w={rs_w} l={rs_l} b=0
xrshi   bip bin vss rppd w={rsh_w} l={rsh_l} b=0
xrsq_p  ckqp bqp vss rppd w={rs_w} l={rs_l} b=0
xrsq_n  ckqn bqn vss rppd w={rs_w} l={rs_l} b=0
xrshq   bqp bqn vss rppd w={rsh_w} l={rsh_l} b=0

* core pairs: a base high pulls its collector low, so the p-side base drives the n-side cascode
xqip_p  cas_n bip tip vss npn13G2 Nx={nx_pair}
xqip_n  cas_p bin tip vss npn13G2 Nx={nx_pair}
xqin_p  cas_p bip tin vss npn13G2 Nx={nx_pair}
xqin_n  cas_n bin tin vss npn13G2 Nx={nx_pair}
xqqp_p  cas_n bqp tqp vss npn13G2 Nx={nx_pair}
xqqp_n  cas_p bqn tqp vss npn13G2 Nx={nx_pair}
xqqn_p  cas_p bqp tqn vss npn13G2 Nx={nx_pair}
xqqn_n  cas_n bqn tqn vss npn13G2 Nx={nx_pair}

* keep-alive currents, one per tail
xqka_ip tip vbt ka_ip vss npn13G2 Nx=1
xrka_ip ka_ip vss vss rppd w={rka_w} l={rka_l} b=0
xqka_in tin vbt ka_in vss npn13G2 Nx=1
xrka_in ka_in vss vss rppd w={rka_w} l={rka_l} b=0
xqka_qp tqp vbt ka_qp vss npn13G2 Nx=1
xrka_qp ka_qp vss vss rppd w={rka_w} l={rka_l} b=0
xqka_qn tqn vbt ka_qn vss npn13G2 Nx=1
xrka_qn ka_qn vss vss rppd w={rka_w} l={rka_l} b=0

* cascodes and sum node
xqcas_p sum_p vcc cas_p vss npn13G2 Nx={nx_cas}
xqcas_n sum_n vcc cas_n vss npn13G2 Nx={nx_cas}
xrl_p   vcc sum_p vss rppd w={rl_w} l={rl_l} b=0
xrl_n   vcc sum_n vss rppd w={rl_w} l={rl_l} b=0
xcsum   sum_p sum_n cap_cmim w={csum_w} l={csum_l}

* limiting buffer stage 1 (non-inverting: sum_p high pulls lb1_n low)
xqlb1_p lb1_n sum_p lb1_e vss npn13G2 Nx={nx_lb}
xqlb1_n lb1_p sum_n lb1_e vss npn13G2 Nx={nx_lb}
xrlb1_p vcc lb1_p vss rppd w={rlb1_w} l={rlb1_l} b=0
xrlb1_n vcc lb1_n vss rppd w={rlb1_w} l={rlb1_l} b=0
xrdlb1  lb1_e lb1_t vss rppd w={rdlb1_w} l={rdlb1_l} b=0
xqlb1_t lb1_t vbt lb1_te vss npn13G2 Nx={m_lb1}
xrlb1_t lb1_te vss vss rppd w={m_lb1*re_w} l={re_l} b=0

* limiting buffer stage 2
xqlb2_p lb2_n lb1_p lb2_e vss npn13G2 Nx={nx_lb}
xqlb2_n lb2_p lb1_n lb2_e vss npn13G2 Nx={nx_lb}
xrlb2_p vcc lb2_p vss rppd w={rlb2_w} l={rlb2_l} b=0
xrlb2_n vcc lb2_n vss rppd w={rlb2_w} l={rlb2_l} b=0
xrdlb2  lb2_e lb2_t vss rppd w={rdlb2_w} l={rdlb2_l} b=0
xqlb2_t lb2_t vbt lb2_te vss npn13G2 Nx={m_lb2}
xrlb2_t lb2_te vss vss rppd w={m_lb2*re_w} l={re_l} b=0

* emitter followers to L2
xqef_p  vcc lb2_p outp vss npn13G2 Nx={nx_ef}
xqef_n  vcc lb2_n outn vss npn13G2 Nx={nx_ef}
xrdef_p outp ef_p_t vss rppd w={rdef_w} l={rdef_l} b=0
xrdef_n outn ef_n_t vss rppd w={rdef_w} l={rdef_l} b=0
xqef_pt ef_p_t vbt ef_p_te vss npn13G2 Nx={m_ef}
xref_pt ef_p_te vss vss rppd w={m_ef*re_w} l={re_l} b=0
xqef_nt ef_n_t vbt ef_n_te vss npn13G2 Nx={m_ef}
xref_nt ef_n_te vss vss rppd w={m_ef*re_w} l={re_l} b=0
.ends pi
