* div2i_tb_start: the in-phase-only divide-by-two (spice/div2i.sp) from each of its four latch states, at 5 GHz
*   and at 2.5 GHz
* Shows: whether div2i divides a 5 GHz and a 2.5 GHz L2 clock from every starting state of its two latches
*   (master and slave each 1 or 0, set by .ic on their load nodes).
*   Run: signoff sim signoff/lavrel.toml div2i_tb_start --corner typ
* Stimulus: as benches/div2_tb_tran.sp: each clock is a bench pulse pair between vcc - 0.25 V and vcc (L1),
*   20 ps edges (0 to 100 %), through 50 ohm per side into an npn13G2 emitter-follower pair with 0.5 mA per
*   side (L2 at the corner's own VBE), then through the project's ckbuf. One ckbuf per frequency drives the
*   clock inputs of that frequency's four duts (four div2i clock loads: a heavier load than the one or two
*   of div2_tb_tran, so the clock edges are no faster than there).
* Duts: xs5_MS (5 GHz) and xs25_MS (2.5 GHz) for each start state MS in 00 01 10 11 (M the master's
*   state, S the slave's: 1 = p side high); each dut has its own vcc source.
* Load: each dut's output drives two ckbuf inputs, as div2 #2's output c125 drives xckb_125a and xckb_125b
*   in the top (spice/lavrel_rx.py); the ckbufs' outputs are unloaded.
* Figures: divides_5ghz_start, divides_2p5ghz_start (1 when every one of the four duts at that clock makes
*   exactly one rising output edge per two rising clock edges, within one, over the window: 2 to 10.4 ns,
*   42 periods at 5 GHz, 21 at 2.5 GHz), start_states (the duts that divided, of 8), out_edges_5ghz_min and
*   out_edges_5ghz_max, out_edges_2p5ghz_min and out_edges_2p5ghz_max (over the four duts),
*   ck_edges_5ghz, ck_edges_2p5ghz, and out_pp_min_mv (the smallest peak-to-peak of outp, the output
*   follower's swing with its overshoot, of the eight duts over the window's second half, 6.2 to 10.4 ns).
*   Edge counts come from the sign of each waveform (no meas, nothing to fail). A dut that does not divide ends the run with exit status 1 after the figures.
.param tr_ck=20p        ; bench clock edge, 0 to 100 %
.param tck5=200p        ; 5 GHz clock period
.param tck25=400p       ; 2.5 GHz clock period
.param t_stop=10.4n     ; window 2 to 10.4 ns, as div2_tb_tran

vcc   vcc   0 {vcc}
vdd   vdd   0 {vdd}
iiref vcc iref 100u
riref vcc iref 10meg
xbias iref vbt vbn vcc vdd 0 vbp bias
* 5 GHz clock at L1 through 50 ohm, then followers to L2, then a ckbuf
vck5p src5p 0 pulse({vcc-0.25} {vcc} 0 {tr_ck} {tr_ck} {tck5/2-tr_ck} {tck5})
vck5n src5n 0 pulse({vcc} {vcc-0.25} 0 {tr_ck} {tr_ck} {tck5/2-tr_ck} {tck5})
rs5p src5p b5p 50
rs5n src5n b5n 50
xqf5p vcc b5p ci5p 0 npn13G2 Nx=1
xqf5n vcc b5n ci5n 0 npn13G2 Nx=1
xqt5p ci5p vbt t5p 0 npn13G2 Nx=1 m=5
xrt5p t5p 0 0 rppd w=1u l=4u b=0 m=5
xqt5n ci5n vbt t5n 0 npn13G2 Nx=1 m=5
xrt5n t5n 0 0 rppd w=1u l=4u b=0 m=5
xcb5 ci5p ci5n ck5p ck5n vbt vcc 0 ckbuf
* 2.5 GHz clock at L1 through 50 ohm, then followers to L2, then a ckbuf
vck25p src25p 0 pulse({vcc-0.25} {vcc} 0 {tr_ck} {tr_ck} {tck25/2-tr_ck} {tck25})
vck25n src25n 0 pulse({vcc} {vcc-0.25} 0 {tr_ck} {tr_ck} {tck25/2-tr_ck} {tck25})
rs25p src25p b25p 50
rs25n src25n b25n 50
xqf25p vcc b25p ci25p 0 npn13G2 Nx=1
xqf25n vcc b25n ci25n 0 npn13G2 Nx=1
xqt25p ci25p vbt t25p 0 npn13G2 Nx=1 m=5
xrt25p t25p 0 0 rppd w=1u l=4u b=0 m=5
xqt25n ci25n vbt t25n 0 npn13G2 Nx=1 m=5
xrt25n t25n 0 0 rppd w=1u l=4u b=0 m=5
xcb25 ci25p ci25n ck25p ck25n vbt vcc 0 ckbuf
* the duts, each from its own start state, each output into two ckbuf inputs
vccs5_00 vccs5_00 0 {vcc}
xs5_00 ck5p ck5n os5_00p os5_00n vbt vccs5_00 0 div2i
.ic v(xs5_00.m_outp)={vcc-0.25} v(xs5_00.m_outn)={vcc} v(xs5_00.s_outp)={vcc-0.25} v(xs5_00.s_outn)={vcc}
xlas5_00 os5_00p os5_00n las5_00_p las5_00_n vbt vcc 0 ckbuf
xlbs5_00 os5_00p os5_00n lbs5_00_p lbs5_00_n vbt vcc 0 ckbuf
vccs5_01 vccs5_01 0 {vcc}
xs5_01 ck5p ck5n os5_01p os5_01n vbt vccs5_01 0 div2i
.ic v(xs5_01.m_outp)={vcc-0.25} v(xs5_01.m_outn)={vcc} v(xs5_01.s_outp)={vcc} v(xs5_01.s_outn)={vcc-0.25}
xlas5_01 os5_01p os5_01n las5_01_p las5_01_n vbt vcc 0 ckbuf
xlbs5_01 os5_01p os5_01n lbs5_01_p lbs5_01_n vbt vcc 0 ckbuf
vccs5_10 vccs5_10 0 {vcc}
xs5_10 ck5p ck5n os5_10p os5_10n vbt vccs5_10 0 div2i
.ic v(xs5_10.m_outp)={vcc} v(xs5_10.m_outn)={vcc-0.25} v(xs5_10.s_outp)={vcc-0.25} v(xs5_10.s_outn)={vcc}
xlas5_10 os5_10p os5_10n las5_10_p las5_10_n vbt vcc 0 ckbuf
xlbs5_10 os5_10p os5_10n lbs5_10_p lbs5_10_n vbt vcc 0 ckbuf
vccs5_11 vccs5_11 0 {vcc}
xs5_11 ck5p ck5n os5_11p os5_11n vbt vccs5_11 0 div2i
.ic v(xs5_11.m_outp)={vcc} v(xs5_11.m_outn)={vcc-0.25} v(xs5_11.s_outp)={vcc} v(xs5_11.s_outn)={vcc-0.25}
xlas5_11 os5_11p os5_11n las5_11_p las5_11_n vbt vcc 0 ckbuf
xlbs5_11 os5_11p os5_11n lbs5_11_p lbs5_11_n vbt vcc 0 ckbuf
vccs25_00 vccs25_00 0 {vcc}
xs25_00 ck25p ck25n os25_00p os25_00n vbt vccs25_00 0 div2i
.ic v(xs25_00.m_outp)={vcc-0.25} v(xs25_00.m_outn)={vcc} v(xs25_00.s_outp)={vcc-0.25} v(xs25_00.s_outn)={vcc}
xlas25_00 os25_00p os25_00n las25_00_p las25_00_n vbt vcc 0 ckbuf
xlbs25_00 os25_00p os25_00n lbs25_00_p lbs25_00_n vbt vcc 0 ckbuf
vccs25_01 vccs25_01 0 {vcc}
xs25_01 ck25p ck25n os25_01p os25_01n vbt vccs25_01 0 div2i
.ic v(xs25_01.m_outp)={vcc-0.25} v(xs25_01.m_outn)={vcc} v(xs25_01.s_outp)={vcc} v(xs25_01.s_outn)={vcc-0.25}
xlas25_01 os25_01p os25_01n las25_01_p las25_01_n vbt vcc 0 ckbuf
xlbs25_01 os25_01p os25_01n lbs25_01_p lbs25_01_n vbt vcc 0 ckbuf
vccs25_10 vccs25_10 0 {vcc}
xs25_10 ck25p ck25n os25_10p os25_10n vbt vccs25_10 0 div2i
.ic v(xs25_10.m_outp)={vcc} v(xs25_10.m_outn)={vcc-0.25} v(xs25_10.s_outp)={vcc-0.25} v(xs25_10.s_outn)={vcc}
xlas25_10 os25_10p os25_10n las25_10_p las25_10_n vbt vcc 0 ckbuf
xlbs25_10 os25_10p os25_10n lbs25_10_p lbs25_10_n vbt vcc 0 ckbuf
vccs25_11 vccs25_11 0 {vcc}
xs25_11 ck25p ck25n os25_11p os25_11n vbt vccs25_11 0 div2i
.ic v(xs25_11.m_outp)={vcc} v(xs25_11.m_outn)={vcc-0.25} v(xs25_11.s_outp)={vcc} v(xs25_11.s_outn)={vcc-0.25}
xlas25_11 os25_11p os25_11n las25_11_p las25_11_n vbt vcc 0 ckbuf
xlbs25_11 os25_11p os25_11n lbs25_11_p lbs25_11_n vbt vcc 0 ckbuf

* maxstep 1 ps, as div2_tb_tran
.tran 0.5p {t_stop} 0 1p

.control
run
let t1 = 2n
let t2 = 10.4n
let tt = time
let n = length(tt)
let win = (tt[1,n-1] ge t1) * (tt[1,n-1] le t2)
* rising zero crossings in [t1, t2], counted from the sign of each waveform
let sck5 = (v(ck5p) - v(ck5n)) gt 0
let e_ck5 = win * ((sck5[1,n-1] - sck5[0,n-2]) gt 0.5)
let nck5 = mean(e_ck5) * length(e_ck5)
let sck25 = (v(ck25p) - v(ck25n)) gt 0
let e_ck25 = win * ((sck25[1,n-1] - sck25[0,n-2]) gt 0.5)
let nck25 = mean(e_ck25) * length(e_ck25)
echo "ck_edges_5ghz = $&nck5"
echo "ck_edges_2p5ghz = $&nck25"
let ndiv = 0
let div5 = 1
let div25 = 1
let n5min = 1000
let n5max = -1
let n25min = 1000
let n25max = -1
* outp's peak to peak over the window's second half (6.2 to 10.4 ns): highest less lowest
let w2 = (time ge 6.2n) * (time le 10.4n)
let swmin = 10
let so = (v(os5_00p) - v(os5_00n)) gt 0
let e_o = win * ((so[1,n-1] - so[0,n-2]) gt 0.5)
let no_s5_00 = mean(e_o) * length(e_o)
echo "dut xs5_00: $&no_s5_00 rising output edges"
if abs(2 * no_s5_00 - nck5) le 1
  let ndiv = ndiv + 1
else
  let div5 = 0
end
if no_s5_00 lt n5min
  let n5min = no_s5_00
end
if no_s5_00 gt n5max
  let n5max = no_s5_00
end
let sw = vecmax(v(os5_00p) * w2 - 10 * (1 - w2)) + vecmax(-v(os5_00p) * w2 - 10 * (1 - w2))
if sw lt swmin
  let swmin = sw
end
let so = (v(os5_01p) - v(os5_01n)) gt 0
let e_o = win * ((so[1,n-1] - so[0,n-2]) gt 0.5)
let no_s5_01 = mean(e_o) * length(e_o)
echo "dut xs5_01: $&no_s5_01 rising output edges"
if abs(2 * no_s5_01 - nck5) le 1
  let ndiv = ndiv + 1
else
  let div5 = 0
end
if no_s5_01 lt n5min
  let n5min = no_s5_01
end
if no_s5_01 gt n5max
  let n5max = no_s5_01
end
let sw = vecmax(v(os5_01p) * w2 - 10 * (1 - w2)) + vecmax(-v(os5_01p) * w2 - 10 * (1 - w2))
if sw lt swmin
  let swmin = sw
end
let so = (v(os5_10p) - v(os5_10n)) gt 0
let e_o = win * ((so[1,n-1] - so[0,n-2]) gt 0.5)
let no_s5_10 = mean(e_o) * length(e_o)
echo "dut xs5_10: $&no_s5_10 rising output edges"
if abs(2 * no_s5_10 - nck5) le 1
  let ndiv = ndiv + 1
else
  let div5 = 0
end
if no_s5_10 lt n5min
  let n5min = no_s5_10
end
if no_s5_10 gt n5max
  let n5max = no_s5_10
end
let sw = vecmax(v(os5_10p) * w2 - 10 * (1 - w2)) + vecmax(-v(os5_10p) * w2 - 10 * (1 - w2))
if sw lt swmin
  let swmin = sw
end
let so = (v(os5_11p) - v(os5_11n)) gt 0
let e_o = win * ((so[1,n-1] - so[0,n-2]) gt 0.5)
let no_s5_11 = mean(e_o) * length(e_o)
echo "dut xs5_11: $&no_s5_11 rising output edges"
if abs(2 * no_s5_11 - nck5) le 1
  let ndiv = ndiv + 1
else
  let div5 = 0
end
if no_s5_11 lt n5min
  let n5min = no_s5_11
end
if no_s5_11 gt n5max
  let n5max = no_s5_11
end
let sw = vecmax(v(os5_11p) * w2 - 10 * (1 - w2)) + vecmax(-v(os5_11p) * w2 - 10 * (1 - w2))
if sw lt swmin
  let swmin = sw
end
let so = (v(os25_00p) - v(os25_00n)) gt 0
let e_o = win * ((so[1,n-1] - so[0,n-2]) gt 0.5)
let no_s25_00 = mean(e_o) * length(e_o)
echo "dut xs25_00: $&no_s25_00 rising output edges"
if abs(2 * no_s25_00 - nck25) le 1
  let ndiv = ndiv + 1
else
  let div25 = 0
end
if no_s25_00 lt n25min
  let n25min = no_s25_00
end
if no_s25_00 gt n25max
  let n25max = no_s25_00
end
let sw = vecmax(v(os25_00p) * w2 - 10 * (1 - w2)) + vecmax(-v(os25_00p) * w2 - 10 * (1 - w2))
if sw lt swmin
  let swmin = sw
end
let so = (v(os25_01p) - v(os25_01n)) gt 0
let e_o = win * ((so[1,n-1] - so[0,n-2]) gt 0.5)
let no_s25_01 = mean(e_o) * length(e_o)
echo "dut xs25_01: $&no_s25_01 rising output edges"
if abs(2 * no_s25_01 - nck25) le 1
  let ndiv = ndiv + 1
else
  let div25 = 0
end
if no_s25_01 lt n25min
  let n25min = no_s25_01
end
if no_s25_01 gt n25max
  let n25max = no_s25_01
end
let sw = vecmax(v(os25_01p) * w2 - 10 * (1 - w2)) + vecmax(-v(os25_01p) * w2 - 10 * (1 - w2))
if sw lt swmin
  let swmin = sw
end
let so = (v(os25_10p) - v(os25_10n)) gt 0
let e_o = win * ((so[1,n-1] - so[0,n-2]) gt 0.5)
let no_s25_10 = mean(e_o) * length(e_o)
echo "dut xs25_10: $&no_s25_10 rising output edges"
if abs(2 * no_s25_10 - nck25) le 1
  let ndiv = ndiv + 1
else
  let div25 = 0
end
if no_s25_10 lt n25min
  let n25min = no_s25_10
end
if no_s25_10 gt n25max
  let n25max = no_s25_10
end
let sw = vecmax(v(os25_10p) * w2 - 10 * (1 - w2)) + vecmax(-v(os25_10p) * w2 - 10 * (1 - w2))
if sw lt swmin
  let swmin = sw
end
let so = (v(os25_11p) - v(os25_11n)) gt 0
let e_o = win * ((so[1,n-1] - so[0,n-2]) gt 0.5)
let no_s25_11 = mean(e_o) * length(e_o)
echo "dut xs25_11: $&no_s25_11 rising output edges"
if abs(2 * no_s25_11 - nck25) le 1
  let ndiv = ndiv + 1
else
  let div25 = 0
end
if no_s25_11 lt n25min
  let n25min = no_s25_11
end
if no_s25_11 gt n25max
  let n25max = no_s25_11
end
let sw = vecmax(v(os25_11p) * w2 - 10 * (1 - w2)) + vecmax(-v(os25_11p) * w2 - 10 * (1 - w2))
if sw lt swmin
  let swmin = sw
end
if nck5 lt 40
  let div5 = 0
end
if nck25 lt 20
  let div25 = 0
end
let out_pp_min_mv = swmin * 1000
echo "divides_5ghz_start = $&div5"
echo "divides_2p5ghz_start = $&div25"
echo "start_states = $&ndiv"
echo "out_edges_5ghz_min = $&n5min"
echo "out_edges_5ghz_max = $&n5max"
echo "out_edges_2p5ghz_min = $&n25min"
echo "out_edges_2p5ghz_max = $&n25max"
echo "out_pp_min_mv = $&out_pp_min_mv"
if (div5 eq 0) | (div25 eq 0)
  echo "a dut did not divide"
  quit 1
end
.endc
.end
