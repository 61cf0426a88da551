* slicer: CML master-slave latch of npn13G2, the PAM4 sampler of the Lavrel receive slice
* One subcircuit for all nine instances of the top: the data slicers (e0 e1 e2 o0 o1 o2), the edge
*   slicers (ee oe) and the error slicer (er) differ only in their tdac's fixed offset (spice/lavrel_rx.py)
*   and, for the odd phase, in the clock's polarity; slicer_tb_tran measures this subcircuit.
* Topology: master = emitter-degenerated input pair on split tails (rppd rdeg between the emitters,
*   so the degeneration carries no DC current), always on, + cross-coupled latch pair on its own tail,
*   which the clock steers to the latch (ckp high) or to a dump diode (ckn high); slave = plain CML
*   latch (input pair + latch pair on one clock-steered tail); rppd loads. The master tracks while ckn
*   is high and latches while ckp is high, so it samples when ckp rises; the slave is transparent while
*   ckp is high, so outp/outn change just after ckp rises. Odd-phase slicers take the clock with ckp and
*   ckn swapped.
*   Why no clock switch under the input pair: such a switch has its collector on the pair's emitter, one
*   VBE below the data (vcc - 0.3 V less half the input), and its base at the L2 clock's high level
*   (vcc - VBE), so it was forward biased by 0.53 V with +-300 mV at the input (0.528 / 0.536 / 0.529 /
*   0.517 V at typ / slow / slow_cold / fast, slicer_tb_tran on commit 2315f57, where the master's two
*   split tails of 0.6 mA were steered between the pair and the latch). A lower clock level cannot cure
*   it, since that switch's and its tail's base-collector biases add to about 0.94 V at slow_cold. Here
*   the pair's tails hang on its emitters through rtc and stay on; the clock switches left are the latch,
*   dump and slave switches, whose collectors sit one VBE below a level near vcc.
*   Threshold: the tdac sinks its currents at the input pair's emitters (ports thp, thn), not at the
*   master's loads nor at its tails. At the loads, the tdac's difference current stayed on the latch
*   once the input pair was off, and moved a +190 mV threshold by tens of mV as the latch decided (slicer
*   B of the slicer_tb_tran circuit resolved no +10 mV overdrive, debug run of its deck at typ). At the
*   split tails, the current of rdeg, set by the input, stayed while the tails' difference current fell
*   with the clock (B missed -10, -5 and -2 mV: bench slicer_tb_tran, typ). At the emitters the balance
*   (I_thp - I_thn) * rdeg/2 = vin holds whatever the tail current; with the pair always on its emitters
*   no longer jump with the clock, and at balance the pair sends equal currents into mop and mon in the
*   track phase, the hand-over and the latch phase alike. While the master latches, the pair's
*   difference current (the input less the threshold over rdeg + 2 re, 0.15 mA at 300 mV) flows against
*   the 1.2 mA latch. The master's load (rlm_l, the slave's 208 ohm) gives the latch 250 mV per side to
*   hold against it: with 150 ohm (the former split-tail master) an opposite outer symbol brought the
*   latched state down to 25 mV before the clock turned and the slave lost its hold at the hand-over
*   (the lane's errors at typ; replay of the lane's waves, benches/slicer_replay.py).
*   The master's output common mode is 0.6 mA * 208 ohm = 125 mV lower while it latches than while it
*   tracks (the latch tail flows in the loads only then); the slave's input pair rejects it.
*   Neutralisation: cneu_p/cneu_n give each master output the same capacitance to the slave output that
*   its own slave input device's base-collector capacitance does not reach; without them the slave's
*   first move after ckp rose kicked the master outputs by about 3 mV towards the previous decision,
*   and slicer A (code 64) missed +10 mV after -300 mV (debug run of the slicer_tb_tran deck, typ).
* Ports: inp inn ckp ckn outp outn thp thn vbt vcc vss  (as docs/blocks.md)
*   inp/inn: data from the ctle, common mode vcc - 0.25 to vcc - 0.35 V.
*   ckp/ckn: clock at level L2 (high vcc - VBE, 250 mV per side); each drives the bases of three npn13G2
*   Nx=1 switches, as before (ckp: two latch switches and the slave's input switch; ckn: two dump
*   switches and the slave's latch switch) at the same level, so the ckbuf and div2 #1 see the same
*   number of bases (the 5 GHz ckbuf's edges up to 1 ps slower at slow into these slicers: ckbuf_tb_tran
*   on 03c5d51 against the former slicer, 32.4 against 31.5 ps of rise).
*   outp/outn: level L1 (high vcc, low vcc - 0.25 V), outp high when the sample was above threshold.
*   thp/thn: the threshold inputs, the emitters of the master's input pair: thp that of qin_n (base inn),
*   thn that of qin_p (base inp), one VBE below the data. The tdac sinks I_thp from thp and I_thn from
*   thn; the threshold is Vth = (I_thp - I_thn) * rdeg/2: current sunk from thp moves it up.
* Must give: threshold set by the tdac, linear over +-(200 + 40) mV; a 5 mV overdrive resolved to a full
*   L1 output within the 200 ps clock period (row slicer_sens_drawn); clock to output about 40 ps; 250 mV
*   per side into one gray input or one dmx12 data input; every npn13G2 within 0.4 V of forward
*   base-collector bias (row soa_vbc, typ and slow; the aim at every corner) and 1.6 V of VCE.
*   vcc current: tails 3.0 mA (pair 0.6, master latch 1.2, slave 1.2) + the tdac's 0.29 mA through the
*   pair: 0.6 mA more a slicer than the split-tail master (2.4 mA); for the nine, an estimated 0.68 pJ/bit at
*   typ (9 x 0.6 mA x 2.5 V over 20 Gb/s; the lane not run on it).
*   Measured (schematic, estimated wire loads; benches/slicer_tb_tran.py at typ, slow, slow_cold, fast, at
*   slow with its power-up retry, on commit 93e1916 of branch svbc2, the same circuit as here; "before" is
*   the split-tail master: the former header (commit 4b3191a of branch slicerB), repair_slicer_vbc (commit
*   91ac0a5) and this bench at slow_cold on commit 2315f57): clock to output 9.36, 12.47, 10.52, 7.16 ps
*   (300 mV) and 15.97, 22.37, 16.95, 11.83 ps (10 mV after -300 mV); every overdrive down to 1 mV
*   resolved on both slicers (A at code 64, B at code 108, +193 mV), both signs, at every corner (sens_mv
*   1, 1, 1, 1; 2, 10, 1, 1 before: at slow B missed +5, +2 and +1 mV, at typ +1 mV); swing 244, 256, 262,
*   228 mV per side, high level within 5 mV of vcc; vcc current with the tdac 3.22, 3.10, 3.18, 3.26 mA
*   (2.62, 2.52, 2.57, 2.67 before; 2.59 at slow_cold on 2315f57); largest forward base-collector bias of
*   the signal path (vbc_max_v) 0.355, 0.365, 0.386, 0.343 V (0.528, 0.536, 0.529, 0.517 before; now the
*   master latch pair's, at its full swing; the latch and slave clock switches 0.34, 0.35, 0.36, 0.31 V,
*   the dump switches 0.09 V at most, the input pair's split tails 0.19 V at slow_cold and below zero
*   elsewhere); largest VCE 1.24, 1.17, 1.29, 1.29 V (1.32 at slow_cold before; the split tails reached
*   1.51 V at fast without rtc).
*   Not met (aim, slicer_tail_vbc): at slow_cold the master latch tail and the slave tail see 0.415 and
*   0.443 V of base-collector bias (vbc_tail_max_v 0.154, 0.097, 0.443, 0.112 V at the four corners; 0.409
*   and 0.435 before, slicer_tb_tran at slow_cold on 2315f57): their collectors sit two VBE below the
*   clock's high level, at vcc - 2 VBE, which at vcc 2.375 V and -20 C is some 0.44 V below vbt at the
*   crossing of ckp and ckn. An HBT tail on vbt cannot meet it there; a tail without a base-collector
*   junction (an sg13_lv NMOS on vbn) needs a vbn port on this block.
*   Threshold (slicer_tb_dc, commit 93e1916, same corners): LSB 4.401, 4.653, 4.370, 4.156 mV (4.419, 4.677,
*   4.388, 4.172 before), codes 0 and 127 at -281.5/+277.4, -297.7/+293.3, -279.6/+275.5, -265.9/+262.0
*   mV, INL 0.025 LSB at most (er 0.048), offset below 0.08 mV.
*   slicer_mc (threshold_error, 10 samples, commit 93e1916): 6.68, 9.36, 6.67, 6.93 mV at typ, slow,
*   slow_cold, fast (slow: sample 10, e2: +1.4 mV of er's level estimate, +2.8 of its LSB against er's
*   over 48 codes, the rest its zero and rounding); 7.36, 7.62, 6.59, 7.97 before, on other draws: the
*   kit's draws follow the netlist's device order and this block has five devices more. The former
*   master with five inert devices in their place (every common device on the same draw, a diagnostic
*   run): 8.63, 7.17, 7.38, 5.19 mV; sample by sample this master's error differs from it by +0.23 mV
*   on average over the 40 (1.75 mV rms): its offsets differ (the pair's tails at half the current)
*   and move each slicer's zero and codes, while its LSB against er's stays within 0.8 % of the former
*   master's (docs/failures.md, "Slicer with an always-on input pair").
* Neighbours: input capacitance per side about that of one npn13G2 Nx=1 degenerated (tens of fF);
*   each clock input drives the bases of three npn13G2 Nx=1 switches.
* Proven by: benches/slicer_tb_dc (benches/slicer_threshold.py), benches/slicer_tb_tran.py, slicer_mc
*   (benches/slicer_mc.py); benches/slicer_replay.py replays a lane run's waves (a debug bench, not run
*   on this master)
.subckt slicer inp inn ckp ckn outp outn thp thn vbt vcc vss
.param nmtail=3       ; input pair tail units of 100 uA per side (split tail, always on): 0.3 mA a side, so
+                     ; that each device stays on while the pair's difference current, (vin - Vth) over
+                     ; rdeg + 2 re, is below the side's tail plus its tdac current (0.15 mA at 300 mV from
+                     ; the threshold); the track gain rlm / (rdeg/2 + re) is still 0.19; half the former
+                     ; 0.6 mA a side, as the pair now draws its current in both clock phases
.param nltail=12      ; master latch tail units of 100 uA: 1.2 mA, as the former master's tails: 250 mV per
+                     ; side in rlm to hold against the pair's difference current while latching
.param nstail=12      ; slave tail units of 100 uA: 1.2 mA, 250 mV per side in rload_s
.param rtail_w=1u     ; tail emitter resistor of one 100 uA unit, as the bias unit (docs/interfaces.md)
.param rtail_l=4u     ; about 1.1 kohm, 0.11 V at 100 uA
.param rlm_w=2u       ; master load: 2 um wide rppd, 0.6 mA/um at most
.param rlm_l=1.35u    ; about 208 ohm, as the slave's load: latch swing 1.2 mA * 208 ohm = 250 mV per side and a
+                     ; track gain of 0.19 (rlm over rdeg/2 + re). At 0.9u (150 ohm, 180 mV) the master's latched
+                     ; state sank to 25 mV under an opposite outer symbol while it latched (the tdac's current
+                     ; and the charging of thp/thn through the input pair, 0.4 mA against the latch's 1.2 mA,
+                     ; its off device at 0.24 mA), and the slave lost its hold at the hand-over: 7 wrong of 87
+                     ; in the replay of the lane's waves (benches/slicer_replay.py, typ), 0 at 1.35u
.param rls_w=2u       ; slave load: 2 um wide rppd
.param rls_l=1.35u    ; about 208 ohm: output swing 1.2 mA * 208 ohm = 250 mV per side (level L1)
.param rdeg_w=2u      ; degeneration rppd, one half each side of the emitters' midpoint: 2u wide, so that
+                     ; its area (four times that of the 1u x 3.7u it replaces) halves its mismatch, which
+                     ; sets the LSB's (0.84 % rms for 1u x 3.7u, 0.40 % for 2u x 7.4u at slow_cold: kit's
+                     ; mismatch section, 40 draws each); the threshold's gain against er's is the
+                     ; outer thresholds' largest error after calibration (slicer_mc)
.param rdeg_l=7.65u   ; about 1.02 kohm a half, as 1u x 3.7u (its two heads are half as resistive at 2u):
+                     ; LSB = 2 Iu * rdeg/2; at 1u x 3.5u (970 ohm) the tdac's range reached only
+                     ; -249/+246 mV at slow_cold (slicer_tb_dc); at 1u x 3.7u -258/+254 mV
.param cneu_w=1.14u   ; neutralising cmim, the kit's smallest (MIM.a, 1.14 um): about 1.95 fF, near the
.param cneu_l=1.14u   ; base-collector capacitance of one npn13G2 Nx=1 (cjc + cjep + cbco of its card,
+                     ; 0.38 + 0.89 + 0.59 fF at zero bias)
.param nx_sw=1        ; one emitter for every switch and pair device: 0.3 to 1.2 mA, below peak fT current
.param rtc_w=1u       ; collector resistor of each input-pair tail: 1u x 3u rppd, about 0.85 kohm, 0.26 V at
.param rtc_l=3u       ; 0.3 mA: the tail's VCE 1.51 V at fast without it (slicer_tb_tran), its VBC still negative
+                     ; at typ, slow and fast and about 0.2 V at slow_cold
.param nx_dd=2        ; dump diode: two emitters for the 1.2 mA latch tail (0.6 mA an emitter, as a switch)
* estimated wire loads
cw_outp outp vss 8f   ; estimated wire load: 40 um of route to the gray or dmx12 input
cw_outn outn vss 8f   ; estimated wire load: 40 um of route to the gray or dmx12 input
cw_thp thp vss 4f     ; estimated wire load: 20 um of route to the tdac cascode
cw_thn thn vss 4f     ; estimated wire load: 20 um of route to the tdac cascode
* ---- master: tracks while ckn is high ----
* mop/mon: the master's outputs (load nodes). thn/thp: the input pair's emitters, side a (qin_p, base
* inp) and side b (qin_n, base inn), which are also the threshold inputs: a current sunk from thp
* flows through qin_n and lowers mop, so the input must rise to balance it. The input pair is always on
* (its split tails hang on thn and thp directly, no clock switch under it); the clock steers only the
* latch tail, to the latch (ckp high) or to the dump diode (ckn high).
xrload_mp vcc mop vss rppd w={rlm_w} l={rlm_l} b=0
xrload_mn vcc mon vss rppd w={rlm_w} l={rlm_l} b=0
xqin_p mon inp thn vss npn13G2 Nx={nx_sw}
xqin_n mop inn thp vss npn13G2 Nx={nx_sw}
xrdeg_p thn e_mid vss rppd w={rdeg_w} l={rdeg_l} b=0
xrdeg_n e_mid thp vss rppd w={rdeg_w} l={rdeg_l} b=0
xqlat_mp mon mop lat_m vss npn13G2 Nx={nx_sw}
xqlat_mn mop mon lat_m vss npn13G2 Nx={nx_sw}
xqck_mdp_a dmp ckn tail_ml vss npn13G2 Nx={nx_sw}
xqck_mdp_b dmp ckn tail_ml vss npn13G2 Nx={nx_sw}
xqck_mlat_a lat_m ckp tail_ml vss npn13G2 Nx={nx_sw}
xqck_mlat_b lat_m ckp tail_ml vss npn13G2 Nx={nx_sw}
xqtail_ma tail_ma vbt etail_ma vss npn13G2 Nx=1 m={nmtail}
xrtail_ma etail_ma vss vss rppd w={rtail_w} l={rtail_l} b=0 m={nmtail}
xqtail_mb tail_mb vbt etail_mb vss npn13G2 Nx=1 m={nmtail}
xrtail_mb etail_mb vss vss rppd w={rtail_w} l={rtail_l} b=0 m={nmtail}
* ---- slave: transparent while ckp is high ----
xrload_sp vcc outp vss rppd w={rls_w} l={rls_l} b=0
xrload_sn vcc outn vss rppd w={rls_w} l={rls_l} b=0
xqsin_p outn mop s_in vss npn13G2 Nx={nx_sw}
xqsin_n outp mon s_in vss npn13G2 Nx={nx_sw}
xqslat_p outn outp s_lat vss npn13G2 Nx={nx_sw}
xqslat_n outp outn s_lat vss npn13G2 Nx={nx_sw}
xqck_sin s_in ckp tail_s vss npn13G2 Nx={nx_sw}
xqck_slat s_lat ckn tail_s vss npn13G2 Nx={nx_sw}
xqtail_s tail_s vbt etail_s vss npn13G2 Nx=1 m={nstail}
xrtail_s etail_s vss vss rppd w={rtail_w} l={rtail_l} b=0 m={nstail}
* neutralisation of the slave input pair's base-collector capacitance: each master output also sees,
* through a cmim of the same value, the slave output that its own qsin collector does not drive, so
* the slave's first move after ckp rises couples equally into mop and mon
xcneu_p outp mop cap_cmim w={cneu_w} l={cneu_l}
xcneu_n outn mon cap_cmim w={cneu_w} l={cneu_l}
* ---- master latch tail and its dump (after the devices above, so that they keep their order) ----
* dump: a diode-connected npn13G2 from vcc, so the dump switches see a VCE of about one VBE
xqdump vcc vcc dmp vss npn13G2 Nx={nx_dd}
xqtail_ml tail_ml vbt etail_ml vss npn13G2 Nx=1 m={nltail}
xrtail_ml etail_ml vss vss rppd w={rtail_w} l={rtail_l} b=0 m={nltail}
* the input pair's split tails reach its emitters through rtc, which takes some 0.26 V of their VCE
xrtc_a thn tail_ma vss rppd w={rtc_w} l={rtc_l} b=0
xrtc_b thp tail_mb vss rppd w={rtc_w} l={rtc_l} b=0
.ends slicer
