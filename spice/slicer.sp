* slicer: CML master-slave latch of npn13G2, the PAM4 sampler of the Lavrel receive slice
* Topology: master = emitter-degenerated input pair on split tails (rppd rdeg between the emitters,
*   so the degeneration carries no DC current) + cross-coupled latch pair, clock-steered by npn13G2
*   switches; slave = plain CML latch (input pair + latch pair on one clock-steered tail); rppd loads.
*   The master samples when ckp rises (it tracks while ckn is high, latches while ckp is high); the slave
*   is transparent while ckp is high, so outp/outn change just after ckp rises. Odd-phase slicers take
*   the clock with ckp and ckn swapped.
* Ports: inp inn ckp ckn outp outn thp thn vbt vcc vss  (as docs/blocks.md)
*   inp/inn: data from the ctle, common mode vcc - 0.25 to vcc - 0.35 V.
*   ckp/ckn: clock at level L2 (high vcc - VBE, 250 mV per side).
*   outp/outn: level L1 (high vcc, low vcc - 0.25 V), outp high when the sample was above threshold.
*   thp/thn: the master's load nodes (thp is the master's positive output). The tdac sinks I_thp from
*   thp and I_thn from thn; the threshold is Vth = (I_thp - I_thn) * (rdeg/2 + re), re = VT/Ic of one
*   input device: current sunk from thp moves the threshold up.
* Must give: threshold set by the tdac, linear over +-(200 + 40) mV; a 10 mV overdrive resolved to a full
*   L1 output within the 200 ps clock period; clock to output about 40 ps; 250 mV per side into one gray
*   input or one dmx12 data input. vcc current: tails 2.4 mA (+ the tdac's 0.32 mA through the loads).
* Neighbours: input capacitance per side about that of one npn13G2 Nx=1 degenerated (tens of fF, see
*   benches/slicer_tb_tran.sp); each clock input drives the bases of three npn13G2 Nx=1 switches.
* Proven by: benches/slicer_tb_dc (benches/slicer_threshold.py), benches/slicer_tb_tran.sp
.subckt slicer inp inn ckp ckn outp outn thp thn vbt vcc vss
.param nmtail=6       ; master tail units of 100 uA per side (split tail): 0.6 mA a side, 1.2 mA in all
.param nstail=12      ; slave tail units of 100 uA: 1.2 mA, 250 mV per side in rload_s
.param rtail_w=1u     ; tail emitter resistor of one 100 uA unit, as the bias unit (docs/interfaces.md)
.param rtail_l=4u     ; about 1.1 kohm, 0.11 V at 100 uA
.param rlm_w=2u       ; master load: 2 um wide rppd, 0.6 mA/um at most
.param rlm_l=0.9u     ; about 150 ohm: latch swing 1.2 mA * 150 ohm = 180 mV per side; the track-phase time
+                     ; constant 150 ohm * C(thp) stays near 7 ps, so 10 mV after -300 mV settles in 40 ps
.param rls_w=2u       ; slave load: 2 um wide rppd
.param rls_l=1.35u    ; about 208 ohm: output swing 1.2 mA * 208 ohm = 250 mV per side (level L1)
.param rdeg_w=1u      ; degeneration rppd, one half each side of the emitters' midpoint
.param rdeg_l=3.5u    ; about 970 ohm a half: rdeg/2 + re = 1 kohm, LSB = 2 Iu * 1 kohm = 4.5 mV at Iu 2.2 uA
.param nx_sw=1        ; one emitter for every switch and pair device: 0.6 to 1.2 mA, below peak fT current
* estimated wire loads
cw_outp outp vss 8f   ; estimated wire load: 40 um of route to the gray or dmx12 input
cw_outn outn vss 8f   ; estimated wire load: 40 um of route to the gray or dmx12 input
cw_thp thp vss 4f     ; estimated wire load: 20 um of route to the tdac
cw_thn thn vss 4f     ; estimated wire load: 20 um of route to the tdac
* ---- master: tracks while ckn is high ----
* mop/mon: the master's outputs (load nodes). thn/thp: its split tails, side a (qin_p, base inp) and
* side b (qin_n, base inn), which are also the threshold inputs: a current sunk from thp (side b)
* flows through qin_n while the master tracks and lowers mop, so the input must rise to balance it.
xrload_mp vcc mop vss rppd w={rlm_w} l={rlm_l} b=0
xrload_mn vcc mon vss rppd w={rlm_w} l={rlm_l} b=0
xqin_p mon inp e_inp vss npn13G2 Nx={nx_sw}
xqin_n mop inn e_inn vss npn13G2 Nx={nx_sw}
xrdeg_p e_inp e_mid vss rppd w={rdeg_w} l={rdeg_l} b=0
xrdeg_n e_mid e_inn vss rppd w={rdeg_w} l={rdeg_l} b=0
xqlat_mp mon mop lat_m vss npn13G2 Nx={nx_sw}
xqlat_mn mop mon lat_m vss npn13G2 Nx={nx_sw}
xqck_min_a e_inp ckn thn vss npn13G2 Nx={nx_sw}
xqck_min_b e_inn ckn thp vss npn13G2 Nx={nx_sw}
xqck_mlat_a lat_m ckp thn vss npn13G2 Nx={nx_sw}
xqck_mlat_b lat_m ckp thp vss npn13G2 Nx={nx_sw}
xqtail_ma thn vbt etail_ma vss npn13G2 Nx=1 m={nmtail}
xrtail_ma etail_ma vss vss rppd w={rtail_w} l={rtail_l} b=0 m={nmtail}
xqtail_mb thp vbt etail_mb vss npn13G2 Nx=1 m={nmtail}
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
* through a device of the same size with its emitter tied to its base (never on), the slave output
* that qsin's collector does not drive, so the slave's first move after ckp rises couples equally into
* mop and mon
xqneu_p outp mop mop vss npn13G2 Nx={nx_sw}
xqneu_n outn mon mon vss npn13G2 Nx={nx_sw}
.ends slicer
