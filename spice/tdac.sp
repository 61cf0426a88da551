* tdac: 7-bit threshold current DAC of one Lavrel slicer, offset binary (code 64 = zero threshold)
* Topology: binary-weighted sg13_lv_nmos current units (2^k copies of one unit for bit k; a unit is a
*   stack of ten 1u/0.5u devices) mirrored from vbn, each steered by an NMOS pair to the thp side (bit
*   high) or the thn side (bit low), plus always-on units (2 + max(-nofs, 0) on the thn side,
*   1 + max(nofs, 0) on the thp side); each side reaches the slicer through one npn13G2 cascode whose
*   base sits at vdd, so no sg13_lv node rises above vdd - VBE.
* Ports: c0 c1 c2 c3 c4 c5 c6 thp thn vbn vdd vss  (as docs/blocks.md)
*   c0..c6: code bits, CMOS 1.2 V levels, c0 the LSB. thp/thn: the slicer's threshold inputs, the
*   emitters of its master input pair (one VBE below the data: about 1.0 to 1.45 V over the corners
*   and the data swing). vbn: gate of the CMOS DAC unit (docs/interfaces.md).
* Must give: I_thp = Iu * (code + 1), I_thn = Iu * (129 - code), Iu about 2.2 uA (130 Iu = 0.29 mA in all,
*   drawn from vcc through the slicer's input pair and loads), so that with the slicer's rdeg half of
*   about 1 kohm the input-referred LSB is 2 Iu * rdeg/2, 4.1 to 4.7 mV, and the range +-64 LSB covers
*   +-259 mV at least (slicer_tb_dc at typ, slow, slow_cold, fast, schematic, branch slicerB commit
*   4b3191a and the commit before it alike: LSB 4.37, 4.48, 4.03, 4.33 mV; codes 0 and 127 at
*   -280/+275, -287/+282, -258/+254, -277/+273 mV; INL 0.02 LSB at most). With the five-device units
*   the range at slow_cold reached -258/+254 mV, short of 259; with the ten-device units (below) it is
*   -281/+276, and -267/+263 at fast the least.
*   With the slicer's 2u x 7.65u rdeg, the offsets below and the units of ten 1u/0.5u devices
*   (slicer_tb_dc at typ, slow, slow_cold, fast, schematic, this landing): LSB 4.419, 4.677, 4.388,
*   4.172 mV; codes 0 and 127 at -283/+278, -299/+295, -281/+276, -267/+263 mV without offset; er
*   (nofs 52) -168/+393, -178/+416, -167/+390, -158/+371 mV; INL 0.013 LSB at most (er 0.023). With the
*   units of five 0.5u/0.5u before (commit 0d57047): LSB 4.382, 4.518, 4.042, 4.315 mV, er -166/+390,
*   -172/+402, -153/+359, -164/+384 mV, zero at code 38.00 to 38.04, offset 25.93 to 25.96 LSB, LSB 0.999
*   of the plain tdac's; nofs +48 zero at code 40.0, -48 at 88.0 (threshold 23.95 LSB either way).
*   Unit size: the logic maps er's codes onto each data slicer's over some 50 codes (from each one's zero
*   to its threshold), so the mismatch of the units that those codes switch sets most of the threshold
*   error after adaptation (slicer_mc with the units' mismatch left out gave 2.4 to 5.7 mV worst of a
*   sample at slow_cold, against 3.6 to 10.4 with it). Ten 1u/0.5u devices in series (5 um^2 of gate, four
*   times the five 0.5u/0.5u before, at the same W/L and the vbn unit's length) halve the units'
*   mismatch: slicer_mc's worst of 10 samples 7.36 / 7.62 / 6.59 / 7.97 mV at typ / slow / slow_cold /
*   fast (9.16 / 7.77 / 10.43 / 6.83 with the five-device units on the same levels; Design failures,
*   "threshold_error on the levels of the CTLE's doublet"). Cost: four times the gate capacitance on vbn
*   (spice/bias.sp starts it faster) and 45 more devices a tdac.
*   vdd current: only the inverters' leakage and switching.
* Parameter nofs (default 0): a fixed threshold offset of |nofs| always-on units of the same unit devices,
*   on the thp side for nofs > 0 and on the thn side for nofs < 0, so that I_thp = Iu (code + 1 +
*   max(nofs, 0)), I_thn = Iu (129 - code + max(-nofs, 0)) and the threshold is (code - 64 + nofs/2) LSB.
*   spice/lavrel_rx.py (TDAC_OFFSET_UNITS) gives one to the error slicer er, nofs = 52 (+26 LSB: its 7-bit
*   range, at the data slicers' own LSB, spans about -38 to +63 LSB, -153 to +254 mV at slow_cold's
*   4.03 mV, and reaches the -1, +1 and +3 levels; its zero lies near code 38), and to the outer data
*   slicers, nofs = +48 (e2, o2) and -48 (e0, o0): +-24 LSB, so that each one's threshold (+-216 mV, some
*   54 codes from its zero at slow_cold) lies near the middle of its range and an offset of up to
*   about 20 codes (80 mV, 4 sigma of the slicers' mismatch at slow_cold) leaves both its zero and its
*   threshold in range (without it, 216 mV of threshold left 42 mV of the +-258 mV range at slow_cold
*   for the offset: slicer_mc at slow_cold, sample 9 of commit fb3cc09, e2 at -54 mV of offset clipped
*   at code 127, 21.5 mV short). The edge slicers and e1, o1 have none. The units are copies of the
*   DAC's own, so the offset tracks its LSB over the corners; the logic needs only each slicer's zero,
*   which the walk measures with its mismatch included.
* Proven by: benches/slicer_tb_dc (benches/slicer_threshold.py), through the slicer's threshold;
*   benches/slicer_tb_tran.py (slicer A's tdac: mos_vmax_v, the highest voltage on its sg13_lv devices)
.subckt tdac c0 c1 c2 c3 c4 c5 c6 thp thn vbn vdd vss nofs=0
.param wu=1u          ; DAC unit: ten 1u/0.5u in series (W/L 0.2) at the vbn unit's gate voltage, about
*                       2.2 uA; 5 um^2 of gate against the units' mismatch (above)
.param lu=0.5u        ; the vbn unit's length (2u/0.5u at 50 uA): Iu then follows it within 12 % over corners
.param wsw=0.3u       ; steering switch of one unit: 0.3u/0.13u, a few mV of drop at 2.2 uA
.param lsw=0.13u      ; minimum length: the switch only steers
.param winvn=0.3u     ; code-bit inverter nmos (makes the complement that drives the thn-side switch)
.param winvp=0.6u     ; code-bit inverter pmos, twice the nmos for equal edges
.param linv=0.13u     ; inverter length: minimum
.param nxc=4          ; cascode: 4 emitters, lower VBE at up to 0.3 mA (headroom for the units at slow_cold)
* ---- complements of the code bits ----
xminv_n0 cb0 c0 vss vss sg13_lv_nmos w={winvn} l={linv}
xminv_p0 cb0 c0 vdd vdd sg13_lv_pmos w={winvp} l={linv}
xminv_n1 cb1 c1 vss vss sg13_lv_nmos w={winvn} l={linv}
xminv_p1 cb1 c1 vdd vdd sg13_lv_pmos w={winvp} l={linv}
xminv_n2 cb2 c2 vss vss sg13_lv_nmos w={winvn} l={linv}
xminv_p2 cb2 c2 vdd vdd sg13_lv_pmos w={winvp} l={linv}
xminv_n3 cb3 c3 vss vss sg13_lv_nmos w={winvn} l={linv}
xminv_p3 cb3 c3 vdd vdd sg13_lv_pmos w={winvp} l={linv}
xminv_n4 cb4 c4 vss vss sg13_lv_nmos w={winvn} l={linv}
xminv_p4 cb4 c4 vdd vdd sg13_lv_pmos w={winvp} l={linv}
xminv_n5 cb5 c5 vss vss sg13_lv_nmos w={winvn} l={linv}
xminv_p5 cb5 c5 vdd vdd sg13_lv_pmos w={winvp} l={linv}
xminv_n6 cb6 c6 vss vss sg13_lv_nmos w={winvn} l={linv}
xminv_p6 cb6 c6 vdd vdd sg13_lv_pmos w={winvp} l={linv}
* ---- current units and their steering pairs ----
* A unit is a stack of ten devices of wu/lu in series (xmu<k>_1 at the drain .. xmu<k>_10 at vss),
* the same length as the vbn unit, so Iu tracks the reference over temperature; bit k has m = 2^k.
xmu0_1 u0 vbn u0_1 vss sg13_lv_nmos w={wu} l={lu} m=1
xmu0_2 u0_1 vbn u0_2 vss sg13_lv_nmos w={wu} l={lu} m=1
xmu0_3 u0_2 vbn u0_3 vss sg13_lv_nmos w={wu} l={lu} m=1
xmu0_4 u0_3 vbn u0_4 vss sg13_lv_nmos w={wu} l={lu} m=1
xmu0_5 u0_4 vbn u0_5 vss sg13_lv_nmos w={wu} l={lu} m=1
xmu0_6 u0_5 vbn u0_6 vss sg13_lv_nmos w={wu} l={lu} m=1
xmu0_7 u0_6 vbn u0_7 vss sg13_lv_nmos w={wu} l={lu} m=1
xmu0_8 u0_7 vbn u0_8 vss sg13_lv_nmos w={wu} l={lu} m=1
xmu0_9 u0_8 vbn u0_9 vss sg13_lv_nmos w={wu} l={lu} m=1
xmu0_10 u0_9 vbn vss vss sg13_lv_nmos w={wu} l={lu} m=1
xmsp0 sum_p c0 u0 vss sg13_lv_nmos w={wsw} l={lsw} m=1
xmsn0 sum_n cb0 u0 vss sg13_lv_nmos w={wsw} l={lsw} m=1
xmu1_1 u1 vbn u1_1 vss sg13_lv_nmos w={wu} l={lu} m=2
xmu1_2 u1_1 vbn u1_2 vss sg13_lv_nmos w={wu} l={lu} m=2
xmu1_3 u1_2 vbn u1_3 vss sg13_lv_nmos w={wu} l={lu} m=2
xmu1_4 u1_3 vbn u1_4 vss sg13_lv_nmos w={wu} l={lu} m=2
xmu1_5 u1_4 vbn u1_5 vss sg13_lv_nmos w={wu} l={lu} m=2
xmu1_6 u1_5 vbn u1_6 vss sg13_lv_nmos w={wu} l={lu} m=2
xmu1_7 u1_6 vbn u1_7 vss sg13_lv_nmos w={wu} l={lu} m=2
xmu1_8 u1_7 vbn u1_8 vss sg13_lv_nmos w={wu} l={lu} m=2
xmu1_9 u1_8 vbn u1_9 vss sg13_lv_nmos w={wu} l={lu} m=2
xmu1_10 u1_9 vbn vss vss sg13_lv_nmos w={wu} l={lu} m=2
xmsp1 sum_p c1 u1 vss sg13_lv_nmos w={wsw} l={lsw} m=2
xmsn1 sum_n cb1 u1 vss sg13_lv_nmos w={wsw} l={lsw} m=2
xmu2_1 u2 vbn u2_1 vss sg13_lv_nmos w={wu} l={lu} m=4
xmu2_2 u2_1 vbn u2_2 vss sg13_lv_nmos w={wu} l={lu} m=4
xmu2_3 u2_2 vbn u2_3 vss sg13_lv_nmos w={wu} l={lu} m=4
xmu2_4 u2_3 vbn u2_4 vss sg13_lv_nmos w={wu} l={lu} m=4
xmu2_5 u2_4 vbn u2_5 vss sg13_lv_nmos w={wu} l={lu} m=4
xmu2_6 u2_5 vbn u2_6 vss sg13_lv_nmos w={wu} l={lu} m=4
xmu2_7 u2_6 vbn u2_7 vss sg13_lv_nmos w={wu} l={lu} m=4
xmu2_8 u2_7 vbn u2_8 vss sg13_lv_nmos w={wu} l={lu} m=4
xmu2_9 u2_8 vbn u2_9 vss sg13_lv_nmos w={wu} l={lu} m=4
xmu2_10 u2_9 vbn vss vss sg13_lv_nmos w={wu} l={lu} m=4
xmsp2 sum_p c2 u2 vss sg13_lv_nmos w={wsw} l={lsw} m=4
xmsn2 sum_n cb2 u2 vss sg13_lv_nmos w={wsw} l={lsw} m=4
xmu3_1 u3 vbn u3_1 vss sg13_lv_nmos w={wu} l={lu} m=8
xmu3_2 u3_1 vbn u3_2 vss sg13_lv_nmos w={wu} l={lu} m=8
xmu3_3 u3_2 vbn u3_3 vss sg13_lv_nmos w={wu} l={lu} m=8
xmu3_4 u3_3 vbn u3_4 vss sg13_lv_nmos w={wu} l={lu} m=8
xmu3_5 u3_4 vbn u3_5 vss sg13_lv_nmos w={wu} l={lu} m=8
xmu3_6 u3_5 vbn u3_6 vss sg13_lv_nmos w={wu} l={lu} m=8
xmu3_7 u3_6 vbn u3_7 vss sg13_lv_nmos w={wu} l={lu} m=8
xmu3_8 u3_7 vbn u3_8 vss sg13_lv_nmos w={wu} l={lu} m=8
xmu3_9 u3_8 vbn u3_9 vss sg13_lv_nmos w={wu} l={lu} m=8
xmu3_10 u3_9 vbn vss vss sg13_lv_nmos w={wu} l={lu} m=8
xmsp3 sum_p c3 u3 vss sg13_lv_nmos w={wsw} l={lsw} m=8
xmsn3 sum_n cb3 u3 vss sg13_lv_nmos w={wsw} l={lsw} m=8
xmu4_1 u4 vbn u4_1 vss sg13_lv_nmos w={wu} l={lu} m=16
xmu4_2 u4_1 vbn u4_2 vss sg13_lv_nmos w={wu} l={lu} m=16
xmu4_3 u4_2 vbn u4_3 vss sg13_lv_nmos w={wu} l={lu} m=16
xmu4_4 u4_3 vbn u4_4 vss sg13_lv_nmos w={wu} l={lu} m=16
xmu4_5 u4_4 vbn u4_5 vss sg13_lv_nmos w={wu} l={lu} m=16
xmu4_6 u4_5 vbn u4_6 vss sg13_lv_nmos w={wu} l={lu} m=16
xmu4_7 u4_6 vbn u4_7 vss sg13_lv_nmos w={wu} l={lu} m=16
xmu4_8 u4_7 vbn u4_8 vss sg13_lv_nmos w={wu} l={lu} m=16
xmu4_9 u4_8 vbn u4_9 vss sg13_lv_nmos w={wu} l={lu} m=16
xmu4_10 u4_9 vbn vss vss sg13_lv_nmos w={wu} l={lu} m=16
xmsp4 sum_p c4 u4 vss sg13_lv_nmos w={wsw} l={lsw} m=16
xmsn4 sum_n cb4 u4 vss sg13_lv_nmos w={wsw} l={lsw} m=16
xmu5_1 u5 vbn u5_1 vss sg13_lv_nmos w={wu} l={lu} m=32
xmu5_2 u5_1 vbn u5_2 vss sg13_lv_nmos w={wu} l={lu} m=32
xmu5_3 u5_2 vbn u5_3 vss sg13_lv_nmos w={wu} l={lu} m=32
xmu5_4 u5_3 vbn u5_4 vss sg13_lv_nmos w={wu} l={lu} m=32
xmu5_5 u5_4 vbn u5_5 vss sg13_lv_nmos w={wu} l={lu} m=32
xmu5_6 u5_5 vbn u5_6 vss sg13_lv_nmos w={wu} l={lu} m=32
xmu5_7 u5_6 vbn u5_7 vss sg13_lv_nmos w={wu} l={lu} m=32
xmu5_8 u5_7 vbn u5_8 vss sg13_lv_nmos w={wu} l={lu} m=32
xmu5_9 u5_8 vbn u5_9 vss sg13_lv_nmos w={wu} l={lu} m=32
xmu5_10 u5_9 vbn vss vss sg13_lv_nmos w={wu} l={lu} m=32
xmsp5 sum_p c5 u5 vss sg13_lv_nmos w={wsw} l={lsw} m=32
xmsn5 sum_n cb5 u5 vss sg13_lv_nmos w={wsw} l={lsw} m=32
xmu6_1 u6 vbn u6_1 vss sg13_lv_nmos w={wu} l={lu} m=64
xmu6_2 u6_1 vbn u6_2 vss sg13_lv_nmos w={wu} l={lu} m=64
xmu6_3 u6_2 vbn u6_3 vss sg13_lv_nmos w={wu} l={lu} m=64
xmu6_4 u6_3 vbn u6_4 vss sg13_lv_nmos w={wu} l={lu} m=64
xmu6_5 u6_4 vbn u6_5 vss sg13_lv_nmos w={wu} l={lu} m=64
xmu6_6 u6_5 vbn u6_6 vss sg13_lv_nmos w={wu} l={lu} m=64
xmu6_7 u6_6 vbn u6_7 vss sg13_lv_nmos w={wu} l={lu} m=64
xmu6_8 u6_7 vbn u6_8 vss sg13_lv_nmos w={wu} l={lu} m=64
xmu6_9 u6_8 vbn u6_9 vss sg13_lv_nmos w={wu} l={lu} m=64
xmu6_10 u6_9 vbn vss vss sg13_lv_nmos w={wu} l={lu} m=64
xmsp6 sum_p c6 u6 vss sg13_lv_nmos w={wsw} l={lsw} m=64
xmsn6 sum_n cb6 u6 vss sg13_lv_nmos w={wsw} l={lsw} m=64
* always-on units, each side through a switch held on: 2 + max(-nofs, 0) on the thn side and
* 1 + max(nofs, 0) on the thp side, so that code 64 gives I_thp = I_thn (64 + 1 = 63 + 2) and nofs moves
* the threshold by nofs/2 LSB. (A tdac without an offset needs the one unit more on each side: a group of
* m = 0 leaves ngspice's operating point singular, and the sign-off netlist keeps no .if of a parameter.)
xmu_on_1 u_on vbn u_on_1 vss sg13_lv_nmos w={wu} l={lu} m={2+max(-nofs,0)}
xmu_on_2 u_on_1 vbn u_on_2 vss sg13_lv_nmos w={wu} l={lu} m={2+max(-nofs,0)}
xmu_on_3 u_on_2 vbn u_on_3 vss sg13_lv_nmos w={wu} l={lu} m={2+max(-nofs,0)}
xmu_on_4 u_on_3 vbn u_on_4 vss sg13_lv_nmos w={wu} l={lu} m={2+max(-nofs,0)}
xmu_on_5 u_on_4 vbn u_on_5 vss sg13_lv_nmos w={wu} l={lu} m={2+max(-nofs,0)}
xmu_on_6 u_on_5 vbn u_on_6 vss sg13_lv_nmos w={wu} l={lu} m={2+max(-nofs,0)}
xmu_on_7 u_on_6 vbn u_on_7 vss sg13_lv_nmos w={wu} l={lu} m={2+max(-nofs,0)}
xmu_on_8 u_on_7 vbn u_on_8 vss sg13_lv_nmos w={wu} l={lu} m={2+max(-nofs,0)}
xmu_on_9 u_on_8 vbn u_on_9 vss sg13_lv_nmos w={wu} l={lu} m={2+max(-nofs,0)}
xmu_on_10 u_on_9 vbn vss vss sg13_lv_nmos w={wu} l={lu} m={2+max(-nofs,0)}
xmsn_on sum_n vdd u_on vss sg13_lv_nmos w={wsw} l={lsw} m={2+max(-nofs,0)}
xmu_of_1 u_of vbn u_of_1 vss sg13_lv_nmos w={wu} l={lu} m={1+max(nofs,0)}
xmu_of_2 u_of_1 vbn u_of_2 vss sg13_lv_nmos w={wu} l={lu} m={1+max(nofs,0)}
xmu_of_3 u_of_2 vbn u_of_3 vss sg13_lv_nmos w={wu} l={lu} m={1+max(nofs,0)}
xmu_of_4 u_of_3 vbn u_of_4 vss sg13_lv_nmos w={wu} l={lu} m={1+max(nofs,0)}
xmu_of_5 u_of_4 vbn u_of_5 vss sg13_lv_nmos w={wu} l={lu} m={1+max(nofs,0)}
xmu_of_6 u_of_5 vbn u_of_6 vss sg13_lv_nmos w={wu} l={lu} m={1+max(nofs,0)}
xmu_of_7 u_of_6 vbn u_of_7 vss sg13_lv_nmos w={wu} l={lu} m={1+max(nofs,0)}
xmu_of_8 u_of_7 vbn u_of_8 vss sg13_lv_nmos w={wu} l={lu} m={1+max(nofs,0)}
xmu_of_9 u_of_8 vbn u_of_9 vss sg13_lv_nmos w={wu} l={lu} m={1+max(nofs,0)}
xmu_of_10 u_of_9 vbn vss vss sg13_lv_nmos w={wu} l={lu} m={1+max(nofs,0)}
xmsp_of sum_p vdd u_of vss sg13_lv_nmos w={wsw} l={lsw} m={1+max(nofs,0)}
* ---- cascodes to the slicer: base at vdd, so no sg13_lv node rises above vdd - VBE ----
xqcas_p thp vdd sum_p vss npn13G2 Nx={nxc}
xqcas_n thn vdd sum_n vss npn13G2 Nx={nxc}
.ends tdac
