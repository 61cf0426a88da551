* stand-in helper: behavioural CMOS latch, transparent while v(ck) > vds/2 (sense = 1) or < vds/2 (-1)
.subckt sb_clatch d ck q vds vss sense=1 tau=15p
vcopyd vdsi vds 0
cs s vss 10f
bs vss s i = 10f/{tau} * ( (0.5*(1+tanh({sense}*(v(ck)-v(vdsi)/2)/0.05))) * (tanh((v(d)-v(vdsi)/2)/0.05) - v(s))
+ + (0.5*(1-tanh({sense}*(v(ck)-v(vdsi)/2)/0.05))) * (tanh(3*v(s)) - v(s)) )
bq q vss v = v(vdsi)*0.5*(1+tanh(3*v(s)))
.ends sb_clatch
