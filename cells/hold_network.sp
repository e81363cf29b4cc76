* Hold network: C3, C_hp, C_he and their switches
.subckt hold_network vdda vssa ghp ghn hop hon outp outn vcm vcmi h1t h2t h1b h1b_b h2b h2b_b
+ hps hps_b hpz hpz_b hoz hoz_b

* Units of 0.25 pF, top plate toward the hold OTA input. C_he is 4 pF because the noise it stores
* is multiplied by about 3.5 into the residue. Inner nodes end in _p or _n.

* side p: C_he and the node xh
XCHEp_1 ghp xh_p cap_cmim w=12.8u l=12.8u
XCHEp_2 ghp xh_p cap_cmim w=12.8u l=12.8u
XCHEp_3 ghp xh_p cap_cmim w=12.8u l=12.8u
XCHEp_4 ghp xh_p cap_cmim w=12.8u l=12.8u
XCHEp_5 ghp xh_p cap_cmim w=12.8u l=12.8u
XCHEp_6 ghp xh_p cap_cmim w=12.8u l=12.8u
XCHEp_7 ghp xh_p cap_cmim w=12.8u l=12.8u
XCHEp_8 ghp xh_p cap_cmim w=12.8u l=12.8u
XCHEp_9 ghp xh_p cap_cmim w=12.8u l=12.8u
XCHEp_10 ghp xh_p cap_cmim w=12.8u l=12.8u
XCHEp_11 ghp xh_p cap_cmim w=12.8u l=12.8u
XCHEp_12 ghp xh_p cap_cmim w=12.8u l=12.8u
XCHEp_13 ghp xh_p cap_cmim w=12.8u l=12.8u
XCHEp_14 ghp xh_p cap_cmim w=12.8u l=12.8u
XCHEp_15 ghp xh_p cap_cmim w=12.8u l=12.8u
XCHEp_16 ghp xh_p cap_cmim w=12.8u l=12.8u
XSXHp xh_p vcmi h2t vssa nswitch
* gh would float with xh on a few femtofarads whenever a switch is open, so switch charge kicked
* the open-loop hold OTA by tens of mV at ff_hot. 0.5 pF to vssa holds it.
XCGHp_1 ghp vssa cap_cmim w=12.8u l=12.8u
XCGHp_2 ghp vssa cap_cmim w=12.8u l=12.8u

* side p: hold output to vcm in P1, while C_hp's top plate ties gh to vcmi, because nothing
* else defines the input common mode
XSOZp hop vcm hoz hoz_b vdda vssa tgate

* side p: C3, sampled in S3 and S4, flipped in S1 and S2
XC3p_1 xh_p b3_p cap_cmim w=12.8u l=12.8u
XC3p_2 xh_p b3_p cap_cmim w=12.8u l=12.8u
XC3p_3 xh_p b3_p cap_cmim w=12.8u l=12.8u
XC3p_4 xh_p b3_p cap_cmim w=12.8u l=12.8u
XSB3Hp b3_p hop h1b h1b_b vdda vssa tgate
XSB3Op b3_p outp h2b h2b_b vdda vssa tgate

* side p: C_hp, sampled in S2, flipped in S3 and S4, idle in S1
XCHPp_1 thp_p bhp_p cap_cmim w=12.8u l=12.8u
XCHPp_2 thp_p bhp_p cap_cmim w=12.8u l=12.8u
XCHPp_3 thp_p bhp_p cap_cmim w=12.8u l=12.8u
XCHPp_4 thp_p bhp_p cap_cmim w=12.8u l=12.8u
XSTHZp thp_p vcmi h1t vssa nswitch
XSTHGp thp_p ghp h2t vssa nswitch
XSBHOp bhp_p outp hps hps_b vdda vssa tgate
XSBHZp bhp_p vcm hpz hpz_b vdda vssa tgate
XSBHHp bhp_p hop h2b h2b_b vdda vssa tgate

* side p: leakage loads
* At ff_hot an on switch leaks about 1 nA of gate tunnelling current, more as its channel voltage
* falls, so it loads an OTA output like about 1.2 nS. The errors stored on C_me and C_he cancel only
* if the output carries as many on switches when the error is stored as when it is used. These
* tgates, both terminals on the output, add that load and nothing else: outp then has three on
* switches in S1, S2 and S4, and hop two in every bit-cycle step.
XLEAKO1p outp outp hpz hpz_b vdda vssa tgate
XLEAKO2p outp outp h1b h1b_b vdda vssa tgate
XLEAKHp hop hop h2b h2b_b vdda vssa tgate

