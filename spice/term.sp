* term: 50 ohm input termination, pad and ESD of the Lavrel receive slice
* Topology: per side, an rppd of 50 ohm from the pad to an on-chip common-mode node vtcm; vtcm is set
*   by an rppd divider from vcc (0.80 vcc: 1.99 V at vcc = 2.5 V, 1.98 V with the CTLE's base
*   current) and decoupled to vss by a cap_cmim.
*   Each pad carries the kit's ESD diodes diodevdd_2kv (pad to vcc) and diodevss_2kv (vss to pad) and a
*   cap_cmim standing for the pad's own metal (the kit's bondpad model is empty), sized so that each
*   pad's capacitance is 200 fF at the operating point.
*   The line is AC-coupled at the bench transmitter (its 100 nF coupling capacitors), so it rests at the
*   receiver's common mode vtcm, and the CTLE bases sit at vtcm directly (no coupling cap on chip).
* Ports: padp padn vcc vss  (as docs/blocks.md)
* Must give: 100 ohm differential termination; 200 fF per pad; a common mode of about 0.79 vcc for the
*   CTLE input: high, so that its input pair's VCE stays at most 1.55 V at fast under long runs of one
*   outer level (the emitters follow the bases down by the pads' +-0.19 V while the collectors rise),
*   and low enough that its collectors at vcc - 0.28 V, less the output swing, keep the pair's forward
*   base-collector bias well under 0.4 V at slow_cold with the pads' signal above them.
* Neighbours: the CTLE's base current (about 8 uA a side) flows through the 50 ohm (0.4 mV, the same
*   on both sides) and lowers vtcm by about 13 mV through the divider; the CTLE's input capacitance
*   (about 10 fF a side, benches/term_tb_ac.sp's cin_ctle_ff) adds to the pads' 200 fF.
* Proven by: benches/term_tb_ac.sp (rdiff_ohm, cpad_ff, s11_5ghz_db, vcm_v).
* Current: about 0.5 mA from vcc in the divider.
.subckt term padp padn vcc vss
.param wterm=20u     ; wide: carries the +-4 mA of the line's signal, and a wide rppd matches well
.param lterm=3.58u   ; 50.0 ohm simulated at typical with the contact heads (the sheet alone, 260
*                      ohm/sq x 0.179 sq, gives 46.5 ohm; the heads add about 3.5 ohm)
.param wdiv=2u       ; divider rppd width: 2 um, for a well-matched ratio
.param ltop=7.6u     ; about 1.0 kohm from vcc to vtcm
.param lbot=30.2u    ; about 4.0 kohm from vtcm to vss: vtcm = 0.793 vcc with the CTLE's base current
*                      (term_tb_ac's vcm_v, 1.98 V at typical), 0.5 mA in the divider; 0.756 vcc
*                      before (9.0u / 28.8u), which left the CTLE input pair up to 1.58 V of VCE at
*                      fast under long runs of one outer level (benches/frontend_longrun.py)
.param wdec=36u ldec=36u   ; about 1.95 pF from vtcm to vss: with the divider's 0.80 kohm, a corner
*                      of 102 MHz, and an impedance of 16 ohm at 5 GHz for the common mode
.param wpad=9.92u lpad=9.92u ; about 149 fF of pad metal: with the ESD diodes (about 50 fF at their
*                      reverse biases) and the termination rppd, 200 fF per pad at the operating point
* termination
xrterm_p padp vtcm vss rppd w={wterm} l={lterm} b=0
xrterm_n padn vtcm vss rppd w={wterm} l={lterm} b=0
* common-mode bias and its decoupling
xrcm_top vcc vtcm vss rppd w={wdiv} l={ltop} b=0
xrcm_bot vtcm vss vss rppd w={wdiv} l={lbot} b=0
xccm_dec vtcm vss cap_cmim w={wdec} l={ldec}
* pad p: ESD diodes and pad metal
xesd_vcc_p vcc padp vss diodevdd_2kv
xesd_vss_p vcc padp vss diodevss_2kv
xcpad_p padp vss cap_cmim w={wpad} l={lpad}
* pad n
xesd_vcc_n vcc padn vss diodevdd_2kv
xesd_vss_n vcc padn vss diodevss_2kv
xcpad_n padn vss cap_cmim w={wpad} l={lpad}
.ends term
