* cmos_ckdiv stand-in: two toggle flip-flops, divide by four
.subckt cmos_ckdiv ck ckw vds vss
vcopyd vdsi vds 0
binv1 n1 vss v = v(vdsi) - v(h1)
xm1 n1 ck m1 vds vss sb_clatch sense=-1
xs1 m1 ck h1 vds vss sb_clatch sense=1
binv2 n2 vss v = v(vdsi) - v(h2)
xm2 n2 h1 m2 vds vss sb_clatch sense=-1
xs2 m2 h1 h2 vds vss sb_clatch sense=1
rb h2 ckw 100
.ends cmos_ckdiv
