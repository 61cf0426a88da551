* tdac stand-in: sinks Iu x code from thp and Iu x (128 - code) from thn, Iu = 2.25 uA
.subckt tdac c0 c1 c2 c3 c4 c5 c6 thp thn vbn vds vss
bcode code vss v = (v(c0)>0.6?1:0) + (v(c1)>0.6?2:0) + (v(c2)>0.6?4:0) + (v(c3)>0.6?8:0)
+ + (v(c4)>0.6?16:0) + (v(c5)>0.6?32:0) + (v(c6)>0.6?64:0)
gp thp vss code vss 2.25u
bn thn vss i = 2.25u * (128 - v(code))
.ends tdac
