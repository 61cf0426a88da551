* cml2cmos stand-in: comparator to vds levels with a 40 ps first-order delay
.subckt cml2cmos inp inn out vbt vbn vcs vds vss
vcopyd vdsi vds 0
bx x vss v = tanh((v(inp)-v(inn))/0.03)
rx x xd 1k
cx xd vss 30f
bo out vss v = v(vdsi)*0.5*(1+tanh(4*v(xd)))
.ends cml2cmos
