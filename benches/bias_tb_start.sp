* bias_tb_start: start of the bias block from the supplies' ramp, with the lane's loads on its lines.
* Shows: vcc, vdd and the bench's iref rise from 0 over 1 ns; vbt carries 1300 tail units (collectors at
*   1.5 V, as the lane's tail bases), vbn the nine tdacs (code 64: the slice's largest load of DAC
*   gates) and vbp both pidacs (code 0). Prints the last time that each line is more than 1 % from
*   its value at 31 ns, counted from the end of the ramp (vbt_start_ns, vbn_start_ns, vbp_start_ns), and
*   those final values.
* Run: signoff sim signoff/lavrel.toml bias_tb_start --corner typ
* Plain vector arithmetic after the run: no meas, nothing to fail silently.
vcc vcc 0 pwl(0 0 1n {vcc})
vdd vdd 0 pwl(0 0 1n {vdd})
iiref vcc iref pwl(0 0 1n 100u)
riref vcc iref 10meg
xbias iref vbt vbn vcc vdd 0 vbp bias
vcoll coll 0 pwl(0 0 1n 1.5)
xqtail coll vbt tail_e 0 npn13G2 Nx=1 m=1300
xrtail tail_e 0 0 rppd w=1u l=4u b=0 m=1300
* nine tdacs at code 64 (c6 high), sinking into 1.2 V (the slicer emitters' level)
vthr thr 0 pwl(0 0 1n 1.2)
vhi hi 0 pwl(0 0 1n {vdd})
xtd1 0 0 0 0 0 0 hi thr thr vbn vdd 0 tdac
xtd2 0 0 0 0 0 0 hi thr thr vbn vdd 0 tdac
xtd3 0 0 0 0 0 0 hi thr thr vbn vdd 0 tdac
xtd4 0 0 0 0 0 0 hi thr thr vbn vdd 0 tdac
xtd5 0 0 0 0 0 0 hi thr thr vbn vdd 0 tdac
xtd6 0 0 0 0 0 0 hi thr thr vbn vdd 0 tdac
xtd7 0 0 0 0 0 0 hi thr thr vbn vdd 0 tdac
xtd8 0 0 0 0 0 0 hi thr thr vbn vdd 0 tdac
xtd9 0 0 0 0 0 0 hi thr thr vbn vdd 0 tdac
* two pidacs at code 0 (wi = 63, wq = 0), sinking from 0.8 V (the PI tails' level)
vtl tl 0 pwl(0 0 1n 0.8)
xpd1 0 0 hi hi hi hi hi hi 0 0 0 0 0 0 tl tl tl tl vbp vdd 0 pidac
xpd2 0 0 hi hi hi hi hi hi 0 0 0 0 0 0 tl tl tl tl vbp vdd 0 pidac
.control
* largest step 5 ps, as the lane's: with the kick-start the pin and vbt rise in about a nanosecond, and
*   0.5 ns steps stopped the run at slow ('timestep too small' at qref)
tran 5p 31n 0 5p
let tt = time
let n = length(tt)
let bt = v(vbt)
let bn = v(vbn)
let bp = v(vbp)
let bt_fin = bt[n-1]
let bn_fin = bn[n-1]
let bp_fin = bp[n-1]
let t_bt = 0
let t_bn = 0
let t_bp = 0
let i = 0
while i < n
  if abs(bt[i] - bt_fin) > 0.01 * bt_fin
    let t_bt = tt[i]
  end
  if abs(bn[i] - bn_fin) > 0.01 * bn_fin
    let t_bn = tt[i]
  end
  if abs(bp[i] - bp_fin) > 0.01 * bp_fin
    let t_bp = tt[i]
  end
  let i = i + 1
end
let vbt_start_ns = (t_bt - 1e-9) * 1e9
let vbn_start_ns = (t_bn - 1e-9) * 1e9
let vbp_start_ns = (t_bp - 1e-9) * 1e9
let vbt_final_v = bt_fin
let vbn_final_v = bn_fin
let vbp_final_v = bp_fin
print vbt_start_ns vbn_start_ns vbp_start_ns vbt_final_v vbn_final_v vbp_final_v
.endc
.end
