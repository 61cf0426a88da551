* cmos_dmx14 stand-in: 4-bit shift register on ck rising, parallel register on ckw rising, q0 the oldest
.subckt cmos_dmx14 d ck ckw q0 q1 q2 q3 vds vss
xm0 d ck m0 vds vss sb_clatch sense=-1
xs0 m0 ck r0 vds vss sb_clatch sense=1
xm1 r0 ck m1 vds vss sb_clatch sense=-1
xs1 m1 ck r1 vds vss sb_clatch sense=1
xm2 r1 ck m2 vds vss sb_clatch sense=-1
xs2 m2 ck r2 vds vss sb_clatch sense=1
xm3 r2 ck m3 vds vss sb_clatch sense=-1
xs3 m3 ck r3 vds vss sb_clatch sense=1
* r0 holds the newest bit, r3 the oldest
xp0 r3 ckw p0 vds vss sb_clatch sense=-1
xq0 p0 ckw q0 vds vss sb_clatch sense=1
xp1 r2 ckw p1 vds vss sb_clatch sense=-1
xq1 p1 ckw q1 vds vss sb_clatch sense=1
xp2 r1 ckw p2 vds vss sb_clatch sense=-1
xq2 p2 ckw q2 vds vss sb_clatch sense=1
xp3 r0 ckw p3 vds vss sb_clatch sense=-1
xq3 p3 ckw q3 vds vss sb_clatch sense=1
.ends cmos_dmx14
