* term_tb_ac: the input termination's resistance, pad capacitance, return loss and common mode
* Shows: rdiff_ohm (differential resistance at 10 MHz), cpad_ff (capacitance of one pad at the operating
*   point, from the imaginary part of its admittance at 1 GHz under differential drive, where vtcm is a
*   virtual ground), ivcc_ma (the divider's vcc current), all of the term alone (xterm_a); then, with
*   its real next stage (xterm_b into the CTLE, xctle): s11_5ghz_db (differential return loss at 5 GHz,
*   100 ohm reference, a negative dB figure), vcm_v (pad common mode with the CTLE's base current),
*   cpad_load_ff (one pad with the CTLE input), cin_ctle_ff (their difference: the CTLE's input
*   capacitance per side, for the neighbours).
* Run: signoff sim signoff/lavrel.toml term_tb_ac --corner typ
* Source: the bench transmitter's 50 ohm per side through its 100 nF coupling capacitors (AC only).
* The CTLE's outputs carry a cap_cmim of about 108 fF per side, the nine slicers' inputs (12 fF each,
*   estimated): the output load barely reaches the CTLE's input. Bias: spice/bias.sp from 100 uA.
vcc vcc 0 {vcc}
vcca vcc_a 0 {vcc}
vdd vdd 0 {vdd}
iiref vcc iref 100u
xbias iref vbt vbn vcc vdd 0 vbp bias
vboost0 boost0 0 0
vboost1 boost1 0 0
* term alone
vsa_p sa_p 0 dc 0 ac 0.5
vsa_n sa_n 0 dc 0 ac -0.5
rsa_p sa_p ta_p 50
rsa_n sa_n ta_n 50
cca_p ta_p pada_p 100n
cca_n ta_n pada_n 100n
xterm_a pada_p pada_n vcc_a 0 term
* term into the CTLE
vsb_p sb_p 0 dc 0 ac 0.5
vsb_n sb_n 0 dc 0 ac -0.5
rsb_p sb_p tb_p 50
rsb_n sb_n tb_n 50
ccb_p tb_p padb_p 100n
ccb_n tb_n padb_n 100n
xterm_b padb_p padb_n vcc 0 term
xctle padb_p padb_n outp outn boost0 boost1 vbt vcc vdd 0 ctle
xcsl_p outp 0 cap_cmim w=8.5u l=8.5u
xcsl_n outn 0 cap_cmim w=8.5u l=8.5u
.control
op
let vcm_v = (v(padb_p) + v(padb_n))/2
let ivcc_ma = -i(vcca)*1e3
print vcm_v ivcc_ma
ac lin 1 10meg 10meg
let rdiff_ohm = real((v(pada_p) - v(pada_n))/(-i(vsa_p)))
print rdiff_ohm
ac lin 1 1g 1g
let ya = -i(vsa_p)/v(pada_p)
let yb = -i(vsb_p)/v(padb_p)
let cpad_ff = imag(ya)/(2*pi*1e9)*1e15
let cpad_load_ff = imag(yb)/(2*pi*1e9)*1e15
let cin_ctle_ff = cpad_load_ff - cpad_ff
print cpad_ff cpad_load_ff cin_ctle_ff
ac lin 1 5g 5g
let zd = (v(padb_p) - v(padb_n))/(-i(vsb_p))
let s11_5ghz_db = db((zd - 100)/(zd + 100))
let zda = (v(pada_p) - v(pada_n))/(-i(vsa_p))
let s11_term_5ghz_db = db((zda - 100)/(zda + 100))
print s11_5ghz_db s11_term_5ghz_db
.endc
.end
