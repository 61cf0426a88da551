* gray_tb_tran: the CML Gray decoder through all 8 combinations of t0 t1 t2 at 5 Gb/s
* Shows: msb = t1 and lsb = t0 xor t2 in all 8 input states, sampled in each 200 ps bit (errors, bits),
*   the delay of each output from the input that moved it, their skew, the output swing, the vcc current,
*   what the inputs draw, and each npn13G2's forward base-collector bias and VCE.
*   Run: signoff sim signoff/lavrel.toml gray_tb_tran --corner typ
* Stimulus: t0 t1 t2 as the slicers drive them in the top (spice/lavrel_rx.py: each slicer's outp/outn
*   straight onto a gray input): each side is the slicer slave's rppd load (w=2u l=1.35u, about 208 ohm at
*   typ, the corner's sheet at each corner) from vcc (its own source vccs), into which a bench current pulse
*   switches the slave's 1.2 mA with 20 ps edges (0 to 100 %), the two sides complementary, plus the
*   slicer's estimated output route (8 fF, as spice/slicer.sp): high level vcc less what the input draws
*   through 208 ohm, low level about vcc - 0.25 V (1.2 mA times the load at the corner). Bits 0 to 7 walk
*   all 8 states in Gray order (one input moves at each boundary: t0 four times, t1 and t2 twice each,
*   both directions); bits 8 to 15 count in binary (t0 the low bit), so several inputs move at once.
*   (t0 t1 t2) by bit: 000 100 110 010 011 111 101 001 | 000 100 010 110 001 101 011 111.
* Load: each output drives the data input of one dmx12 (clocked at 2.5 GHz), its real next stage.
* Figures: errors (of 32 bits: msb and lsb in each of the 16 bits, sampled 140 to 160 ps into the bit), bits,
*   msb_delay_ps (mean over its two edges, input crossing at the gray pins to output crossing),
*   lsb_delay_ps (mean over its six edges), lsb_t0_delay_ps, lsb_t2_delay_ps (means over edges moved by t0
*   and by t2), skew_ps (largest difference between any lsb edge delay and any msb edge delay),
*   swing_mv (settled swing per side, smaller of msbp and lsbp), ivcc_ma (the gray's vcc pin, mean over
*   bits 0 to 15), iin_ma (what the gray's six inputs draw from the slicer loads, mean over the same
*   window: vccs's current less the three pulse currents), vbc_max_v and vce_max_v (largest forward
*   base-collector bias, base minus collector, and largest VCE over bits 0 to 15 of the gray's signal
*   path: followers, XOR quad and lower pair, msb halves and cascodes), vbc_tail_max_v and
*   vce_tail_max_v (the same over its tails: the three tail units and the four follower tails). Each of
*   the gray's 23 npn13G2 is measured on its own nets and printed on a "device" line (name, vbc_v,
*   vce_v) in the log. A delay figure that cannot be made ends the run with exit status 1.
.param t_bit=200p       ; 5 Gb/s
.param t_first=1n       ; bit 0 starts here, after start-up
.param i_sl=1.2m        ; the slicer slave's tail (12 units of 100 uA): the current its output pair switches
.param rsl_w=2u rsl_l=1.35u ; the slicer slave's rppd load (spice/slicer.sp rls_w, rls_l): about 208 ohm

vcc   vcc   0 {vcc}
vccd  vccd  0 {vcc}
vccs  vccs  0 {vcc}
vdd   vdd   0 {vdd}
iiref vcc iref 100u
riref vcc iref 10meg
xbias iref vbt vbn vcc vdd 0 vbp bias

