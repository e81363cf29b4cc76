* Jalcyc converter: residue stage, hold amplifier, comparator, bias and control
.include residue_stage.sp
.include comparator.sp
.include control.sp

.subckt jalcyc vdda vssa dvdd dvss vinp vinn vrefp vrefn vcm ibias clk rst_n start
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid

XBIAS vdda vssa ibias vbp vbpc vbn vbnc vbcmp vcmi bias_gen

XSTAGE vdda vssa outp outn hop hon vinp vinn vrefp vrefn vcm vcmi
+ vbp vbpc vbn vbnc cm1 cm1_b cm2 cm2_b
+ xz t1x t1z b1h b1h_b b1z b1z_b b1o b1o_b b2o b2o_b b2z b2z_b
+ t4x t4z bin bin_b b4p b4p_b b4n b4n_b b4z b4z_b
+ tpg tpz bph bph_b bpo bpo_b bpz bpz_b
+ rg rz b2po b2po_b b2pz b2pz_b b4pp b4pp_b b4pn b4pn_b b4pz b4pz_b gz oz oz_b residue_stage

XHOLD vdda vssa ghp ghn hop hon vcm vbp vbpc vbn vbnc cm1 cm1_b cm2 cm2_b ota_hold
XHNET vdda vssa ghp ghn hop hon outp outn vcm vcmi h1t h2t h1b h1b_b h2b h2b_b hps hps_b hpz hpz_b hoz hoz_b hold_network

XCMP vdda vssa outp outn vcm vbcmp az az_b trk trk_b lat lat_b q comparator

XCTRL vdda vssa clk rst_n start q dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid
+ xz xz_b t1x t1x_b t1z t1z_b b1h b1h_b b1z b1z_b b1o b1o_b b2o b2o_b
+ b2z b2z_b t4x t4x_b t4z t4z_b bin bin_b b4p b4p_b b4n b4n_b b4z b4z_b
+ tpg tpg_b tpz tpz_b bph bph_b bpo bpo_b bpz bpz_b rg rg_b rz rz_b
+ b2po b2po_b b2pz b2pz_b b4pp b4pp_b b4pn b4pn_b b4pz b4pz_b h1t h1t_b h2t h2t_b
+ h1b h1b_b h2b h2b_b az az_b trk trk_b lat lat_b cm1 cm1_b cm2 cm2_b hps hps_b hpz hpz_b hoz hoz_b gz gz_b oz oz_b control

* wiring
Cw_hop hop vssa 30f
Cw_hon hon vssa 30f
Cw_ghp ghp vssa 10f
Cw_ghn ghn vssa 10f
.ends jalcyc
