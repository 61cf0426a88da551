* cmos_ckdiv_tb_tran: divide-by-four of the 1.25 GHz CMOS clock to ckw, from every starting state
* Shows: that cmos_ckdiv divides by four from each of the four states of its counter, its delay from
*   ck rising to ckw rising, ckw's edges and duty cycle into its full load, and its vdd current. Run:
*   signoff sim signoff/lavrel.toml cmos_ckdiv_tb_tran --corner typ   (also slow, slow_cold, fast)
* Stimulus: a bench pulse from 0 to vdd, 1.25 GHz, 50 ps edges (10-90 %, 62.5 ps ramps), through
*   1 kohm (a CMOS-like source) into each dut's ck.
* Duts: xdiv_a starts from the operating point; xdiv_b, xdiv_c, xdiv_d start from the counter states
*   (ja, jb) = (1, 0), (1, 1), (0, 1) set by .ic. Each is loaded by the ckw inputs of 28 cmos_dmx14 as
*   kit devices equal to them (each block's ckw drives one inverter, PMOS 0.6u and NMOS 0.3u, l=0.5u:
*   here 28 such gates with sources and drains on their rails); cw_ckw inside the block stands for the
*   route and the word clock's pin. An earlier stand-in of this kind (then the parallel registers' gates)
*   gave ckw edges within 2 ps of 28 real cmos_dmx14 (typ, a private run).
* Figures: divides (1 when each of the four duts makes ckw rising edges exactly 4 ck periods apart,
*   within 20 ps, over four edges after 2 ns, with a high time of 2 ck periods within 10 %; else 0),
*   delay_ps (xdiv_a: ck rising at its pin, vdd/2, to the ckw rising edge that follows), delay_fall_ps
*   (ck rising to ckw falling), rise_ps and fall_ps (ckw, 10-90 %), duty_pct (ckw of xdiv_a), ivdd_ma
*   (xdiv_a, mean over two whole ckw periods).
.param tr=62.5p         ; ramp 0-100 %: 50 ps from 10 to 90 %
.param per=800p         ; 1.25 GHz
.param lm=0.5u         ; stand-in gate length, as the ckw buffer's

vvdd vdd 0 {vdd}
vck sck 0 pulse(0 {vdd} {per/2} {tr} {tr} {per/2-tr} {per})
rck_a sck ck_a 1k
rck_b sck ck_b 1k
rck_c sck ck_c 1k
rck_d sck ck_d 1k

vdd_a vdd vdd_a 0
xdiv_a ck_a ckw_a vdd_a 0 cmos_ckdiv
xdiv_b ck_b ckw_b vdd 0 cmos_ckdiv
xdiv_c ck_c ckw_c vdd 0 cmos_ckdiv
xdiv_d ck_d ckw_d vdd 0 cmos_ckdiv
.ic v(xdiv_b.ja)={vdd} v(xdiv_b.jb)=0
.ic v(xdiv_c.ja)={vdd} v(xdiv_c.jb)={vdd}
.ic v(xdiv_d.ja)=0 v(xdiv_d.jb)={vdd}

* stand-in loads: the first inverter of the ckw buffer of 28 cmos_dmx14 (m = 28)
xspa vdd ckw_a vdd vdd sg13_lv_pmos w=0.6u l={lm} m=28
xsna 0 ckw_a 0 0 sg13_lv_nmos w=0.3u l={lm} m=28
xspb vdd ckw_b vdd vdd sg13_lv_pmos w=0.6u l={lm} m=28
xsnb 0 ckw_b 0 0 sg13_lv_nmos w=0.3u l={lm} m=28
xspc vdd ckw_c vdd vdd sg13_lv_pmos w=0.6u l={lm} m=28
xsnc 0 ckw_c 0 0 sg13_lv_nmos w=0.3u l={lm} m=28
xspd vdd ckw_d vdd vdd sg13_lv_pmos w=0.6u l={lm} m=28
xsnd 0 ckw_d 0 0 sg13_lv_nmos w=0.3u l={lm} m=28

.control
* tmax=5p: 12 points per ck edge, for the delay figure
tran 1p 15.6n 0 5p
let vmid = mean(v(vdd))/2
let v10 = 0.2*vmid
let v90 = 1.8*vmid
let tck = 800p
let ok = 1
* four ckw rising edges of each dut after 2 ns: 4 ck periods apart; high time 2 ck periods
foreach d a b c d
  let r1 = -1
  let r2 = -1
  let r3 = -1
  let r4 = -1
  let f1 = -1
  meas tran r1 when v(ckw_$d)=$&vmid rise=1 from=2n
  meas tran r2 when v(ckw_$d)=$&vmid rise=2 from=2n
  meas tran r3 when v(ckw_$d)=$&vmid rise=3 from=2n
  meas tran r4 when v(ckw_$d)=$&vmid rise=4 from=2n
  meas tran f1 when v(ckw_$d)=$&vmid fall=1 from=$&r1
  if r4 < 0
    let ok = 0
  else
    if abs(r2-r1-4*tck) > 20p
      let ok = 0
    end
    if abs(r3-r2-4*tck) > 20p
      let ok = 0
    end
    if abs(r4-r3-4*tck) > 20p
      let ok = 0
    end
    if abs(f1-r1-2*tck) > 0.2*tck
      let ok = 0
    end
  end
  echo "ckw_$d first rise after 2 ns: $&r1 s"
end
* delay of xdiv_a: its second ckw rise after 2 ns and the last ck rise (at its pin) before it
meas tran wr when v(ckw_a)=$&vmid rise=2 from=2n
meas tran wf when v(ckw_a)=$&vmid fall=1 from=$&wr
meas tran wr2 when v(ckw_a)=$&vmid rise=3 from=2n
meas tran ck0 when v(ck_a)=$&vmid rise=1
let kprev = floor((wr-ck0)/tck)
let tprev = ck0 + kprev*tck
let kprevf = floor((wf-ck0)/tck)
let tprevf = ck0 + kprevf*tck
let dl = 1e12*(wr-tprev)
let dlf = 1e12*(wf-tprevf)
let du = 100*(wf-wr)/(wr2-wr)
meas tran rs trig v(ckw_a) val=$&v10 rise=2 from=2n targ v(ckw_a) val=$&v90 rise=2 from=2n
meas tran fs trig v(ckw_a) val=$&v90 fall=2 from=2n targ v(ckw_a) val=$&v10 fall=2 from=2n
meas tran ivd avg i(vdd_a) from=$&wr to=$&wr2
let ri = 1e12*rs
let fa = 1e12*fs
let ivdd = 1e3*ivd
echo "divides = $&ok"
echo "delay_ps = $&dl"
echo "delay_fall_ps = $&dlf"
echo "rise_ps = $&ri"
echo "fall_ps = $&fa"
echo "duty_pct = $&du"
echo "ivdd_ma = $&ivdd"
.endc
.end