* inputs as slicer outputs (spice/slicer.sp): each side is the slicer slave's rppd load (w=2u l=1.35u, about
* 208 ohm, at the corner's sheet) from vccs, its output pair's 1.2 mA (12 tail units in the slicer, an ideal
* bench current here) switched into it by a bench current pulse (20 ps edges, 0 to 100 %), and the slicer's
* estimated output route (8 fF); 0 mA gives the high level, 1.2 mA the low level (about vcc - 0.25 V)
it0p t0p 0 pwl(0p {i_sl} 1190p {i_sl} 1210p 0 1590p 0 1610p {i_sl} 1990p {i_sl} 2010p 0 2390p 0 2410p {i_sl} 2790p {i_sl} 2810p 0 2990p 0 3010p {i_sl} 3190p {i_sl} 3210p 0 3390p 0 3410p {i_sl} 3590p {i_sl} 3610p 0 3790p 0 3810p {i_sl} 3990p {i_sl} 4010p 0)
it0n t0n 0 pwl(0p 0 1190p 0 1210p {i_sl} 1590p {i_sl} 1610p 0 1990p 0 2010p {i_sl} 2390p {i_sl} 2410p 0 2790p 0 2810p {i_sl} 2990p {i_sl} 3010p 0 3190p 0 3210p {i_sl} 3390p {i_sl} 3410p 0 3590p 0 3610p {i_sl} 3790p {i_sl} 3810p 0 3990p 0 4010p {i_sl})
it1p t1p 0 pwl(0p {i_sl} 1390p {i_sl} 1410p 0 2190p 0 2210p {i_sl} 2990p {i_sl} 3010p 0 3390p 0 3410p {i_sl} 3790p {i_sl} 3810p 0)
it1n t1n 0 pwl(0p 0 1390p 0 1410p {i_sl} 2190p {i_sl} 2210p 0 2990p 0 3010p {i_sl} 3390p {i_sl} 3410p 0 3790p 0 3810p {i_sl})
it2p t2p 0 pwl(0p {i_sl} 1790p {i_sl} 1810p 0 2590p 0 2610p {i_sl} 3390p {i_sl} 3410p 0)
it2n t2n 0 pwl(0p 0 1790p 0 1810p {i_sl} 2590p {i_sl} 2610p 0 3390p 0 3410p {i_sl})
xrl_t0p vccs t0p 0 rppd w={rsl_w} l={rsl_l} b=0
cw_t0p t0p 0 8f
xrl_t0n vccs t0n 0 rppd w={rsl_w} l={rsl_l} b=0
cw_t0n t0n 0 8f
xrl_t1p vccs t1p 0 rppd w={rsl_w} l={rsl_l} b=0
cw_t1p t1p 0 8f
xrl_t1n vccs t1n 0 rppd w={rsl_w} l={rsl_l} b=0
cw_t1n t1n 0 8f
xrl_t2p vccs t2p 0 rppd w={rsl_w} l={rsl_l} b=0
cw_t2p t2p 0 8f
xrl_t2n vccs t2n 0 rppd w={rsl_w} l={rsl_l} b=0
cw_t2n t2n 0 8f

xdut t0p t0n t1p t1n t2p t2n msbp msbn lsbp lsbn vbt vccd 0 gray

* 2.5 GHz clock for the load dmx12s: bench pulses at L1, 20 ps edges, 50 ohm, npn13G2 followers to L2
vckp sckp 0 pulse({vcc-0.25} {vcc} 0 20p 20p 180p 400p)
vckn sckn 0 pulse({vcc} {vcc-0.25} 0 20p 20p 180p 400p)
rsckp sckp bckp 50
rsckn sckn bckn 50
xqfp vcc bckp ckp 0 npn13G2 Nx=1
xqfn vcc bckn ckn 0 npn13G2 Nx=1
xqtp ckp vbt tckp 0 npn13G2 Nx=1 m=5
xrtp tckp 0 0 rppd w=1u l=4u b=0 m=5
xqtn ckn vbt tckn 0 npn13G2 Nx=1 m=5
xrtn tckn 0 0 rppd w=1u l=4u b=0 m=5
xlmsb msbp msbn ckp ckn lm0p lm0n lm1p lm1n vbt vcc 0 dmx12
xllsb lsbp lsbn ckp ckn ll0p ll0n ll1p ll1n vbt vcc 0 dmx12

