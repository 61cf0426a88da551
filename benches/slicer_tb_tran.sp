* slicer_tb_tran: the slicer's clock-to-output delay, sensitivity, swing and current at 5 GHz
* What it shows: two slicers, A at code 64 (threshold near 0) and B at code 108 (threshold near +200 mV),
*   each with its own tdac and each output into the t0 input of a real gray block (the heaviest gray
*   input: two upper-quad bases per side). The clock comes from a bench source (L2 levels, 250 mV per side,
*   50 ohm per side, 20 ps linear ramps = 16 ps 10-90 %) through a real ckbuf, which also drives six more
*   slicers as the rest of its fan-out of eight. First a DC sweep (clock static, master transparent) finds
*   each slicer's own threshold; the input is then that threshold plus an overdrive pattern: for each
*   sampling edge k a symbol of overdrive od_k (+-300, +-10, +-5, +-2, +-1 mV) centred on the edge,
*   after a symbol of 300 mV of the opposite sign (the hardest history), 100 ps symbols, 20 ps ramps,
*   50 ohm per side, common mode vcc - 0.3 V. A decision is correct when, 160 ps after its edge (within
*   the clock period), the output has the sign of od_k and at least 80 % of the full differential swing.
* Figures: tclkq_ps (clock crossing at slicer A's pins to output crossing, mean of the four 300 mV
*   decisions), tclkq_10mv_ps (the same for the two 10 mV ones), sens_mv (smallest overdrive that it and
*   every larger one resolve correctly on both slicers, both signs; 1000 if even 300 mV fails), swing_mv
*   (smallest output swing per side of the two slicers), ivcc_ma and ivdd_ma (slicer A with its tdac:
*   vcc current, and the tdac's vdd current, averaged over the run), thr_a_mv, thr_b_mv (the thresholds).
* Run: signoff sim signoff/lavrel.toml slicer_tb_tran --corner typ
.param tper=200p      ; 5 GHz clock
.param tramp=20p      ; clock and data ramps, 0-100 %
.param vl2hi='vcc-0.9' vl2lo='vcc-1.15'  ; L2 levels at the ckbuf input: vcc - VBE, 250 mV per side
.param vcm='vcc-0.3'  ; data common mode, the middle of the ctle's range
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvss vss 0 0
* slicer A and its tdac on their own supply sources, to measure their current
vvcc_a vcc_a 0 {vcc}
vvdd_a vdd_a 0 {vdd}
iref_in vcc iref 100u
xbias iref vbt vbn vcc vdd vss bias
* starting guess for the bias loop: without it the first operating point fails at typ
.nodeset v(vbt)=0.9 v(vbn)=0.55
* ---- clock: bench source at L2 through 50 ohm into the ckbuf; ckp rises at 0, 200 ps, ... ----
vckp_s ckp_s 0 pulse({vl2lo} {vl2hi} 0 {tramp} {tramp} {tper/2-tramp} {tper})
vckn_s ckn_s 0 pulse({vl2hi} {vl2lo} 0 {tramp} {tramp} {tper/2-tramp} {tper})
rckp ckp_s ckb_inp 50
rckn ckn_s ckb_inn 50
xckbuf ckb_inp ckb_inn ckp ckn vbt vcc vss ckbuf
cw_ckp ckp vss 40f     ; estimated wire load: the clock route to eight slicers (ckbuf's stated load)
cw_ckn ckn vss 40f     ; estimated wire load: the clock route to eight slicers (ckbuf's stated load)
* ---- data: vth_x (each slicer's threshold, set after the DC sweep) plus the overdrive vod ----
vth_a vth_a 0 0
vth_b vth_b 0 0.2
einp_a inp_a_s 0 vol='vcm+(v(vth_a)+v(vod))/2'
einn_a inn_a_s 0 vol='vcm-(v(vth_a)+v(vod))/2'
einp_b inp_b_s 0 vol='vcm+(v(vth_b)+v(vod))/2'
einn_b inn_b_s 0 vol='vcm-(v(vth_b)+v(vod))/2'
rsp_a inp_a_s inp_a 50
rsn_a inn_a_s inn_a 50
rsp_b inp_b_s inp_b 50
rsn_b inn_b_s inn_b 50
* overdrive pattern (V): 0 at t = 0 (the DC sweep sees none), then the symbols described above; the
* sampling edges at the slicers lie near 435 ps + k * 200 ps (25 ps of ckbuf delay assumed)
vod vod 0 pwl(
+ 0.0p 0.0000 100.0p -0.3000 375.0p -0.3000 395.0p 0.3000
+ 475.0p 0.3000 495.0p 0.3000 575.0p 0.3000 595.0p -0.3000
+ 675.0p -0.3000 695.0p -0.3000 775.0p -0.3000 795.0p 0.3000
+ 875.0p 0.3000 895.0p 0.3000 975.0p 0.3000 995.0p -0.3000
+ 1075.0p -0.3000 1095.0p -0.3000 1175.0p -0.3000 1195.0p 0.0100
+ 1275.0p 0.0100 1295.0p 0.3000 1375.0p 0.3000 1395.0p -0.0100
+ 1475.0p -0.0100 1495.0p -0.3000 1575.0p -0.3000 1595.0p 0.0050
+ 1675.0p 0.0050 1695.0p 0.3000 1775.0p 0.3000 1795.0p -0.0050
+ 1875.0p -0.0050 1895.0p -0.3000 1975.0p -0.3000 1995.0p 0.0020
+ 2075.0p 0.0020 2095.0p 0.3000 2175.0p 0.3000 2195.0p -0.0020
+ 2275.0p -0.0020 2295.0p -0.3000 2375.0p -0.3000 2395.0p 0.0010
+ 2475.0p 0.0010 2495.0p 0.3000 2575.0p 0.3000 2595.0p -0.0010
+ 2675.0p -0.0010 2695.0p 0.3000 )
* ---- the two slicers under test and their tdacs: A code 64, B code 108 (1101100) ----
xs_a inp_a inn_a ckp ckn outp_a outn_a thp_a thn_a vbt vcc_a vss slicer
xd_a vss vss vss vss vss vss vdd_a thp_a thn_a vbn vdd_a vss vcc_a tdac
xs_b inp_b inn_b ckp ckn outp_b outn_b thp_b thn_b vbt vcc vss slicer
xd_b vss vss vdd vdd vss vdd vdd thp_b thn_b vbn vdd vss vcc tdac
* loads: the t0 input of a gray block each; its t1 and t2 held at L1 by bench sources through 50 ohm
vt1p lt1p_s 0 {vcc}
vt1n lt1n_s 0 {vcc-0.25}
rt1p lt1p_s lt1p 50
rt1n lt1n_s lt1n 50
xgray_a outp_a outn_a lt1p lt1n lt1p lt1n msb_ap msb_an lsb_ap lsb_an vbt vcc vss gray
xgray_b outp_b outn_b lt1p lt1n lt1p lt1n msb_bp msb_bn lsb_bp lsb_bn vbt vcc vss gray
* the rest of the ckbuf's fan-out: six slicers with a static input of +-50 mV
vdum_p dum_p 0 {vcm+0.025}
vdum_n dum_n 0 {vcm-0.025}
xs_d1 dum_p dum_n ckp ckn od1p od1n td1p td1n vbt vcc vss slicer
xs_d2 dum_p dum_n ckp ckn od2p od2n td2p td2n vbt vcc vss slicer
xs_d3 dum_p dum_n ckp ckn od3p od3n td3p td3n vbt vcc vss slicer
xs_d4 dum_p dum_n ckp ckn od4p od4n td4p td4n vbt vcc vss slicer
xs_d5 dum_p dum_n ckp ckn od5p od5n td5p td5n vbt vcc vss slicer
xs_d6 dum_p dum_n ckp ckn od6p od6n td6p td6n vbt vcc vss slicer
.control
* thresholds: clock static at t = 0 values (ckp low: master transparent), input swept
dc vth_a -0.1 0.1 0.001
let thr_a = 99
meas dc thr_a when v(thp_a)=v(thn_a)
if thr_a > 1
  echo "Error: threshold of slicer A not found in -100..100 mV"
  quit 1
end
set thr_a_s = "$&thr_a"
dc vth_b 0.05 0.35 0.001
let thr_b = 99
meas dc thr_b when v(thp_b)=v(thn_b)
if thr_b > 1
  echo "Error: threshold of slicer B not found in 50..350 mV"
  quit 1
end
set thr_b_s = "$&thr_b"
alter vth_a dc = $thr_a_s
alter vth_b dc = $thr_b_s
* tstep 1 ps, tmax 0.5 ps: a 1 mV decision regenerates from a few uV; the edges need sub-ps steps
tran 1p 2855p 0 0.5p
let vda = v(outp_a)-v(outn_a)
let vdb = v(outp_b)-v(outn_b)
meas tran voa0 find vda at=595p
meas tran vob0 find vdb at=595p
meas tran voa1 find vda at=795p
meas tran vob1 find vdb at=795p
meas tran voa2 find vda at=995p
meas tran vob2 find vdb at=995p
meas tran voa3 find vda at=1195p
meas tran vob3 find vdb at=1195p
meas tran voa4 find vda at=1395p
meas tran vob4 find vdb at=1395p
meas tran voa5 find vda at=1595p
meas tran vob5 find vdb at=1595p
meas tran voa6 find vda at=1795p
meas tran vob6 find vdb at=1795p
meas tran voa7 find vda at=1995p
meas tran vob7 find vdb at=1995p
meas tran voa8 find vda at=2195p
meas tran vob8 find vdb at=2195p
meas tran voa9 find vda at=2395p
meas tran vob9 find vdb at=2395p
meas tran voa10 find vda at=2595p
meas tran vob10 find vdb at=2595p
meas tran voa11 find vda at=2795p
meas tran vob11 find vdb at=2795p
meas tran vpa_hi find v(outp_a) at=625p
meas tran vpa_lo find v(outp_a) at=825p
meas tran vna_hi find v(outn_a) at=825p
meas tran vna_lo find v(outn_a) at=625p
meas tran vpb_hi find v(outp_b) at=625p
meas tran vpb_lo find v(outp_b) at=825p
meas tran vnb_hi find v(outn_b) at=825p
meas tran vnb_lo find v(outn_b) at=625p
let sw = vector(4)
let sw[0] = vpa_hi-vpa_lo
let sw[1] = vna_hi-vna_lo
let sw[2] = vpb_hi-vpb_lo
let sw[3] = vnb_hi-vnb_lo
let swing_v = vecmin(sw)
let swing_mv = swing_v*1000
let vfull = 0.8*2*swing_v
let ok = vector(12)
let ok[0] = (1*voa0 >= vfull) & (1*vob0 >= vfull)
let ok[1] = (-1*voa1 >= vfull) & (-1*vob1 >= vfull)
let ok[2] = (1*voa2 >= vfull) & (1*vob2 >= vfull)
let ok[3] = (-1*voa3 >= vfull) & (-1*vob3 >= vfull)
let ok[4] = (1*voa4 >= vfull) & (1*vob4 >= vfull)
let ok[5] = (-1*voa5 >= vfull) & (-1*vob5 >= vfull)
let ok[6] = (1*voa6 >= vfull) & (1*vob6 >= vfull)
let ok[7] = (-1*voa7 >= vfull) & (-1*vob7 >= vfull)
let ok[8] = (1*voa8 >= vfull) & (1*vob8 >= vfull)
let ok[9] = (-1*voa9 >= vfull) & (-1*vob9 >= vfull)
let ok[10] = (1*voa10 >= vfull) & (1*vob10 >= vfull)
let ok[11] = (-1*voa11 >= vfull) & (-1*vob11 >= vfull)
* sens: walk the overdrives from 300 mV down; stop at the first that fails
let sens_mv = 1000
let walk = 1
if walk & ok[0] & ok[1] & ok[2] & ok[3]
  let sens_mv = 300
else
  let walk = 0
end
if walk & ok[4] & ok[5]
  let sens_mv = 10
else
  let walk = 0
end
if walk & ok[6] & ok[7]
  let sens_mv = 5
else
  let walk = 0
end
if walk & ok[8] & ok[9]
  let sens_mv = 2
else
  let walk = 0
end
if walk & ok[10] & ok[11]
  let sens_mv = 1
end
let tck0 = -1
meas tran tck0 when v(ckp)=v(ckn) rise=1 from=375p to=475p
let tq0 = -1
meas tran tq0 when v(outp_a)=v(outn_a) cross=1 from=375p to=585p
if (tck0 < 0) | (tq0 < 0)
  echo "Error: clock or output crossing 0 not found"
  quit 1
end
let tck1 = -1
meas tran tck1 when v(ckp)=v(ckn) rise=1 from=575p to=675p
let tq1 = -1
meas tran tq1 when v(outp_a)=v(outn_a) cross=1 from=575p to=785p
if (tck1 < 0) | (tq1 < 0)
  echo "Error: clock or output crossing 1 not found"
  quit 1
end
let tck2 = -1
meas tran tck2 when v(ckp)=v(ckn) rise=1 from=775p to=875p
let tq2 = -1
meas tran tq2 when v(outp_a)=v(outn_a) cross=1 from=775p to=985p
if (tck2 < 0) | (tq2 < 0)
  echo "Error: clock or output crossing 2 not found"
  quit 1
end
let tck3 = -1
meas tran tck3 when v(ckp)=v(ckn) rise=1 from=975p to=1075p
let tq3 = -1
meas tran tq3 when v(outp_a)=v(outn_a) cross=1 from=975p to=1185p
if (tck3 < 0) | (tq3 < 0)
  echo "Error: clock or output crossing 3 not found"
  quit 1
end
let tck4 = -1
meas tran tck4 when v(ckp)=v(ckn) rise=1 from=1175p to=1275p
let tq4 = -1
meas tran tq4 when v(outp_a)=v(outn_a) cross=1 from=1175p to=1435p
let tck5 = -1
meas tran tck5 when v(ckp)=v(ckn) rise=1 from=1375p to=1475p
let tq5 = -1
meas tran tq5 when v(outp_a)=v(outn_a) cross=1 from=1375p to=1635p
let tclkq_ps = 1e12*((tq0-tck0)+(tq1-tck1)+(tq2-tck2)+(tq3-tck3))/4
* a 10 mV decision that does not cross within 200 ps prints 1000 (not resolved), not a false delay
let tclkq_10mv_ps = 1000
if (tck4 > 0) & (tq4 > 0) & (tck5 > 0) & (tq5 > 0)
  let tclkq_10mv_ps = 1e12*((tq4-tck4)+(tq5-tck5))/2
end
let tckbuf_ps = 1e12*tck0 - 410
meas tran ivcc_avg avg i(vvcc_a) from=400p to=2800p
meas tran ivdd_avg avg i(vvdd_a) from=400p to=2800p
let ivcc_ma = -1000*ivcc_avg
let ivdd_ma = -1000*ivdd_avg
let thr_a_mv = 1000*$thr_a_s
let thr_b_mv = 1000*$thr_b_s
echo "tclkq_ps = $&tclkq_ps"
echo "tclkq_10mv_ps = $&tclkq_10mv_ps"
echo "sens_mv = $&sens_mv"
echo "swing_mv = $&swing_mv"
echo "ivcc_ma = $&ivcc_ma"
echo "ivdd_ma = $&ivdd_ma"
echo "thr_a_mv = $&thr_a_mv"
echo "thr_b_mv = $&thr_b_mv"
echo "tckbuf_ps = $&tckbuf_ps"
.endc
.end
