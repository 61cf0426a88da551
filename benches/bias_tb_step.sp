* bias_tb_step: stability of the bias loop. iref steps 100 -> 110 uA at 1 ns with 1000 tail units and 40
* DAC units on vbt and vbn (the lane has about 1300 tail bases on vbt); vbt must settle without ringing.
* Prints: vbt_before_v, vbt_after_v (mean over 18-20 ns), vbt_overshoot_mv (peak above the final value),
* vbt_ripple_mv (peak to peak over 18-20 ns: zero for a settled loop), vbt_settle_ns (last time, after
* the step, that vbt is more than 1 mV from its final value).
* Plain vector arithmetic after the run: no meas, nothing to fail silently.
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iiref vcc iref pwl(0 100u 1n 100u 1.01n 110u)
riref vcc iref 10meg
xbias iref vbt vbn vcc vdd 0 vbp bias
vcoll coll 0 1.5
xqtail coll vbt tail_e 0 npn13G2 Nx=1 m=1000
xrtail tail_e 0 0 rppd w=1u l=4u b=0 m=1000
vdrn drn 0 0.5
xmdac drn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=40
.control
tran 2p 20n 0 20p
let tt = time
let v = v(vbt)
let pre = v[0]
let n = length(tt)
let last = v[n-1]
let ss = 0
let cnt = 0
let vmax = -1
let vmin = 10
let i = 0
let settle = 0
while i < n
  if tt[i] >= 18e-9
    let ss = ss + v[i]
    let cnt = cnt + 1
    if v[i] > vmax
      let vmax = v[i]
    end
    if v[i] < vmin
      let vmin = v[i]
    end
  end
  let i = i + 1
end
let fin = ss / cnt
let pk = -1
let i = 0
while i < n
  if tt[i] > 1e-9
    if v[i] > pk
      let pk = v[i]
    end
    if abs(v[i] - fin) > 1e-3
      let settle = tt[i]
    end
  end
  let i = i + 1
end
let vbt_before_v = pre
let vbt_after_v = fin
let vbt_overshoot_mv = (pk - fin) * 1e3
let vbt_ripple_mv = (vmax - vmin) * 1e3
let vbt_settle_ns = (settle - 1e-9) * 1e9
print vbt_before_v vbt_after_v vbt_overshoot_mv vbt_ripple_mv vbt_settle_ns
.endc
.end