* maxstep 1 ps: 20 ps edges need several points each for crossing times
.tran 0.5p 4.4n 0 1p

.control
run
let msbd = v(msbp) - v(msbn)
let lsbd = v(lsbp) - v(lsbn)
* sampled states: mean over 140 to 160 ps into each bit (plain vector arithmetic: nothing can fail)
let errors = 0
let bits = 0
let w = (time ge 1140p) * (time le 1160p)
let sm0 = mean(msbd * w) / mean(w)
let w = (time ge 1140p) * (time le 1160p)
let sl0 = mean(lsbd * w) / mean(w)
let errors = errors + ((sm0 gt 0) ne 0) + ((sl0 gt 0) ne 0)
let bits = bits + 2
let w = (time ge 1340p) * (time le 1360p)
let sm1 = mean(msbd * w) / mean(w)
let w = (time ge 1340p) * (time le 1360p)
let sl1 = mean(lsbd * w) / mean(w)
let errors = errors + ((sm1 gt 0) ne 0) + ((sl1 gt 0) ne 1)
let bits = bits + 2
let w = (time ge 1540p) * (time le 1560p)
let sm2 = mean(msbd * w) / mean(w)
let w = (time ge 1540p) * (time le 1560p)
let sl2 = mean(lsbd * w) / mean(w)
let errors = errors + ((sm2 gt 0) ne 1) + ((sl2 gt 0) ne 1)
let bits = bits + 2
let w = (time ge 1740p) * (time le 1760p)
let sm3 = mean(msbd * w) / mean(w)
let w = (time ge 1740p) * (time le 1760p)
let sl3 = mean(lsbd * w) / mean(w)
let errors = errors + ((sm3 gt 0) ne 1) + ((sl3 gt 0) ne 0)
let bits = bits + 2
let w = (time ge 1940p) * (time le 1960p)
let sm4 = mean(msbd * w) / mean(w)
let w = (time ge 1940p) * (time le 1960p)
let sl4 = mean(lsbd * w) / mean(w)
let errors = errors + ((sm4 gt 0) ne 1) + ((sl4 gt 0) ne 1)
let bits = bits + 2
let w = (time ge 2140p) * (time le 2160p)
let sm5 = mean(msbd * w) / mean(w)
let w = (time ge 2140p) * (time le 2160p)
let sl5 = mean(lsbd * w) / mean(w)
let errors = errors + ((sm5 gt 0) ne 1) + ((sl5 gt 0) ne 0)
let bits = bits + 2
let w = (time ge 2340p) * (time le 2360p)
let sm6 = mean(msbd * w) / mean(w)
let w = (time ge 2340p) * (time le 2360p)
let sl6 = mean(lsbd * w) / mean(w)
let errors = errors + ((sm6 gt 0) ne 0) + ((sl6 gt 0) ne 0)
let bits = bits + 2
let w = (time ge 2540p) * (time le 2560p)
let sm7 = mean(msbd * w) / mean(w)
let w = (time ge 2540p) * (time le 2560p)
let sl7 = mean(lsbd * w) / mean(w)
let errors = errors + ((sm7 gt 0) ne 0) + ((sl7 gt 0) ne 1)
let bits = bits + 2
let w = (time ge 2740p) * (time le 2760p)
let sm8 = mean(msbd * w) / mean(w)
let w = (time ge 2740p) * (time le 2760p)
let sl8 = mean(lsbd * w) / mean(w)
let errors = errors + ((sm8 gt 0) ne 0) + ((sl8 gt 0) ne 0)
let bits = bits + 2
let w = (time ge 2940p) * (time le 2960p)
let sm9 = mean(msbd * w) / mean(w)
let w = (time ge 2940p) * (time le 2960p)
let sl9 = mean(lsbd * w) / mean(w)
let errors = errors + ((sm9 gt 0) ne 0) + ((sl9 gt 0) ne 1)
let bits = bits + 2
let w = (time ge 3140p) * (time le 3160p)
let sm10 = mean(msbd * w) / mean(w)
let w = (time ge 3140p) * (time le 3160p)
let sl10 = mean(lsbd * w) / mean(w)
let errors = errors + ((sm10 gt 0) ne 1) + ((sl10 gt 0) ne 0)
let bits = bits + 2
let w = (time ge 3340p) * (time le 3360p)
let sm11 = mean(msbd * w) / mean(w)
let w = (time ge 3340p) * (time le 3360p)
let sl11 = mean(lsbd * w) / mean(w)
let errors = errors + ((sm11 gt 0) ne 1) + ((sl11 gt 0) ne 1)
let bits = bits + 2
let w = (time ge 3540p) * (time le 3560p)
let sm12 = mean(msbd * w) / mean(w)
let w = (time ge 3540p) * (time le 3560p)
let sl12 = mean(lsbd * w) / mean(w)
let errors = errors + ((sm12 gt 0) ne 0) + ((sl12 gt 0) ne 1)
let bits = bits + 2
let w = (time ge 3740p) * (time le 3760p)
let sm13 = mean(msbd * w) / mean(w)
let w = (time ge 3740p) * (time le 3760p)
let sl13 = mean(lsbd * w) / mean(w)
let errors = errors + ((sm13 gt 0) ne 0) + ((sl13 gt 0) ne 0)
let bits = bits + 2
let w = (time ge 3940p) * (time le 3960p)
let sm14 = mean(msbd * w) / mean(w)
let w = (time ge 3940p) * (time le 3960p)
let sl14 = mean(lsbd * w) / mean(w)
let errors = errors + ((sm14 gt 0) ne 1) + ((sl14 gt 0) ne 1)
let bits = bits + 2
let w = (time ge 4140p) * (time le 4160p)
let sm15 = mean(msbd * w) / mean(w)
let w = (time ge 4140p) * (time le 4160p)
let sl15 = mean(lsbd * w) / mean(w)
let errors = errors + ((sm15 gt 0) ne 1) + ((sl15 gt 0) ne 0)
let bits = bits + 2
echo "errors = $&errors"
echo "bits = $&bits"
* edge delays: input crossing at the pins to output crossing, each guarded (a failed meas keeps an old value)
let ok = 1
let ti0 = -1
let to0 = -1
meas tran ti0 when v(t0p)=v(t0n) cross=1 td=1150p
meas tran to0 when v(lsbp)=v(lsbn) cross=1 td=1150p
let d0 = to0 - ti0
if (ti0 lt 1150p) | (d0 lt 0) | (d0 gt 100p)
  let ok = 0
