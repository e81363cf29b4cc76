* Residue stage: main OTA and residue network
.subckt residue_stage vdda vssa outp outn hop hon vinp vinn vrefp vrefn vcm vcmi
+ vbp vbpc vbn vbnc cm1 cm1b cm2 cm2b
+ xz t1x t1z b1h b1h_b b1z b1z_b b1o b1o_b b2o b2o_b b2z b2z_b
+ t4x t4z bin bin_b b4p b4p_b b4n b4n_b b4z b4z_b
+ tpg tpz bph bph_b bpo bpo_b bpz bpz_b
+ rg rz b2po b2po_b b2pz b2pz_b b4pp b4pp_b b4pn b4pn_b b4pz b4pz_b gz oz oz_b

XOTA vdda vssa gp gn outp outn vcm vbp vbpc vbn vbnc cm1 cm1b cm2 cm2b ota_main

XNET vdda vssa gp gn outp outn hop hon vinp vinn vrefp vrefn vcm vcmi
+ xz t1x t1z b1h b1h_b b1z b1z_b b1o b1o_b b2o b2o_b b2z b2z_b
+ t4x t4z bin bin_b b4p b4p_b b4n b4n_b b4z b4z_b
+ tpg tpz bph bph_b bpo bpo_b bpz bpz_b
+ rg rz b2po b2po_b b2pz b2pz_b b4pp b4pp_b b4pn b4pn_b b4pz b4pz_b gz oz oz_b residue_network
.ends residue_stage
