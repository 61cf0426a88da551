* ctle: one-stage continuous-time linear equaliser of the Lavrel receive slice
* Topology: an npn13G2 differential pair, each emitter on its own tail (vbt units), the emitters joined
*   by an rppd Rs in parallel with a fixed cap_cmim Cs0 (the peaking of boost 0); rppd loads to vcc.
*   2-bit boost: per side, cap_cmim C1 (boost0) and C2 = 2 C1 (boost1) from the emitter to a node that
*   an sg13_lv_nmos switch ties to vss (gate at the 1.2 V boost bit). The switch sits on the far side
*   of its capacitor: its drain rests at 0 V (the capacitor holds the emitter's 1 V), so the gate at
*   1.2 V turns it fully on and no terminal pair of it sees more than vdd (an NMOS at the emitter, near
*   1 V, would not turn on; see docs/interfaces.md for the 1.32 V limit). A capacitor C per side to vss
*   degenerates the differential half circuit as C/2 across the emitters would.
* Ports: inp inn outp outn boost0 boost1 vbt vcc vdd vss  (as docs/blocks.md; vdd is not used: the
*   boost bits drive the switch gates directly, and the port is kept for the block list's order)
* Must give: DC gain about -0.9 dB; peaking at 5 GHz over DC rising with the boost code (0 = least:
*   about 3.1, 6.2, 8.2 and 9.5 dB at typical); output common mode vcc - 0.25 to vcc - 0.35 V (0.30 V
*   at typical); linear over the PAM4 swing (outer levels about +-320 mV differential at the slicer
*   inputs at the best boost; 1.5 % short of linear at +-0.4 V in, DC); 4 mA from vcc (2 mA a side).
*   Sizes: the 4 mA a side CTLE before (8u loads, Rs 131 ohm, 195 / 490 / 980 fF, Nx=4, 80 fF output
*   capacitors) with every impedance doubled: half the current, twice the resistances, half the
*   capacitors, switches and devices, so that gain, zeros and swing stay; the output capacitor went, as
*   the slicers' inputs and the wire now sit on twice the load resistance. Its output pole is still not
*   near 8 to 10 GHz (boost 0 stays within 3 dB of DC up to 101 / 77 / 91 / 131 GHz) and the noise rose
*   by 46 to 52 % (signoff/pending, repair_ctle_noise).
*   Input common mode: from term (0.76 vcc), the bases straight on the pads.
* Load: the nine slicers' inputs (benches: the real spice/slicer.sp, clocks held static) and the
*   estimated wire cw_out_p/n below. Input capacitance about 10 fF a side (benches/term_tb_ac.sp:
*   9.9 / 11.8 / 10.5 / 8.6 fF at typ / slow / slow_cold / fast, 17 to 24 fF before).
* Device limits (benches/frontend_tb_eye.py over the PRBS runs of every boost): input pair VCE at most
*   1.48 / 1.40 / 1.51 / 1.54 V at typ / slow / slow_cold / fast (limit 1.6 V), base-collector bias at
*   most 0.15 V (slow_cold); tails' base-collector bias at most 0.22 V (slow_cold; limit 0.4 V). Boost
*   switches: gate to drain at most vdd (1.26 V at fast).
* Measured (schematic, estimated wire loads; this CTLE as at commit 1cbf051): ctle_tb_ac at typ / slow /
*   slow_cold / fast: vcc current 3.93 / 3.81 / 3.91 / 3.97 mA; DC gain -0.90 / -1.12 / -0.85 / -0.76 dB;
*   peaking at 5 GHz, boost 0..3: 3.10 6.24 8.20 9.47 / 3.68 6.69 8.35 9.37 / 3.73 7.00 8.86 10.02 /
*   2.54 5.51 7.59 9.05 dB; output common mode vcc - 0.294 / 0.312 / 0.318 / 0.271 V; noise 0.93 to
*   1.09 mV rms (1 MHz to 100 GHz); gain_comp_pct 1.46 / 1.38 / 0.94 / 1.81 %. frontend_tb_eye (the
*   bench's script on this netlist, every corner): best eye 170.5 / 178.8 / 183.4 / 167.7 mV and 0.5625 /
*   0.625 / 0.5938 / 0.5625 UI at boost 2 / 1 / 1 / 2.
* Pulse and slow tail (schematic, estimated wire loads; benches/frontend_tail_ac.py of commit 5038c18 on
*   each corner's ctle_tb_ac run folder, this CTLE as at d06c436): the front end's 1 UI pulse, first
*   post-cursor / tail summed over UI 2..50 (% of the cursor) / the tail's time constant (UI, fit of 8..30):
*     boost         0                  1                  2                  3
*     typ        +11.1 / 20.3 / 6.7   -7.8 / 13.5 / 6.7  -17.7 /  6.6 / 6.8  -22.6 /  0.9 / 6.9
*     slow        +8.1 / 19.4 / 6.9   -9.7 / 10.4 / 7.0  -17.2 /  2.8 / 7.2  -20.1 / -3.8 / 7.5
*     slow_cold   +8.3 / 19.3 / 6.8  -11.5 / 10.6 / 6.9  -20.0 /  3.0 / 7.1  -23.7 / -3.1 / 7.3
*     fast       +13.1 / 20.8 / 6.4   -3.9 / 16.3 / 6.4  -15.8 / 10.0 / 6.5  -22.4 /  4.9 / 6.5
*   (the model's tables agree within 0.4 point and 0.3 UI at typ and slow: make frontend_tail, 5038c18).
*   The tail is the channel's: alone (pads over source) its pulse sums +26 % of its cursor over UI 2..50
*   (7.5 UI) at every corner, its loss below 1 GHz (0.5 / 1.3 / 2.1 dB at 166 / 500 / 1000 MHz over 10 MHz),
*   nearly all of it the skin-effect ladder's (typ, the same AC on a copy of the channel, by hand: 22 % with
*   the dielectric off, 1.4 % with rs1g 1000 times lower); the CTLE meets it only with the skirt of its zero
*   1 / (2 pi Rs (Cs0 + C/2)), about 6.3 / 2.8 / 1.8 / 1.3 GHz at boost 0..3 (boost 2, typ: +0.20 / +0.55 dB
*   at 166 / 500 MHz), so the front end keeps a dip of 0.3 / 0.7 dB there. The CTLE alone sums
*   -0.7 / -1.0 / -2.2 / -4.1 % over UI 2..50 at typ: its pole (UI 2) and its only slow doublet, self-
*   heating, nearly all the input pair's (npn13G2 rth cth about 5 ns at Nx=2; 0.08 dB less gain at 10 than
*   at 30 MHz, 0.01 with the pair's off), a negative tail of some 50 UI that takes 0.8 / 0.5 / 0.7 / 1.2
*   points off the front end's at boost 2 (typ / slow / slow_cold / fast; 7.4 / 3.2 / 3.7 / 11.2 % with it
*   off). Rs, Cs0, C1, C2 against the loads, the tails' collector capacitance and the switches make no
*   pole-zero pair below 300 MHz (with the pair's self-heating off, boost 2 moves 0.06 dB from 10 to
*   166 MHz: the skirt of its zero).
*   Not made: an rppd of about 2.2 kohm (w 1u, l 8.2u, estimated) in series with a 16.9u square cmim
*   (about 430 fF, 290 um^2) across the emitters lifts the gain 0.4 to 0.7 dB from 166 MHz to 1 GHz, DC gain
*   and 5 GHz peaking kept (within 0.3 dB). Tried at typ only on the netlist so changed, uncommitted
*   (ctle_tb_ac, frontend_tail_ac of 3297878, frontend_tb_eye; schematic): boost 2 tail 6.6 -> 1.2 %,
*   post-cursor -17.7 -> -14.2 %, best eye 170.5 -> 193.6 mV and 0.5625 -> 0.5938 UI; cost: outer levels
*   +6 % (+-342 mV), the area; other corners, the lane and the model not run (Design failures, "The
*   front end's slow tail").
* Proven by: benches/ctle_tb_ac.sp (gain, peaking per boost, bandwidth, common mode, current) and
*   benches/frontend_tb_eye.py (eyes through the channel and term); the pulse's tail is read by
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
.param lrs=1.75u     ; Rs about 262 ohm: DC gain Rl / (Rs/2 + re + ...), -0.9 dB simulated, so that
*                      the outer PAM4 levels reach about +-300 mV at the slicers at the best boost
.param wcs0=7.88u lcs0=7.88u ; Cs0 about 97 fF across the emitters: the least peaking (boost 0),
*                      a zero near 6 GHz (1 / (2 pi 262 ohm 97 fF)), lowered further by the tails'
*                      own collector capacitance
.param wrd=1u lrd=8.2u ; doublet Rd about 2.2 kohm (8.4 squares of rppd and its heads): Rs || Rd = 0.89 Rs,
*                      a step of the degeneration that is the same at every corner (both rppd)
.param wcd=16.9u lcd=16.9u ; doublet Cd about 430 fF (286 um^2): with Rd a zero near 170 MHz, where the
*                      channel's skin-effect loss lies below the CTLE's zero (the front end's slow tail)
.param wc1=12.73u lc1=12.73u ; C1 about 245 fF per side (122 fF across), switched by boost0
.param wc2=18.03u lc2=18.03u ; C2 about 490 fF per side (245 fF across), switched by boost1; the four
*                      codes give about 3.0, 6.1, 8.1 and 9.4 dB at 5 GHz over DC, around the channel's
*                      6.5 dB from DC to 5 GHz plus the pads' and the CTLE's own roll-off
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