end
let ti1 = -1
let to1 = -1
meas tran ti1 when v(t1p)=v(t1n) cross=1 td=1350p
meas tran to1 when v(msbp)=v(msbn) cross=1 td=1350p
let d1 = to1 - ti1
if (ti1 lt 1350p) | (d1 lt 0) | (d1 gt 100p)
  let ok = 0
end
let ti2 = -1
let to2 = -1
meas tran ti2 when v(t0p)=v(t0n) cross=1 td=1550p
meas tran to2 when v(lsbp)=v(lsbn) cross=1 td=1550p
let d2 = to2 - ti2
if (ti2 lt 1550p) | (d2 lt 0) | (d2 gt 100p)
  let ok = 0
end
let ti3 = -1
let to3 = -1
meas tran ti3 when v(t2p)=v(t2n) cross=1 td=1750p
meas tran to3 when v(lsbp)=v(lsbn) cross=1 td=1750p
let d3 = to3 - ti3
if (ti3 lt 1750p) | (d3 lt 0) | (d3 gt 100p)
  let ok = 0
end
let ti4 = -1
let to4 = -1
meas tran ti4 when v(t0p)=v(t0n) cross=1 td=1950p
meas tran to4 when v(lsbp)=v(lsbn) cross=1 td=1950p
let d4 = to4 - ti4
if (ti4 lt 1950p) | (d4 lt 0) | (d4 gt 100p)
  let ok = 0
