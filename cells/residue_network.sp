* Residue network: C1 C2 C4, replicas C_pre C2_pre C4_pre, C_me, and their switches
.subckt residue_network vdda vssa gp gn outp outn hop hon vinp vinn vrefp vrefn vcm vcmi
+ xz t1x t1z b1h b1h_b b1z b1z_b b1o b1o_b b2o b2o_b b2z b2z_b
+ t4x t4z bin bin_b b4p b4p_b b4n b4n_b b4z b4z_b
+ tpg tpz bph bph_b bpo bpo_b bpz bpz_b
+ rg rz b2po b2po_b b2pz b2pz_b b4pp b4pp_b b4pn b4pn_b b4pz b4pz_b gz oz oz_b

* Every capacitor is built from 0.25 pF cap_cmim units with the top plate on the summing side,
* so 1 pF is four units and C_me (4 pF, for kT/C noise) is sixteen. Inner nodes end in _p or _n
* to keep them apart from the phase names.

* side p: C1, C2, C4 and C_me
XC1p_1 t1_p b1_p cap_cmim w=12.8u l=12.8u
XC1p_2 t1_p b1_p cap_cmim w=12.8u l=12.8u
XC1p_3 t1_p b1_p cap_cmim w=12.8u l=12.8u
XC1p_4 t1_p b1_p cap_cmim w=12.8u l=12.8u
XC2p_1 x_p b2_p cap_cmim w=12.8u l=12.8u
XC2p_2 x_p b2_p cap_cmim w=12.8u l=12.8u
XC2p_3 x_p b2_p cap_cmim w=12.8u l=12.8u
XC2p_4 x_p b2_p cap_cmim w=12.8u l=12.8u
XC4p_1 t4_p b4_p cap_cmim w=12.8u l=12.8u
XC4p_2 t4_p b4_p cap_cmim w=12.8u l=12.8u
XC4p_3 t4_p b4_p cap_cmim w=12.8u l=12.8u
XC4p_4 t4_p b4_p cap_cmim w=12.8u l=12.8u
XCMEp_1 gp x_p cap_cmim w=12.8u l=12.8u
XCMEp_2 gp x_p cap_cmim w=12.8u l=12.8u
XCMEp_3 gp x_p cap_cmim w=12.8u l=12.8u
XCMEp_4 gp x_p cap_cmim w=12.8u l=12.8u
XCMEp_5 gp x_p cap_cmim w=12.8u l=12.8u
XCMEp_6 gp x_p cap_cmim w=12.8u l=12.8u
XCMEp_7 gp x_p cap_cmim w=12.8u l=12.8u
XCMEp_8 gp x_p cap_cmim w=12.8u l=12.8u
XCMEp_9 gp x_p cap_cmim w=12.8u l=12.8u
XCMEp_10 gp x_p cap_cmim w=12.8u l=12.8u
XCMEp_11 gp x_p cap_cmim w=12.8u l=12.8u
XCMEp_12 gp x_p cap_cmim w=12.8u l=12.8u
XCMEp_13 gp x_p cap_cmim w=12.8u l=12.8u
XCMEp_14 gp x_p cap_cmim w=12.8u l=12.8u
XCMEp_15 gp x_p cap_cmim w=12.8u l=12.8u
XCMEp_16 gp x_p cap_cmim w=12.8u l=12.8u

* side p: replicas
XCPREp_1 tp_p bp_p cap_cmim w=12.8u l=12.8u
XCPREp_2 tp_p bp_p cap_cmim w=12.8u l=12.8u
XCPREp_3 tp_p bp_p cap_cmim w=12.8u l=12.8u
XCPREp_4 tp_p bp_p cap_cmim w=12.8u l=12.8u
XC2PREp_1 r2_p b2p_p cap_cmim w=12.8u l=12.8u
XC2PREp_2 r2_p b2p_p cap_cmim w=12.8u l=12.8u
XC2PREp_3 r2_p b2p_p cap_cmim w=12.8u l=12.8u
XC2PREp_4 r2_p b2p_p cap_cmim w=12.8u l=12.8u
XC4PREp_1 r4_p b4p_p cap_cmim w=12.8u l=12.8u
XC4PREp_2 r4_p b4p_p cap_cmim w=12.8u l=12.8u
XC4PREp_3 r4_p b4p_p cap_cmim w=12.8u l=12.8u
XC4PREp_4 r4_p b4p_p cap_cmim w=12.8u l=12.8u