* side p: wiring
Cw_xhp xh_p vssa 10f
Cw_thpp thp_p vssa 5f
Cw_b3p b3_p vssa 20f
Cw_bhpp bhp_p vssa 20f

* side n: C_he and the node xh
XCHEn_1 ghn xh_n cap_cmim w=12.8u l=12.8u
XCHEn_2 ghn xh_n cap_cmim w=12.8u l=12.8u
XCHEn_3 ghn xh_n cap_cmim w=12.8u l=12.8u
XCHEn_4 ghn xh_n cap_cmim w=12.8u l=12.8u
XCHEn_5 ghn xh_n cap_cmim w=12.8u l=12.8u
XCHEn_6 ghn xh_n cap_cmim w=12.8u l=12.8u
XCHEn_7 ghn xh_n cap_cmim w=12.8u l=12.8u
XCHEn_8 ghn xh_n cap_cmim w=12.8u l=12.8u
XCHEn_9 ghn xh_n cap_cmim w=12.8u l=12.8u
XCHEn_10 ghn xh_n cap_cmim w=12.8u l=12.8u
XCHEn_11 ghn xh_n cap_cmim w=12.8u l=12.8u
XCHEn_12 ghn xh_n cap_cmim w=12.8u l=12.8u
XCHEn_13 ghn xh_n cap_cmim w=12.8u l=12.8u
XCHEn_14 ghn xh_n cap_cmim w=12.8u l=12.8u
XCHEn_15 ghn xh_n cap_cmim w=12.8u l=12.8u
XCHEn_16 ghn xh_n cap_cmim w=12.8u l=12.8u
XSXHn xh_n vcmi h2t vssa nswitch
* gh would float with xh on a few femtofarads whenever a switch is open, so switch charge kicked
* the open-loop hold OTA by tens of mV at ff_hot. 0.5 pF to vssa holds it.
XCGHn_1 ghn vssa cap_cmim w=12.8u l=12.8u
XCGHn_2 ghn vssa cap_cmim w=12.8u l=12.8u

* side n: hold output to vcm in P1, while C_hp's top plate ties gh to vcmi, because nothing
* else defines the input common mode
XSOZn hon vcm hoz hoz_b vdda vssa tgate

* side n: C3, sampled in S3 and S4, flipped in S1 and S2
XC3n_1 xh_n b3_n cap_cmim w=12.8u l=12.8u
XC3n_2 xh_n b3_n cap_cmim w=12.8u l=12.8u
XC3n_3 xh_n b3_n cap_cmim w=12.8u l=12.8u
XC3n_4 xh_n b3_n cap_cmim w=12.8u l=12.8u
XSB3Hn b3_n hon h1b h1b_b vdda vssa tgate
XSB3On b3_n outn h2b h2b_b vdda vssa tgate

* side n: C_hp, sampled in S2, flipped in S3 and S4, idle in S1
XCHPn_1 thp_n bhp_n cap_cmim w=12.8u l=12.8u
XCHPn_2 thp_n bhp_n cap_cmim w=12.8u l=12.8u
XCHPn_3 thp_n bhp_n cap_cmim w=12.8u l=12.8u
XCHPn_4 thp_n bhp_n cap_cmim w=12.8u l=12.8u
XSTHZn thp_n vcmi h1t vssa nswitch
XSTHGn thp_n ghn h2t vssa nswitch
XSBHOn bhp_n outn hps hps_b vdda vssa tgate
XSBHZn bhp_n vcm hpz hpz_b vdda vssa tgate
XSBHHn bhp_n hon h2b h2b_b vdda vssa tgate

* side n: leakage loads, as on side p
XLEAKO1n outn outn hpz hpz_b vdda vssa tgate
XLEAKO2n outn outn h1b h1b_b vdda vssa tgate
XLEAKHn hon hon h2b h2b_b vdda vssa tgate

* side n: wiring
Cw_xhn xh_n vssa 10f
Cw_thpn thp_n vssa 5f
Cw_b3n b3_n vssa 20f
Cw_bhpn bhp_n vssa 20f
.ends hold_network
