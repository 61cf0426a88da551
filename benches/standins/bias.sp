* bias stand-in: fixed vbt, vbn and vbp
.subckt bias iref vbt vbn vcs vds vss vbp
vbt vbt vss 0.9
vbn vbn vss 0.56
vbp vbp vss 0.56
riref iref vss 17k
.ends bias
