* pidac: the two 6-bit current DACs of a phase interpolator (cos and sin magnitudes) with sign steering
* Topology: per DAC, 6 binary-weighted sg13_lv_nmos current sources (m = 2^k copies of one LSB device,
*   gate at vbn); each bit's current goes through an nmos switch (gate = bit) to the DAC's sum node, or
*   through a dump switch (gate = not bit) to vdd, so the sources never starve and vdd current stays
*   steady. The sum node feeds two npn13G2 sign transistors whose bases are driven to vdd or vss by
*   CMOS inverters: the selected one is the cascode (base at vdd) into tip (sign 0) or tin (sign 1);
*   likewise for Q into tqp / tqn. A weak keep-alive nmos on each DAC sum node keeps the sign npn on
*   when the magnitude is zero (no floating node while codes change). No MOS terminal sees more than vdd; the PI tails (up to about
*   1.45 V when a pair carries no current) meet only npn13G2 collectors.
* Ports: si sq wi0 wi1 wi2 wi3 wi4 wi5 wq0 wq1 wq2 wq3 wq4 wq5 tip tin tqp tqn vbn vdd vss
*   (as the project's block list); CMOS 1.2 V bits, wi0 / wq0 the LSB; si = 1 sinks from tin, sq = 1 from tqn.
* Must give: tail currents w x ILSB (ILSB about 13 uA, full scale about 0.83 mA per DAC at typical)
*   with exact binary ratios and the same ILSB in both DACs; the PI phase then follows the table.
*   Tail nodes must sit at 0.7 V or more (the sign npn's VBC stays at or below about 0.4 V).
*   Input load: bit k drives one inverter (2u/4u) and its bit switches (2^k x 1u/0.13u gate).
*   vdd current: (126 - wi - wq) x ILSB dumped, plus leakage; vcc current: (wi + wq) x ILSB through the PI.
* Proven by: benches/pi_tb_phase.py (bench pi, with pi, bias and ckbuf: per-code phase and ivcc)
.subckt pidac si sq wi0 wi1 wi2 wi3 wi4 wi5 wq0 wq1 wq2 wq3 wq4 wq5 tip tin tqp tqn vbn vdd vss
.param lsb_w=0.6u lsb_l=0.5u  ; LSB source: l as the vbn unit (w=2u l=0.5u, 50 uA), w scaled to about
+                             ; 13 uA at 0.25 V drain: 63 LSB = 0.83 mA full scale per DAC (half the
+                             ; first cut's 26 uA, for the vcc and the dumped vdd current; the PI's sum
+                             ; node loads are 348 ohm for it, not 200, so that its swing stays)
.param mb0=1 mb1=2 mb2=4 mb3=8 mb4=16 mb5=32 ; binary weights: bit k is 2^k copies of the LSB device
+                             ; and of its two switches, so every bit sees the same drain voltage
.param sw_w=1u sw_l=0.13u     ; bit switch per LSB: about 1 kohm at VGS 0.9 V, 13 mV drop at the LSB current
.param dmp_w=1u dmp_l=0.13u   ; dump switch per LSB, to vdd
.param nx_sgn=8               ; sign npn: up to 0.83 mA at 0.1 mA per emitter; low VBE keeps the DAC
+                             ; sum node at vdd - 0.87 V = 0.27 V or more at slow_cold
.param ka_w=0.3u ka_l=2u      ; keep-alive source, gate at vbn: a few uA, a fraction of an LSB added
+                             ; to both DACs alike (phase error below 0.1 deg)
.param inv_wn=2u inv_wp=4u inv_l=0.13u ; CMOS inverters of the bits and the sign bases: they drive
+                             ; the sign npn bases (Nx=8) and the bit-5 dump gates (32 um) in about 30 ps;
+                             ; minimum ones (0.5u/1u) let a sign change settle over 0.5 ns at slow
* Measured (bench pi, `signoff sim signoff/lavrel.toml pi --corner C`, extracted pi with this schematic,
*   commit 273c5b6; typ / slow / slow_cold / fast): pidac vdd current 0.642 / 0.510 / 0.472 / 0.823 mA
*   (mean over the 64 codes; 1.298 / 1.048 / 1.011 / 1.621 at lsb_w = 1.2u, commit 0a97997), the PI's vcc
*   current 3.135 / 2.873 / 2.826 / 3.444 mA (4.214 / 3.759 / 3.699 / 4.750); sign npn VBC at most
*   0.314 / 0.176 / 0.323 / 0.416 V (0.338 / 0.206 / 0.327 / 0.436), tails at 0.884 / 0.961 / 0.844 /
*   0.843 V or more (0.860 / 0.929 / 0.820 / 0.823).

* sign steering, I: the selected npn has its base at vdd
xmsi1_n si_b si vss vss sg13_lv_nmos w={inv_wn} l={inv_l} ng=1
xmsi1_p si_b si vdd vdd sg13_lv_pmos w={inv_wp} l={inv_l} ng=1
xmsi2_n si_u si_b vss vss sg13_lv_nmos w={inv_wn} l={inv_l} ng=1
xmsi2_p si_u si_b vdd vdd sg13_lv_pmos w={inv_wp} l={inv_l} ng=1
xqsgn_ip tip si_b dac_i vss npn13G2 Nx={nx_sgn}
xqsgn_in tin si_u dac_i vss npn13G2 Nx={nx_sgn}

* sign steering, Q
xmsq1_n sq_b sq vss vss sg13_lv_nmos w={inv_wn} l={inv_l} ng=1
xmsq1_p sq_b sq vdd vdd sg13_lv_pmos w={inv_wp} l={inv_l} ng=1
xmsq2_n sq_u sq_b vss vss sg13_lv_nmos w={inv_wn} l={inv_l} ng=1
xmsq2_p sq_u sq_b vdd vdd sg13_lv_pmos w={inv_wp} l={inv_l} ng=1
xqsgn_qp tqp sq_b dac_q vss npn13G2 Nx={nx_sgn}
xqsgn_qn tqn sq_u dac_q vss npn13G2 Nx={nx_sgn}

* keep-alive sources of the two DAC sum nodes
xmka_i  dac_i vbn vss vss sg13_lv_nmos w={ka_w} l={ka_l} ng=1
xmka_q  dac_q vbn vss vss sg13_lv_nmos w={ka_w} l={ka_l} ng=1

* I magnitude, bits 0..5: inverter (dump gate), bit switch, dump switch, source
xmiv_i0n wi0_b wi0 vss vss sg13_lv_nmos w={inv_wn} l={inv_l} ng=1
xmiv_i0p wi0_b wi0 vdd vdd sg13_lv_pmos w={inv_wp} l={inv_l} ng=1
xmsw_i0  dac_i wi0 src_i0 vss sg13_lv_nmos w={sw_w} l={sw_l} ng=1 m={mb0}
xmdp_i0  vdd wi0_b src_i0 vss sg13_lv_nmos w={dmp_w} l={dmp_l} ng=1 m={mb0}
xmsrc_i0 src_i0 vbn vss vss sg13_lv_nmos w={lsb_w} l={lsb_l} ng=1 m={mb0}
xmiv_i1n wi1_b wi1 vss vss sg13_lv_nmos w={inv_wn} l={inv_l} ng=1
xmiv_i1p wi1_b wi1 vdd vdd sg13_lv_pmos w={inv_wp} l={inv_l} ng=1
xmsw_i1  dac_i wi1 src_i1 vss sg13_lv_nmos w={sw_w} l={sw_l} ng=1 m={mb1}
xmdp_i1  vdd wi1_b src_i1 vss sg13_lv_nmos w={dmp_w} l={dmp_l} ng=1 m={mb1}
xmsrc_i1 src_i1 vbn vss vss sg13_lv_nmos w={lsb_w} l={lsb_l} ng=1 m={mb1}
xmiv_i2n wi2_b wi2 vss vss sg13_lv_nmos w={inv_wn} l={inv_l} ng=1
xmiv_i2p wi2_b wi2 vdd vdd sg13_lv_pmos w={inv_wp} l={inv_l} ng=1
xmsw_i2  dac_i wi2 src_i2 vss sg13_lv_nmos w={sw_w} l={sw_l} ng=1 m={mb2}
xmdp_i2  vdd wi2_b src_i2 vss sg13_lv_nmos w={dmp_w} l={dmp_l} ng=1 m={mb2}
xmsrc_i2 src_i2 vbn vss vss sg13_lv_nmos w={lsb_w} l={lsb_l} ng=1 m={mb2}
xmiv_i3n wi3_b wi3 vss vss sg13_lv_nmos w={inv_wn} l={inv_l} ng=1
xmiv_i3p wi3_b wi3 vdd vdd sg13_lv_pmos w={inv_wp} l={inv_l} ng=1
xmsw_i3  dac_i wi3 src_i3 vss sg13_lv_nmos w={sw_w} l={sw_l} ng=1 m={mb3}
xmdp_i3  vdd wi3_b src_i3 vss sg13_lv_nmos w={dmp_w} l={dmp_l} ng=1 m={mb3}
xmsrc_i3 src_i3 vbn vss vss sg13_lv_nmos w={lsb_w} l={lsb_l} ng=1 m={mb3}
xmiv_i4n wi4_b wi4 vss vss sg13_lv_nmos w={inv_wn} l={inv_l} ng=1
xmiv_i4p wi4_b wi4 vdd vdd sg13_lv_pmos w={inv_wp} l={inv_l} ng=1
xmsw_i4  dac_i wi4 src_i4 vss sg13_lv_nmos w={sw_w} l={sw_l} ng=1 m={mb4}
xmdp_i4  vdd wi4_b src_i4 vss sg13_lv_nmos w={dmp_w} l={dmp_l} ng=1 m={mb4}
xmsrc_i4 src_i4 vbn vss vss sg13_lv_nmos w={lsb_w} l={lsb_l} ng=1 m={mb4}
xmiv_i5n wi5_b wi5 vss vss sg13_lv_nmos w={inv_wn} l={inv_l} ng=1
xmiv_i5p wi5_b wi5 vdd vdd sg13_lv_pmos w={inv_wp} l={inv_l} ng=1
xmsw_i5  dac_i wi5 src_i5 vss sg13_lv_nmos w={sw_w} l={sw_l} ng=1 m={mb5}
xmdp_i5  vdd wi5_b src_i5 vss sg13_lv_nmos w={dmp_w} l={dmp_l} ng=1 m={mb5}
xmsrc_i5 src_i5 vbn vss vss sg13_lv_nmos w={lsb_w} l={lsb_l} ng=1 m={mb5}

* Q magnitude, bits 0..5
xmiv_q0n wq0_b wq0 vss vss sg13_lv_nmos w={inv_wn} l={inv_l} ng=1
xmiv_q0p wq0_b wq0 vdd vdd sg13_lv_pmos w={inv_wp} l={inv_l} ng=1
xmsw_q0  dac_q wq0 src_q0 vss sg13_lv_nmos w={sw_w} l={sw_l} ng=1 m={mb0}
xmdp_q0  vdd wq0_b src_q0 vss sg13_lv_nmos w={dmp_w} l={dmp_l} ng=1 m={mb0}
xmsrc_q0 src_q0 vbn vss vss sg13_lv_nmos w={lsb_w} l={lsb_l} ng=1 m={mb0}
xmiv_q1n wq1_b wq1 vss vss sg13_lv_nmos w={inv_wn} l={inv_l} ng=1
xmiv_q1p wq1_b wq1 vdd vdd sg13_lv_pmos w={inv_wp} l={inv_l} ng=1
xmsw_q1  dac_q wq1 src_q1 vss sg13_lv_nmos w={sw_w} l={sw_l} ng=1 m={mb1}
xmdp_q1  vdd wq1_b src_q1 vss sg13_lv_nmos w={dmp_w} l={dmp_l} ng=1 m={mb1}
xmsrc_q1 src_q1 vbn vss vss sg13_lv_nmos w={lsb_w} l={lsb_l} ng=1 m={mb1}
xmiv_q2n wq2_b wq2 vss vss sg13_lv_nmos w={inv_wn} l={inv_l} ng=1
xmiv_q2p wq2_b wq2 vdd vdd sg13_lv_pmos w={inv_wp} l={inv_l} ng=1
xmsw_q2  dac_q wq2 src_q2 vss sg13_lv_nmos w={sw_w} l={sw_l} ng=1 m={mb2}
xmdp_q2  vdd wq2_b src_q2 vss sg13_lv_nmos w={dmp_w} l={dmp_l} ng=1 m={mb2}
xmsrc_q2 src_q2 vbn vss vss sg13_lv_nmos w={lsb_w} l={lsb_l} ng=1 m={mb2}
xmiv_q3n wq3_b wq3 vss vss sg13_lv_nmos w={inv_wn} l={inv_l} ng=1
xmiv_q3p wq3_b wq3 vdd vdd sg13_lv_pmos w={inv_wp} l={inv_l} ng=1
xmsw_q3  dac_q wq3 src_q3 vss sg13_lv_nmos w={sw_w} l={sw_l} ng=1 m={mb3}
xmdp_q3  vdd wq3_b src_q3 vss sg13_lv_nmos w={dmp_w} l={dmp_l} ng=1 m={mb3}
xmsrc_q3 src_q3 vbn vss vss sg13_lv_nmos w={lsb_w} l={lsb_l} ng=1 m={mb3}
xmiv_q4n wq4_b wq4 vss vss sg13_lv_nmos w={inv_wn} l={inv_l} ng=1
xmiv_q4p wq4_b wq4 vdd vdd sg13_lv_pmos w={inv_wp} l={inv_l} ng=1
xmsw_q4  dac_q wq4 src_q4 vss sg13_lv_nmos w={sw_w} l={sw_l} ng=1 m={mb4}
xmdp_q4  vdd wq4_b src_q4 vss sg13_lv_nmos w={dmp_w} l={dmp_l} ng=1 m={mb4}
xmsrc_q4 src_q4 vbn vss vss sg13_lv_nmos w={lsb_w} l={lsb_l} ng=1 m={mb4}
xmiv_q5n wq5_b wq5 vss vss sg13_lv_nmos w={inv_wn} l={inv_l} ng=1
xmiv_q5p wq5_b wq5 vdd vdd sg13_lv_pmos w={inv_wp} l={inv_l} ng=1
xmsw_q5  dac_q wq5 src_q5 vss sg13_lv_nmos w={sw_w} l={sw_l} ng=1 m={mb5}
xmdp_q5  vdd wq5_b src_q5 vss sg13_lv_nmos w={dmp_w} l={dmp_l} ng=1 m={mb5}
xmsrc_q5 src_q5 vbn vss vss sg13_lv_nmos w={lsb_w} l={lsb_l} ng=1 m={mb5}
.ends pidac
