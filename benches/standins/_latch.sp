* stand-in helper: behavioural latch; transparent while v(ckp) - v(ckn) > 0 (sense = 1) or < 0 (sense = -1)
* state s in -1..1 (about); out = L1 (vcs - 0.125 +- 0.125 tanh(2 s)) shifted down by lvl volts
.subckt sb_latch dp dn ckp ckn qp qn vcs vss sense=1 lvl=0 tau=10p vs=0.03
vcopyc vcsi vcs 0
cs s vss 10f
bs vss s i = 10f/{tau} * ( (0.5*(1+tanh({sense}*(v(ckp)-v(ckn))/{vs}))) * (tanh((v(dp)-v(dn))/{vs}) - v(s))
+ + (0.5*(1-tanh({sense}*(v(ckp)-v(ckn))/{vs}))) * (tanh(3*v(s)) - v(s)) )
bqp qp vss v = v(vcsi) - {lvl} - 0.125 + 0.125*tanh(2*v(s))
bqn qn vss v = v(vcsi) - {lvl} - 0.125 - 0.125*tanh(2*v(s))
.ends sb_latch
