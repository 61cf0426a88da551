* channel: the Lavrel bench channel, a coupled RLGC model of a package route and a short trace
* (a bench model, not IP: plain R, L, C and K elements are allowed here; it is the project's own model,
*  and no physical stack-up or standard is claimed).
*
* Topology: 80 lumped coupled LC sections of 0.5 mm (40 mm in all; chsec: the two line inductances
*   with their mutual inductance as K, the capacitances to vss and the mutual capacitance), and after
*   every four sections one lump (chloss) carrying those 2 mm's losses: per line, the series DC
*   resistance and a skin-effect ladder of six parallel R-L cells in series (each cell adds its R above
*   its corner, so the sum rises as sqrt(f)); at its far node a dielectric ladder of five series R-C
*   branches to vss and five between the lines (each adds its conductance above its corner, so the sum
*   rises as f). Lumping the losses every 2 mm (13 ps) cuts the channel's nodes by more than three,
*   which is what keeps a 200-symbol transistor transient affordable; the pulse check (channel_check.py)
*   shows that the transient of the lumped line reproduces its .ac. Blocks: chblk4 (2 mm), chblk16
*   (8 mm), channel (40 mm). No LTRA, TXL or CPL (LTRA stalls; TXL and CPL give no valid .ac).
* Ports: inp inn (near end, transmitter side) outp outn (far end, receiver pads) vss.
* Must give: SDD21 = -7.0 +- 0.2 dB at 5 GHz (100 ohm differential reference), odd-mode impedance
*   50 ohm (100 ohm differential), a delay of a few hundred ps so that transient runs stay cheap.
* Proven by: channel/channel_check.py (command bench `channel`): SDD21 from .ac, and the transient
*   pulse response against the pulse response from an FFT of the .ac S21.
*
* Per-unit-length values (per mm of one line) and their reasons:
*   tpd  = 6.5 ps/mm     delay of a dielectric of effective permittivity 3.8 (package build-up or
*                        FR-4 class); 40 mm then gives 260 ps (277 ps of group delay from 1 to
*                        5 GHz, simulated, with the ladders' inductance), one 0.5 mm section 3.25 ps,
*                        well below the 20 ps edges (section Bragg frequency about 98 GHz).
*   zodd = 50 ohm, zeven = 60 ohm: a loosely coupled edge pair (100 ohm differential).
*   L  = (zeven+zodd)/2 * tpd = 0.3575 nH/mm; M = (zeven-zodd)/2 * tpd = 0.0325 nH/mm (k = 0.091)
*   C  = tpd/zeven = 0.1083 pF/mm (to vss); Cm = (tpd/zodd - tpd/zeven)/2 = 0.0108 pF/mm (line to line)
*   rdc  = 0.15 ohm/mm   a narrow route (about 115 um^2 of copper): 6 ohm per line at DC, 0.5 dB of
*                        DC loss between 50 ohm ports, as a package route has.
*   rs1g = 0.78 ohm/mm at 1 GHz, rising as sqrt(f): the skin effect of that narrow route; it gives
*                        most of the 7 dB at 5 GHz (about 5.8 dB), which is what keeps the route short.
*                        (rs1g is the one value tuned to bring the simulated SDD21 to 7.0 dB.)
*   tand = 0.02          loss tangent of the dielectric (FR-4 class), about 0.7 dB at 5 GHz over 40 mm.
*   The ladders: skin cells at 0.15, 0.45, 1.35, 4.05, 12.15, 36.45 GHz with R_k = 0.562 rs1g
*   sqrt(f_k / 1 GHz) (a least-squares fit, within 6 % of rs1g sqrt(f) from 2.5 to 20 GHz and low below
*   1 GHz, where a real route's resistance bends over to its DC value); dielectric branches at 0.2,
*   0.8, 3.2, 12.8, 51.2 GHz with 1/R_k = 0.96 * 2 pi f_k C tand and C_k = 0.96 C tand (within 5 % of
*   2 pi f C tand from 0.5 to 20 GHz).

.subckt chsec inp inn outp outn vss
* one lossless coupled LC section of dx = 0.5 mm (3.25 ps)
.param dx=0.5             ; mm per section: 3.25 ps of delay, well below the 20 ps edges
.param tpd=6.5e-12        ; s/mm, effective permittivity 3.8
.param zodd=50 zeven=60   ; ohm, 100 ohm differential, loosely coupled pair
.param lself={(zeven+zodd)/2*tpd*dx}    ; H per section, line self inductance
.param lmut={(zeven-zodd)/2*tpd*dx}     ; H per section, mutual inductance
.param kc={lmut/lself}                  ; coupling coefficient of the two line inductances
.param cgnd={tpd/zeven*dx}              ; F per section, line to vss (the even-mode capacitance)
.param cmut={(tpd/zodd-tpd/zeven)/2*dx} ; F per section, line to line
lline_p inp outp {lself}
lline_n inn outn {lself}
kline lline_p lline_n {kc}
cgnd_p outp vss {cgnd}
cgnd_n outn vss {cgnd}
cmut outp outn {cmut}
.ends chsec

.subckt chloss inp inn outp outn vss
* the losses of nsec = 4 sections (2 mm), lumped: series resistance with its skin-effect ladder on each
* line, then at the far node the dielectric ladders to vss and between the lines
.param nsec=4             ; sections whose losses this lump carries (13 ps of line: 1/8 of a 5 GHz
*                           wavelength is 25 ps, so the lumping leaves the loss's frequency shape)
.param len={nsec*0.5}     ; mm of line
.param twopi=6.283185307  ; 2 pi, for the corner frequencies
.param tpd=6.5e-12 zodd=50 zeven=60
.param cgnd={tpd/zeven*len}              ; F, line to vss over the lump's length
.param cmut={(tpd/zodd-tpd/zeven)/2*len} ; F, line to line over the lump's length
.param rdc={0.15*len}     ; ohm, DC resistance of the narrow route (0.15 ohm/mm)
.param rs1g={0.78*len}    ; ohm at 1 GHz, skin effect rising as sqrt(f) (0.78 ohm/mm)
.param tand=0.02          ; dielectric loss tangent
.param ask=0.562          ; fit weight of the sqrt(f) ladder (see the header)
.param bdi=0.96           ; fit weight of the dielectric ladder (see the header)
.param fs1=0.15e9 fs2=0.45e9 fs3=1.35e9 fs4=4.05e9 fs5=12.15e9 fs6=36.45e9   ; skin cell corners
.param fd1=0.2e9 fd2=0.8e9 fd3=3.2e9 fd4=12.8e9 fd5=51.2e9                 ; dielectric corners
.param rsk1={ask*rs1g*sqrt(fs1/1e9)} rsk2={ask*rs1g*sqrt(fs2/1e9)} rsk3={ask*rs1g*sqrt(fs3/1e9)}
.param rsk4={ask*rs1g*sqrt(fs4/1e9)} rsk5={ask*rs1g*sqrt(fs5/1e9)} rsk6={ask*rs1g*sqrt(fs6/1e9)}
.param cdg={bdi*cgnd*tand}   ; F, each dielectric branch of a line to vss
.param cdm={bdi*cmut*tand}   ; F, each dielectric branch line to line
* line p
rdc_p inp sp0 {rdc}
rsk1_p sp0 sp1 {rsk1}
lsk1_p sp0 sp1 {rsk1/(twopi*fs1)}
rsk2_p sp1 sp2 {rsk2}
lsk2_p sp1 sp2 {rsk2/(twopi*fs2)}
rsk3_p sp2 sp3 {rsk3}
lsk3_p sp2 sp3 {rsk3/(twopi*fs3)}
rsk4_p sp3 sp4 {rsk4}
lsk4_p sp3 sp4 {rsk4/(twopi*fs4)}
rsk5_p sp4 sp5 {rsk5}
lsk5_p sp4 sp5 {rsk5/(twopi*fs5)}
rsk6_p sp5 outp {rsk6}
lsk6_p sp5 outp {rsk6/(twopi*fs6)}
rdg1_p outp dgp1 {1/(twopi*fd1*cdg)}
cdg1_p dgp1 vss {cdg}
rdg2_p outp dgp2 {1/(twopi*fd2*cdg)}
cdg2_p dgp2 vss {cdg}
rdg3_p outp dgp3 {1/(twopi*fd3*cdg)}
cdg3_p dgp3 vss {cdg}
rdg4_p outp dgp4 {1/(twopi*fd4*cdg)}
cdg4_p dgp4 vss {cdg}
rdg5_p outp dgp5 {1/(twopi*fd5*cdg)}
cdg5_p dgp5 vss {cdg}
* line n
rdc_n inn sn0 {rdc}
rsk1_n sn0 sn1 {rsk1}
lsk1_n sn0 sn1 {rsk1/(twopi*fs1)}
rsk2_n sn1 sn2 {rsk2}
lsk2_n sn1 sn2 {rsk2/(twopi*fs2)}
rsk3_n sn2 sn3 {rsk3}
lsk3_n sn2 sn3 {rsk3/(twopi*fs3)}
rsk4_n sn3 sn4 {rsk4}
lsk4_n sn3 sn4 {rsk4/(twopi*fs4)}
rsk5_n sn4 sn5 {rsk5}
lsk5_n sn4 sn5 {rsk5/(twopi*fs5)}
rsk6_n sn5 outn {rsk6}
lsk6_n sn5 outn {rsk6/(twopi*fs6)}
rdg1_n outn dgn1 {1/(twopi*fd1*cdg)}
cdg1_n dgn1 vss {cdg}
rdg2_n outn dgn2 {1/(twopi*fd2*cdg)}
cdg2_n dgn2 vss {cdg}
rdg3_n outn dgn3 {1/(twopi*fd3*cdg)}
cdg3_n dgn3 vss {cdg}
rdg4_n outn dgn4 {1/(twopi*fd4*cdg)}
cdg4_n dgn4 vss {cdg}
rdg5_n outn dgn5 {1/(twopi*fd5*cdg)}
cdg5_n dgn5 vss {cdg}
* the dielectric between the lines
rdm1 outp dm1 {1/(twopi*fd1*cdm)}
cdm1 dm1 outn {cdm}
rdm2 outp dm2 {1/(twopi*fd2*cdm)}
cdm2 dm2 outn {cdm}
rdm3 outp dm3 {1/(twopi*fd3*cdm)}
cdm3 dm3 outn {cdm}
rdm4 outp dm4 {1/(twopi*fd4*cdm)}
cdm4 dm4 outn {cdm}
rdm5 outp dm5 {1/(twopi*fd5*cdm)}
cdm5 dm5 outn {cdm}
.ends chloss

* two mm: two LC sections, the lump of four sections' losses, two more LC sections
.subckt chblk4 inp inn outp outn vss
xs1 inp inn a1p a1n vss chsec
xs2 a1p a1n a2p a2n vss chsec
xloss a2p a2n a3p a3n vss chloss
xs3 a3p a3n a4p a4n vss chsec
xs4 a4p a4n outp outn vss chsec
.ends chblk4

* eight mm
.subckt chblk16 inp inn outp outn vss
xb1 inp inn c1p c1n vss chblk4
xb2 c1p c1n c2p c2n vss chblk4
xb3 c2p c2n c3p c3n vss chblk4
xb4 c3p c3n outp outn vss chblk4
.ends chblk16

* the channel: five blocks of 8 mm, 40 mm
.subckt channel inp inn outp outn vss
xb1 inp inn b1p b1n vss chblk16
xb2 b1p b1n b2p b2n vss chblk16
xb3 b2p b2n b3p b3n vss chblk16
xb4 b3p b3n b4p b4n vss chblk16
xb5 b4p b4n outp outn vss chblk16
.ends channel