end
let ti5 = -1
let to5 = -1
meas tran ti5 when v(t1p)=v(t1n) cross=1 td=2150p
meas tran to5 when v(msbp)=v(msbn) cross=1 td=2150p
let d5 = to5 - ti5
if (ti5 lt 2150p) | (d5 lt 0) | (d5 gt 100p)
  let ok = 0
end
let ti6 = -1
let to6 = -1
meas tran ti6 when v(t0p)=v(t0n) cross=1 td=2350p
meas tran to6 when v(lsbp)=v(lsbn) cross=1 td=2350p
let d6 = to6 - ti6
if (ti6 lt 2350p) | (d6 lt 0) | (d6 gt 100p)
  let ok = 0
end
let ti7 = -1
let to7 = -1
meas tran ti7 when v(t2p)=v(t2n) cross=1 td=2550p
meas tran to7 when v(lsbp)=v(lsbn) cross=1 td=2550p
let d7 = to7 - ti7
if (ti7 lt 2550p) | (d7 lt 0) | (d7 gt 100p)
  let ok = 0
end
if ok eq 1
  let msb_delay_ps = (d1 + d5) / 2 * 1e12
  let lsb_t0_delay_ps = (d0 + d2 + d4 + d6) / 4 * 1e12
  let lsb_t2_delay_ps = (d3 + d7) / 2 * 1e12
  let lsb_delay_ps = (d0 + d2 + d3 + d4 + d6 + d7) / 6 * 1e12
  let skew = 0
  if abs(d0 - d1) gt skew
    let skew = abs(d0 - d1)
  end
  if abs(d0 - d5) gt skew
    let skew = abs(d0 - d5)
  end
  if abs(d2 - d1) gt skew
    let skew = abs(d2 - d1)
  end
  if abs(d2 - d5) gt skew
    let skew = abs(d2 - d5)
  end
  if abs(d3 - d1) gt skew
    let skew = abs(d3 - d1)
  end
  if abs(d3 - d5) gt skew
    let skew = abs(d3 - d5)
  end
  if abs(d4 - d1) gt skew
    let skew = abs(d4 - d1)
  end
  if abs(d4 - d5) gt skew
    let skew = abs(d4 - d5)
  end
  if abs(d6 - d1) gt skew
    let skew = abs(d6 - d1)
  end
  if abs(d6 - d5) gt skew
    let skew = abs(d6 - d5)
  end
  if abs(d7 - d1) gt skew
    let skew = abs(d7 - d1)
  end
  if abs(d7 - d5) gt skew
    let skew = abs(d7 - d5)
  end
  let skew_ps = skew * 1e12
  echo "msb_delay_ps = $&msb_delay_ps"
  echo "lsb_delay_ps = $&lsb_delay_ps"
  echo "lsb_t0_delay_ps = $&lsb_t0_delay_ps"
  echo "lsb_t2_delay_ps = $&lsb_t2_delay_ps"
  echo "skew_ps = $&skew_ps"
else
  echo "edge measures failed: no delay figures"
  quit 1
end
* swing per side: settled levels (means over 140 to 160 ps) in bits 1 and 3 (lsb 1, 0) and 2 and 6 (msb 1, 0)
let w = (time ge 1340p) * (time le 1360p)
let vl1 = mean(v(lsbp) * w) / mean(w)
let w = (time ge 1740p) * (time le 1760p)
let vl3 = mean(v(lsbp) * w) / mean(w)
let w = (time ge 1540p) * (time le 1560p)
let vm2 = mean(v(msbp) * w) / mean(w)
let w = (time ge 2340p) * (time le 2360p)
let vm6 = mean(v(msbp) * w) / mean(w)
let swing = abs(vl1 - vl3)
if abs(vm2 - vm6) lt swing
  let swing = abs(vm2 - vm6)
