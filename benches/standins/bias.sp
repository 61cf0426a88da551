* bias stand-in: fixed vbt and vbn
.subckt bias iref vbt vbn vcs vds vss
vbt vbt vss 0.9
vbn vbn vss 0.56
riref iref vss 17k
.ends bias