* side p: summing node and C1 switches
* gz and oz reset the OTA input and output in R4, the last cycle's S4, so a clipped conversion
* leaves no charge on C_me
XSGZp gp vcmi gz vssa nswitch
XSOZp outp vcm oz oz_b vdda vssa tgate
XSXZp x_p vcmi xz vssa nswitch
XST1Xp t1_p x_p t1x vssa nswitch
XST1Zp t1_p vcmi t1z vssa nswitch
XSB1Hp b1_p hon b1h b1h_b vdda vssa tgate
XSB1Zp b1_p vcm b1z b1z_b vdda vssa tgate
XSB1Op b1_p outp b1o b1o_b vdda vssa tgate

* side p: C2 switches
XSB2Op b2_p outp b2o b2o_b vdda vssa tgate
XSB2Zp b2_p vcm b2z b2z_b vdda vssa tgate

* side p: C4 switches
XST4Xp t4_p x_p t4x vssa nswitch
XST4Zp t4_p vcmi t4z vssa nswitch
XSB4Ip b4_p vinp bin bin_b vdda vssa tgate
XSB4Pp b4_p vrefp b4p b4p_b vdda vssa tgate
XSB4Np b4_p vrefn b4n b4n_b vdda vssa tgate
XSB4Zp b4_p vcm b4z b4z_b vdda vssa tgate

* side p: C_pre switches
XSTPGp tp_p gp tpg vssa nswitch
XSTPZp tp_p vcmi tpz vssa nswitch
XSBPHp bp_p hon bph bph_b vdda vssa tgate
XSBPOp bp_p outp bpo bpo_b vdda vssa tgate
XSBPZp bp_p vcm bpz bpz_b vdda vssa tgate

* side p: C2_pre switches
XSR2Gp r2_p gp rg vssa nswitch
XSR2Zp r2_p vcmi rz vssa nswitch
XSB2POp b2p_p outp b2po b2po_b vdda vssa tgate
XSB2PZp b2p_p vcm b2pz b2pz_b vdda vssa tgate

* side p: C4_pre switches
XSR4Gp r4_p gp rg vssa nswitch
XSR4Zp r4_p vcmi rz vssa nswitch
XSB4PIp b4p_p vinp bin bin_b vdda vssa tgate
XSB4PPp b4p_p vrefp b4pp b4pp_b vdda vssa tgate
XSB4PNp b4p_p vrefn b4pn b4pn_b vdda vssa tgate
XSB4PZp b4p_p vcm b4pz b4pz_b vdda vssa tgate

* side n: C1, C2, C4 and C_me
XC1n_1 t1_n b1_n cap_cmim w=12.8u l=12.8u
XC1n_2 t1_n b1_n cap_cmim w=12.8u l=12.8u
XC1n_3 t1_n b1_n cap_cmim w=12.8u l=12.8u
XC1n_4 t1_n b1_n cap_cmim w=12.8u l=12.8u
XC2n_1 x_n b2_n cap_cmim w=12.8u l=12.8u
XC2n_2 x_n b2_n cap_cmim w=12.8u l=12.8u
XC2n_3 x_n b2_n cap_cmim w=12.8u l=12.8u
XC2n_4 x_n b2_n cap_cmim w=12.8u l=12.8u
XC4n_1 t4_n b4_n cap_cmim w=12.8u l=12.8u
XC4n_2 t4_n b4_n cap_cmim w=12.8u l=12.8u
XC4n_3 t4_n b4_n cap_cmim w=12.8u l=12.8u
XC4n_4 t4_n b4_n cap_cmim w=12.8u l=12.8u
XCMEn_1 gn x_n cap_cmim w=12.8u l=12.8u
XCMEn_2 gn x_n cap_cmim w=12.8u l=12.8u
XCMEn_3 gn x_n cap_cmim w=12.8u l=12.8u
XCMEn_4 gn x_n cap_cmim w=12.8u l=12.8u
XCMEn_5 gn x_n cap_cmim w=12.8u l=12.8u
XCMEn_6 gn x_n cap_cmim w=12.8u l=12.8u
XCMEn_7 gn x_n cap_cmim w=12.8u l=12.8u
XCMEn_8 gn x_n cap_cmim w=12.8u l=12.8u
XCMEn_9 gn x_n cap_cmim w=12.8u l=12.8u
XCMEn_10 gn x_n cap_cmim w=12.8u l=12.8u
XCMEn_11 gn x_n cap_cmim w=12.8u l=12.8u
XCMEn_12 gn x_n cap_cmim w=12.8u l=12.8u
XCMEn_13 gn x_n cap_cmim w=12.8u l=12.8u
XCMEn_14 gn x_n cap_cmim w=12.8u l=12.8u
XCMEn_15 gn x_n cap_cmim w=12.8u l=12.8u
XCMEn_16 gn x_n cap_cmim w=12.8u l=12.8u