end
let swing_mv = swing * 1000
echo "swing_mv = $&swing_mv"
meas tran iavg avg i(vccd) from=1n to=4.2n
let ivcc_ma = -iavg * 1000
echo "ivcc_ma = $&ivcc_ma"
* the six input loads' supply carries the three pulse currents (1.2 mA a pair at every instant, the two
*   sides complementary) and what the gray's inputs draw (follower bases, the lift dividers)
meas tran isavg avg i(vccs) from=1n to=4.2n
let iin_ma = (-isavg - 3.6e-3) * 1000
echo "iin_ma = $&iin_ma"
* device limits over bits 0 to 15 (1 to 4.2 ns), each npn13G2 of the gray on its own: forward base-collector
*   bias (base minus collector) and VCE, the largest over the window. Each device is printed as a "device"
*   line (its name, vbc and vce); the figures are the largest over the signal path (followers, XOR quad and
*   lower pair, msb halves and cascodes) and over the tails (tail units and follower tails), apart. vecmax
*   over the windowed vector: plain vector arithmetic, nothing can fail.
let w = (time ge 1n) * (time le 4.2n)
let vbc_sig = -10
let vce_sig = -10
let vbc_tl = -10
let vce_tl = -10
let d_bc = vecmax((v(t2p) - v(vccd)) * w - 10 * (1 - w))
let d_ce = vecmax((v(vccd) - v(xdut.t2fp)) * w - 10 * (1 - w))
echo "device xq_ef_t2p vbc_v $&d_bc vce_v $&d_ce"
if d_bc gt vbc_sig
  let vbc_sig = d_bc
end
if d_ce gt vce_sig
  let vce_sig = d_ce
end
let d_bc = vecmax((v(t2n) - v(vccd)) * w - 10 * (1 - w))
let d_ce = vecmax((v(vccd) - v(xdut.t2fn)) * w - 10 * (1 - w))
echo "device xq_ef_t2n vbc_v $&d_bc vce_v $&d_ce"
if d_bc gt vbc_sig
  let vbc_sig = d_bc
end
if d_ce gt vce_sig
  let vce_sig = d_ce
end
let d_bc = vecmax((v(t1p) - v(vccd)) * w - 10 * (1 - w))
let d_ce = vecmax((v(vccd) - v(xdut.t1fp)) * w - 10 * (1 - w))
echo "device xq_ef_t1p vbc_v $&d_bc vce_v $&d_ce"
if d_bc gt vbc_sig
  let vbc_sig = d_bc
end
if d_ce gt vce_sig
  let vce_sig = d_ce
end
let d_bc = vecmax((v(t1n) - v(vccd)) * w - 10 * (1 - w))
let d_ce = vecmax((v(vccd) - v(xdut.t1fn)) * w - 10 * (1 - w))
echo "device xq_ef_t1n vbc_v $&d_bc vce_v $&d_ce"
if d_bc gt vbc_sig
  let vbc_sig = d_bc
end
if d_ce gt vce_sig
  let vce_sig = d_ce
end
let d_bc = vecmax((v(xdut.t2bp) - v(xdut.x_a)) * w - 10 * (1 - w))
let d_ce = vecmax((v(xdut.x_a) - v(xdut.x_tail)) * w - 10 * (1 - w))
echo "device xq_x_lp vbc_v $&d_bc vce_v $&d_ce"
if d_bc gt vbc_sig
  let vbc_sig = d_bc
end
if d_ce gt vce_sig
  let vce_sig = d_ce
end
let d_bc = vecmax((v(xdut.t2bn) - v(xdut.x_b)) * w - 10 * (1 - w))
let d_ce = vecmax((v(xdut.x_b) - v(xdut.x_tail)) * w - 10 * (1 - w))
echo "device xq_x_ln vbc_v $&d_bc vce_v $&d_ce"
if d_bc gt vbc_sig
  let vbc_sig = d_bc
end
if d_ce gt vce_sig
  let vce_sig = d_ce
end
let d_bc = vecmax((v(t0p) - v(lsbp)) * w - 10 * (1 - w))
let d_ce = vecmax((v(lsbp) - v(xdut.x_a)) * w - 10 * (1 - w))
echo "device xq_x_ap vbc_v $&d_bc vce_v $&d_ce"
if d_bc gt vbc_sig
  let vbc_sig = d_bc
