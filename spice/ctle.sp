* ctle: one-stage continuous-time linear equaliser of the Lavrel receive slice
* Topology: an npn13G2 differential pair, each emitter on its own tail (vbt units), the emitters joined
*   by an rppd Rs in parallel with a fixed cap_cmim Cs0 (the peaking of boost 0) and with a
*   low-frequency doublet, an rppd Rd in series with a cap_cmim Cd; rppd loads to vcc.
*   2-bit boost: per side, cap_cmim C1 (boost0) and C2 = 2 C1 (boost1) from the emitter to a node that
*   an sg13_lv_nmos switch ties to vss (gate at the 1.2 V boost bit). The switch sits on the far side
*   of its capacitor: its drain rests at 0 V (the capacitor holds the emitter's 1 V), so the gate at
*   1.2 V turns it fully on and no terminal pair of it sees more than vdd (an NMOS at the emitter, near
*   1 V, would not turn on; see docs/interfaces.md for the 1.32 V limit). A capacitor C per side to vss
*   degenerates the differential half circuit as C/2 across the emitters would.
* Ports: inp inn outp outn boost0 boost1 vbt vcc vdd vss  (as docs/blocks.md; vdd is not used: the
*   boost bits drive the switch gates directly, and the port is kept for the block list's order)
* Must give: DC gain about -1.4 dB; peaking at 5 GHz over DC rising with the boost code (0 = least:
*   about 3.4, 6.3, 8.2 and 9.5 dB at typical); output common mode vcc - 0.25 to vcc - 0.31 V (0.28 V
*   at typical); linear over the PAM4 swing (outer levels about +-320 mV differential at the slicer
*   inputs at the best boost; 1.5 % short of linear at +-0.4 V in, DC); 4 mA from vcc (2 mA a side); a
*   front-end pulse whose slow tail is short (below).
*   Sizes: the 4 mA a side CTLE before (8u loads, Rs 131 ohm, 195 / 490 / 980 fF, Nx=4, 80 fF output
*   capacitors) with every impedance doubled: half the current, twice the resistances, half the
*   capacitors, switches and devices, so that gain, zeros and swing stay; the output capacitor went, as
*   the slicers' inputs and the wire now sit on twice the load resistance. Its output pole is still not
*   near 8 to 10 GHz (boost 0 stays within 3 dB of DC up to 106 / 80 / 95 / 137 GHz, ctle_tb_ac on
*   094c090) and the noise rose by 46 to 52 % (signoff/pending, repair_ctle_noise).
*   Low-frequency doublet: Rd in series with Cd across the emitters, beside Rs. The channel's skin-effect
*   loss below 1 GHz (0.5 / 1.3 / 2.1 dB at 166 / 500 / 1000 MHz over 10 MHz) lies below the CTLE's zero
*   (about 1.8 GHz at boost 2), and without the doublet the front end's 1 UI pulse kept a slow tail of
*   6.6 / 2.8 / 3.0 / 10.0 % of its cursor over UI 2..50 at boost 2 (typ / slow / slow_cold / fast; time
*   constant about 7 UI), which cost the threshold adaptation its margin after runs of one level (Design
*   failures, "The front end's slow tail"). Rd Cd (about 0.95 ns at typ, +24 % at slow, -18 % at fast)
*   lowers the degeneration above some 170 MHz to Rs || Rd = 0.89 Rs and lifts the gain there about
*   0.5 dB; the loads went from 150 to 141 ohm (2.04u to 1.92u long) so that the levels, er's range and the
*   logic's nominal codes stay where they were.
*   Input common mode: from term (0.79 vcc with the bases' current: 1.98 / 1.87 / 1.88 / 2.08 V at typ /
*   slow / slow_cold / fast, term_tb_ac on 094c090), the bases straight on the pads. It was 0.756 vcc
*   (1.89 / 1.78 / 1.79 / 1.99 V): under a long run of one outer level the pads reach the channel's DC
*   level (+-0.36 V differential at fast), the emitter on the low side follows its base down while its
*   collector rises, and the input pair reached 1.58 V of VCE at fast (benches/frontend_longrun.py; 1.590
*   V at +-0.377 V in the design review's DC sweep), under the card's vce_max of 1.6 V by 20 mV. The
*   higher common mode lifts the emitters about 95 mV at fast and costs the pair as much forward
*   base-collector bias at slow_cold, where it has the most (below); the tails gain the same headroom.
* Load: the nine slicers' inputs (benches: the real spice/slicer.sp, clocks held static) and the
*   estimated wire cw_out_p/n below. Input capacitance about 10 fF a side (benches/term_tb_ac.sp's
*   cin_ctle_ff: 10.3 / 12.3 / 10.9 / 8.9 fF at typ / slow / slow_cold / fast, 094c090).
* Device limits (schematic, estimated wire loads, commit 094c090; limits VCE 1.6 V, forward VBC 0.4 V):
*   benches/frontend_longrun.py (runs of 256 symbols at +3, -3, +3 after 32 of PRBS7, every boost; the
*   largest values fall at the settled end of a run, the same at every boost), at typ / slow / slow_cold
*   / fast: input pair VCE at most 1.426 / 1.345 / 1.446 / 1.486 V, base-collector bias at most 0.115 /
*   0.161 / 0.179 / 0.055 V; tails VCE at most 1.156 / 1.094 / 1.002 / 1.240 V, base-collector bias at
*   most -0.062 / -0.071 / 0.159 / -0.115 V (negative: reverse). With the term at 0.756 vcc (2315f57's
*   circuits): input pair 1.582 V at fast, tails' base-collector bias 0.246 V at slow_cold.
*   benches/frontend_tb_eye.py (PRBS7, every boost): input pair VCE at most 1.40 / 1.32 / 1.43 / 1.45 V,
*   base-collector bias at most 0.11 / 0.17 / 0.20 / 0.04 V; tails' base-collector bias at most -0.09 /
*   -0.10 / 0.13 / -0.14 V. Boost switches: gate to drain at most vdd (1.26 V at fast).
* Measured (schematic, estimated wire loads; this CTLE behind the term of 094c090; ctle_tb_ac at fast on
*   84864f1, the same circuits): ctle_tb_ac at typ / slow / slow_cold / fast: vcc current 3.94 / 3.81 /
*   3.92 / 3.98 mA; DC gain -1.34 / -1.58 / -1.30 / -1.19 dB; peaking at 5 GHz over DC, boost 0..3: 3.41
*   6.34 8.23 9.48 / 3.90 6.76 8.39 9.39 / 3.97 7.07 8.89 10.04 / 2.94 5.67 7.65 9.07 dB (boost 2 the
*   smallest that covers the channel's 7.03 dB at every corner: budget/budget.py's rule); output common
*   mode vcc - 0.279 / 0.296 / 0.302 / 0.258 V; noise (1 MHz to 100 GHz), boost 0..3: 0.912 to 1.024 /
*   0.975 to 1.068 / 0.879 to 0.986 / 0.861 to 0.984 mV rms, 0.861 to 1.068 over the corners;
*   gain_comp_pct 1.44 / 1.36 / 0.93 / 1.79 %. frontend_tb_eye: best eye 182.2 / 179.4 / 183.7 / 176.6 mV
*   and 0.578 / 0.672 / 0.578 / 0.578 UI at boost 2 / 1 / 2 / 2; outer levels at the best boost -322.0 /
*   +320.6, -316.5 / +313.8, -359.6 / +358.6, -300.8 / +298.6 mV. With the term's common mode at 0.756
*   vcc: peaking and DC gain within 0.03 dB (ctle_tb_ac, commit 07829b4); frontend_tb_eye on 2315f57 best
*   eye 182.1 / 179.4 / 183.7 / 176.6 mV and 0.578 / 0.703 / 0.641 / 0.578 UI at boost 2 / 1 / 1 / 2
*   (slow_cold's boosts 1 and 2 within 0.1 mV of each other before and after; slow's boost 1 is 2/64 UI
*   narrower now, its boost 2 the same 0.594 UI).
* Pulse and slow tail (schematic, estimated wire loads; benches/frontend_tail_ac.py on each corner's
*   ctle_tb_ac run folder, 094c090): the front end's 1 UI pulse, first post-cursor / tail summed
*   over UI 2..50 (% of the cursor):
*     boost         0              1              2              3
*     typ        +12.0 / 10.7   -4.3 /  6.5   -14.4 /  1.2   -19.7 / -3.3
*     slow        +9.8 / 10.5   -6.6 /  4.4   -14.3 / -1.9   -17.9 / -7.3
*     slow_cold   +9.9 / 10.0   -8.1 /  4.3   -16.9 / -1.8   -21.0 / -7.0
*     fast       +13.4 / 10.9   -0.3 /  8.4   -12.2 /  3.9   -19.1 / -0.1
*   (within 0.2 point of the same bench with the term's common mode at 0.756 vcc, commit 07829b4).
*   The tail no longer has one time constant: its taps change sign between UI 10 and 16. The CTLE alone
*   sums -5.5 / -7.9 / -6.6 / -4.6 % over UI 2..50 at boost 2: the doublet and the input pair's
*   self-heating (npn13G2 rth cth about 5 ns at Nx=2), against the channel's +26 % (7.5 UI).
*   The model's tables (make frontend_tail on tests/cases/model_typ and model_slow, made before the
*   term's common mode moved; not remade) give 1.35 and -1.78 % at boost 2.
* Proven by: benches/ctle_tb_ac.sp (gain, peaking per boost, bandwidth, common mode, current) and
*   benches/frontend_tb_eye.py (eyes through the channel and term), benches/frontend_longrun.py (the
*   npn13G2's VCE and VBC under long runs of one outer level); the pulse's tail is read by
*   benches/frontend_tail_ac.py (AC, channel and CTLE apart) and benches/frontend_tail.py (the model).
.subckt ctle inp inn outp outn boost0 boost1 vbt vcc vdd vss
.param nxin=2        ; input pair: 2 mA each, 1 mA per emitter unit (the current density of the 4 mA,
*                      Nx=4 pair before: h21 extrapolated to unity near 390 GHz at typical, simulated),
*                      half the base-collector and base-emitter capacitance
.param wrl=4u        ; load rppd width: carries 2 mA (the 4 mA, 8u wide load before, at half width:
*                      the same current density, and twice its resistance, contact heads included)
.param lrl=1.92u     ; load about 141 ohm: output common mode vcc - 2 mA x 141 = vcc - 0.28 V; 0.5 dB
*                      under the 150 ohm (2.04u) before the doublet, which lifts the gain above some
*                      150 MHz by about as much: the outer levels stay near +-320 mV at the best boost
.param wrs=2u        ; degeneration rppd width: carries the +-1 mA signal current between the emitters
.param lrs=1.75u     ; Rs about 262 ohm: DC gain Rl / (Rs/2 + re + ...), -1.4 dB simulated with the 141 ohm
*                      loads, so that the outer PAM4 levels reach about +-320 mV at the slicers at the
*                      best boost
.param wcs0=7.88u lcs0=7.88u ; Cs0 about 97 fF across the emitters: the least peaking (boost 0),
*                      a zero near 6 GHz (1 / (2 pi 262 ohm 97 fF)), lowered further by the tails'
*                      own collector capacitance
.param wrd=1u lrd=8.2u ; doublet Rd about 2.2 kohm (8.2 squares at 260 ohm and its contact heads):
*                      Rs || Rd = 0.89 Rs, a step of the degeneration that is the same at every corner
*                      (both rppd)
.param wcd=16.9u lcd=16.9u ; doublet Cd about 430 fF (286 um^2): with Rd a zero near 170 MHz, where the
*                      channel's skin-effect loss lies below the CTLE's zero (the front end's slow tail)
.param wc1=12.73u lc1=12.73u ; C1 about 245 fF per side (122 fF across), switched by boost0
.param wc2=18.03u lc2=18.03u ; C2 about 490 fF per side (245 fF across), switched by boost1; the four
*                      codes give about 3.4, 6.3, 8.2 and 9.5 dB at 5 GHz over DC at typical (ctle_tb_ac,
*                      094c090), around the channel's 7.03 dB at 5 GHz (budget/budget.py) plus the
*                      pads' and the CTLE's own roll-off
.param wsw1=20u wsw2=40u lsw=0.13u  ; switch NMOS: on-resistance about 31 and 16 ohm (31 ohm simulated
*                      for 20 um at typical), a quarter of the 130 and 65 ohm of C1 and C2 at 5 GHz, and
*                      below half of it at slow (estimated 1.6 times more); off, each leaves about
*                      0.6 fF/um of drain capacitance in series with its capacitor
.param ngsw1=4 ngsw2=8 ; fingers of 5 um: a short gate line, low gate resistance
.param nxtail=10     ; tail npn: 10 emitter units of 100 uA ...
.param mtail=2       ; ... times 2: 20 vbt units, 2 mA per side, 4 mA in all
.param mrtail=20     ; tail emitter resistors: one kit unit (rppd w=1u l=4u) per 100 uA
.param wrtail=1u lrtail=4u  ; the kit unit of docs/interfaces.md (about 1.1 kohm, 0.11 V at 100 uA)
.param cwire=30f     ; estimated wire from the CTLE to the nine slicers (about 200 um)
* input pair
xqin_p outn inp emit_p vss npn13G2 Nx={nxin}
xqin_n outp inn emit_n vss npn13G2 Nx={nxin}
* loads
xrload_p vcc outp vss rppd w={wrl} l={lrl} b=0
xrload_n vcc outn vss rppd w={wrl} l={lrl} b=0
* emitter degeneration
xrdeg emit_p emit_n vss rppd w={wrs} l={lrs} b=0
xcdeg0 emit_p emit_n cap_cmim w={wcs0} l={lcs0}
* low-frequency doublet: Rd in series with Cd across the emitters; no DC current flows in it
xrdbl emit_p dbl_mid vss rppd w={wrd} l={lrd} b=0
xcdbl dbl_mid emit_n cap_cmim w={wcd} l={lcd}
* switched boost capacitors, per side
xcb1_p emit_p swb1_p cap_cmim w={wc1} l={lc1}
xcb1_n emit_n swb1_n cap_cmim w={wc1} l={lc1}
xcb2_p emit_p swb2_p cap_cmim w={wc2} l={lc2}
xcb2_n emit_n swb2_n cap_cmim w={wc2} l={lc2}
xmsw1_p swb1_p boost0 vss vss sg13_lv_nmos w={wsw1} l={lsw} ng={ngsw1}
xmsw1_n swb1_n boost0 vss vss sg13_lv_nmos w={wsw1} l={lsw} ng={ngsw1}
xmsw2_p swb2_p boost1 vss vss sg13_lv_nmos w={wsw2} l={lsw} ng={ngsw2}
xmsw2_n swb2_n boost1 vss vss sg13_lv_nmos w={wsw2} l={lsw} ng={ngsw2}
* tails from vbt
xqtail_p emit_p vbt etail_p vss npn13G2 Nx={nxtail} m={mtail}
xqtail_n emit_n vbt etail_n vss npn13G2 Nx={nxtail} m={mtail}
xretail_p etail_p vss vss rppd w={wrtail} l={lrtail} b=0 m={mrtail}
xretail_n etail_n vss vss rppd w={wrtail} l={lrtail} b=0 m={mrtail}
* estimated wire load: the route from the CTLE outputs to the nine slicers, about 200 um
cw_out_p outp vss {cwire}
cw_out_n outn vss {cwire}
.ends ctle