* side n: replicas
XCPREn_1 tp_n bp_n cap_cmim w=12.8u l=12.8u
XCPREn_2 tp_n bp_n cap_cmim w=12.8u l=12.8u
XCPREn_3 tp_n bp_n cap_cmim w=12.8u l=12.8u
XCPREn_4 tp_n bp_n cap_cmim w=12.8u l=12.8u
XC2PREn_1 r2_n b2p_n cap_cmim w=12.8u l=12.8u
XC2PREn_2 r2_n b2p_n cap_cmim w=12.8u l=12.8u
XC2PREn_3 r2_n b2p_n cap_cmim w=12.8u l=12.8u
XC2PREn_4 r2_n b2p_n cap_cmim w=12.8u l=12.8u
XC4PREn_1 r4_n b4p_n cap_cmim w=12.8u l=12.8u
XC4PREn_2 r4_n b4p_n cap_cmim w=12.8u l=12.8u
XC4PREn_3 r4_n b4p_n cap_cmim w=12.8u l=12.8u
XC4PREn_4 r4_n b4p_n cap_cmim w=12.8u l=12.8u

* side n: summing node and C1 switches
* gz and oz reset the OTA input and output in R4, the last cycle's S4, so a clipped conversion
* leaves no charge on C_me
XSGZn gn vcmi gz vssa nswitch
XSOZn outn vcm oz oz_b vdda vssa tgate
XSXZn x_n vcmi xz vssa nswitch
XST1Xn t1_n x_n t1x vssa nswitch
XST1Zn t1_n vcmi t1z vssa nswitch
XSB1Hn b1_n hop b1h b1h_b vdda vssa tgate
XSB1Zn b1_n vcm b1z b1z_b vdda vssa tgate
XSB1On b1_n outn b1o b1o_b vdda vssa tgate

* side n: C2 switches
XSB2On b2_n outn b2o b2o_b vdda vssa tgate
XSB2Zn b2_n vcm b2z b2z_b vdda vssa tgate

* side n: C4 switches
XST4Xn t4_n x_n t4x vssa nswitch
XST4Zn t4_n vcmi t4z vssa nswitch
XSB4In b4_n vinn bin bin_b vdda vssa tgate
XSB4Pn b4_n vrefn b4p b4p_b vdda vssa tgate
XSB4Nn b4_n vrefp b4n b4n_b vdda vssa tgate
XSB4Zn b4_n vcm b4z b4z_b vdda vssa tgate

* side n: C_pre switches
XSTPGn tp_n gn tpg vssa nswitch
XSTPZn tp_n vcmi tpz vssa nswitch
XSBPHn bp_n hop bph bph_b vdda vssa tgate
XSBPOn bp_n outn bpo bpo_b vdda vssa tgate
XSBPZn bp_n vcm bpz bpz_b vdda vssa tgate

* side n: C2_pre switches
XSR2Gn r2_n gn rg vssa nswitch
XSR2Zn r2_n vcmi rz vssa nswitch
XSB2POn b2p_n outn b2po b2po_b vdda vssa tgate
XSB2PZn b2p_n vcm b2pz b2pz_b vdda vssa tgate

* side n: C4_pre switches
XSR4Gn r4_n gn rg vssa nswitch
XSR4Zn r4_n vcmi rz vssa nswitch
XSB4PIn b4p_n vinn bin bin_b vdda vssa tgate
XSB4PPn b4p_n vrefn b4pp b4pp_b vdda vssa tgate
XSB4PNn b4p_n vrefp b4pn b4pn_b vdda vssa tgate
XSB4PZn b4p_n vcm b4pz b4pz_b vdda vssa tgate
.ends residue_network