end
if d_ce gt vce_sig
  let vce_sig = d_ce
end
let d_bc = vecmax((v(t0n) - v(lsbn)) * w - 10 * (1 - w))
let d_ce = vecmax((v(lsbn) - v(xdut.x_a)) * w - 10 * (1 - w))
echo "device xq_x_an vbc_v $&d_bc vce_v $&d_ce"
if d_bc gt vbc_sig
  let vbc_sig = d_bc
end
if d_ce gt vce_sig
  let vce_sig = d_ce
end
let d_bc = vecmax((v(t0p) - v(lsbn)) * w - 10 * (1 - w))
let d_ce = vecmax((v(lsbn) - v(xdut.x_b)) * w - 10 * (1 - w))
echo "device xq_x_bp vbc_v $&d_bc vce_v $&d_ce"
if d_bc gt vbc_sig
  let vbc_sig = d_bc
end
if d_ce gt vce_sig
  let vce_sig = d_ce
end
let d_bc = vecmax((v(t0n) - v(lsbp)) * w - 10 * (1 - w))
let d_ce = vecmax((v(lsbp) - v(xdut.x_b)) * w - 10 * (1 - w))
echo "device xq_x_bn vbc_v $&d_bc vce_v $&d_ce"
if d_bc gt vbc_sig
  let vbc_sig = d_bc
end
if d_ce gt vce_sig
  let vce_sig = d_ce
end
let d_bc = vecmax((v(t1p) - v(msbn)) * w - 10 * (1 - w))
let d_ce = vecmax((v(msbn) - v(xdut.mf_tail)) * w - 10 * (1 - w))
echo "device xq_mf_p vbc_v $&d_bc vce_v $&d_ce"
if d_bc gt vbc_sig
  let vbc_sig = d_bc
end
if d_ce gt vce_sig
  let vce_sig = d_ce
end
let d_bc = vecmax((v(t1n) - v(msbp)) * w - 10 * (1 - w))
let d_ce = vecmax((v(msbp) - v(xdut.mf_tail)) * w - 10 * (1 - w))
echo "device xq_mf_n vbc_v $&d_bc vce_v $&d_ce"
if d_bc gt vbc_sig
  let vbc_sig = d_bc
end
if d_ce gt vce_sig
  let vce_sig = d_ce
end
let d_bc = vecmax((v(xdut.t1bp) - v(xdut.ms_a)) * w - 10 * (1 - w))
let d_ce = vecmax((v(xdut.ms_a) - v(xdut.ms_tail)) * w - 10 * (1 - w))
echo "device xq_ms_lp vbc_v $&d_bc vce_v $&d_ce"
if d_bc gt vbc_sig
  let vbc_sig = d_bc
end
if d_ce gt vce_sig
  let vce_sig = d_ce
end
let d_bc = vecmax((v(xdut.t1bn) - v(xdut.ms_b)) * w - 10 * (1 - w))
let d_ce = vecmax((v(xdut.ms_b) - v(xdut.ms_tail)) * w - 10 * (1 - w))
echo "device xq_ms_ln vbc_v $&d_bc vce_v $&d_ce"
if d_bc gt vbc_sig
  let vbc_sig = d_bc
end
if d_ce gt vce_sig
  let vce_sig = d_ce
end
let d_bc = vecmax((v(vccd) - v(msbn)) * w - 10 * (1 - w))
let d_ce = vecmax((v(msbn) - v(xdut.ms_a)) * w - 10 * (1 - w))
echo "device xq_ms_ca vbc_v $&d_bc vce_v $&d_ce"
if d_bc gt vbc_sig
  let vbc_sig = d_bc
end
if d_ce gt vce_sig
  let vce_sig = d_ce
end
let d_bc = vecmax((v(vccd) - v(msbp)) * w - 10 * (1 - w))
let d_ce = vecmax((v(msbp) - v(xdut.ms_b)) * w - 10 * (1 - w))
echo "device xq_ms_cb vbc_v $&d_bc vce_v $&d_ce"
if d_bc gt vbc_sig
  let vbc_sig = d_bc
end
if d_ce gt vce_sig
  let vce_sig = d_ce
end
let d_bc = vecmax((v(vbt) - v(xdut.eft_t2p_c)) * w - 10 * (1 - w))
let d_ce = vecmax((v(xdut.eft_t2p_c) - v(xdut.eft_t2p_e)) * w - 10 * (1 - w))
echo "device xq_eft_t2p vbc_v $&d_bc vce_v $&d_ce"
if d_bc gt vbc_tl
  let vbc_tl = d_bc
end
if d_ce gt vce_tl
  let vce_tl = d_ce
end
let d_bc = vecmax((v(vbt) - v(xdut.eft_t2n_c)) * w - 10 * (1 - w))
let d_ce = vecmax((v(xdut.eft_t2n_c) - v(xdut.eft_t2n_e)) * w - 10 * (1 - w))
echo "device xq_eft_t2n vbc_v $&d_bc vce_v $&d_ce"
if d_bc gt vbc_tl
  let vbc_tl = d_bc
end
if d_ce gt vce_tl
  let vce_tl = d_ce
end
let d_bc = vecmax((v(vbt) - v(xdut.eft_t1p_c)) * w - 10 * (1 - w))
let d_ce = vecmax((v(xdut.eft_t1p_c) - v(xdut.eft_t1p_e)) * w - 10 * (1 - w))
echo "device xq_eft_t1p vbc_v $&d_bc vce_v $&d_ce"
if d_bc gt vbc_tl
  let vbc_tl = d_bc
end
if d_ce gt vce_tl
  let vce_tl = d_ce
end
let d_bc = vecmax((v(vbt) - v(xdut.eft_t1n_c)) * w - 10 * (1 - w))
let d_ce = vecmax((v(xdut.eft_t1n_c) - v(xdut.eft_t1n_e)) * w - 10 * (1 - w))
echo "device xq_eft_t1n vbc_v $&d_bc vce_v $&d_ce"
if d_bc gt vbc_tl
  let vbc_tl = d_bc
end
if d_ce gt vce_tl
  let vce_tl = d_ce
end
let d_bc = vecmax((v(vbt) - v(xdut.x_tail)) * w - 10 * (1 - w))
let d_ce = vecmax((v(xdut.x_tail) - v(xdut.x_te)) * w - 10 * (1 - w))
echo "device xq_x_tail vbc_v $&d_bc vce_v $&d_ce"
if d_bc gt vbc_tl
  let vbc_tl = d_bc
end
if d_ce gt vce_tl
  let vce_tl = d_ce
end
let d_bc = vecmax((v(vbt) - v(xdut.mf_tc)) * w - 10 * (1 - w))
let d_ce = vecmax((v(xdut.mf_tc) - v(xdut.mf_te)) * w - 10 * (1 - w))
echo "device xq_mf_tail vbc_v $&d_bc vce_v $&d_ce"
if d_bc gt vbc_tl
  let vbc_tl = d_bc
end
if d_ce gt vce_tl
  let vce_tl = d_ce
end
let d_bc = vecmax((v(vbt) - v(xdut.ms_tail)) * w - 10 * (1 - w))
let d_ce = vecmax((v(xdut.ms_tail) - v(xdut.ms_te)) * w - 10 * (1 - w))
echo "device xq_ms_tail vbc_v $&d_bc vce_v $&d_ce"
if d_bc gt vbc_tl
  let vbc_tl = d_bc
end
if d_ce gt vce_tl
  let vce_tl = d_ce
end
echo "vbc_max_v = $&vbc_sig"
echo "vbc_tail_max_v = $&vbc_tl"
echo "vce_max_v = $&vce_sig"
echo "vce_tail_max_v = $&vce_tl"
.endc
.end
