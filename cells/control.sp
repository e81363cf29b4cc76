* Control: sequencer through d_cosim, bridges and phase drivers
.subckt control vdda vssa clk rst_n start q dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid
+ xz xz_b t1x t1x_b t1z t1z_b b1h b1h_b b1z b1z_b b1o b1o_b b2o b2o_b
+ b2z b2z_b t4x t4x_b t4z t4z_b bin bin_b b4p b4p_b b4n b4n_b b4z b4z_b
+ tpg tpg_b tpz tpz_b bph bph_b bpo bpo_b bpz bpz_b rg rg_b rz rz_b
+ b2po b2po_b b2pz b2pz_b b4pp b4pp_b b4pn b4pn_b b4pz b4pz_b h1t h1t_b h2t h2t_b
+ h1b h1b_b h2b h2b_b az az_b trk trk_b lat lat_b cm1 cm1_b cm2 cm2_b hps hps_b hpz hpz_b hoz hoz_b gz gz_b oz oz_b

* Sequencer
* The shim reads bit 0 of each d_cosim vector as the port's most significant bit, and the ports
* come in the order of the generated outputs.h (phase_low, then phase_high_word).
.model sequencer d_cosim simulation="$ROOT/build/cosim/sequencer.so"
.model adc_logic adc_bridge in_low={0.3*dvdd} in_high={0.7*dvdd}
.model dac_phase dac_bridge out_low=0 out_high={dvdd} t_rise=200p t_fall=200p
ABIN [clk rst_n start q] [d_clk d_rst_n d_start d_comp] adc_logic
ASEQ [d_clk d_rst_n d_start d_comp] [d_trk d_az d_h2b d_h1b d_h2t d_h1t d_b4pz d_b4pn d_b4pp d_b2pz d_b2po d_rz d_rg d_bpz d_bpo d_bph d_tpz d_tpg d_b4z d_b4n d_b4p d_bin d_t4z d_t4x d_b2z d_b2o d_b1o d_b1z d_b1h d_t1z d_t1x d_xz d_oz d_gz d_hoz d_hpz d_hps d_cm2 d_cm1 d_lat d_valid d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0] sequencer
ABOUT [d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid]
+ [dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid] dac_phase

* Phase bridges
ABR_xz [d_xz] [s_xz] dac_phase
ABR_t1x [d_t1x] [s_t1x] dac_phase
ABR_t1z [d_t1z] [s_t1z] dac_phase
ABR_b1h [d_b1h] [s_b1h] dac_phase
ABR_b1z [d_b1z] [s_b1z] dac_phase
ABR_b1o [d_b1o] [s_b1o] dac_phase
ABR_b2o [d_b2o] [s_b2o] dac_phase
ABR_b2z [d_b2z] [s_b2z] dac_phase
ABR_t4x [d_t4x] [s_t4x] dac_phase
ABR_t4z [d_t4z] [s_t4z] dac_phase
ABR_bin [d_bin] [s_bin] dac_phase
ABR_b4p [d_b4p] [s_b4p] dac_phase
ABR_b4n [d_b4n] [s_b4n] dac_phase
ABR_b4z [d_b4z] [s_b4z] dac_phase
ABR_tpg [d_tpg] [s_tpg] dac_phase
ABR_tpz [d_tpz] [s_tpz] dac_phase
ABR_bph [d_bph] [s_bph] dac_phase
ABR_bpo [d_bpo] [s_bpo] dac_phase
ABR_bpz [d_bpz] [s_bpz] dac_phase
ABR_rg [d_rg] [s_rg] dac_phase
ABR_rz [d_rz] [s_rz] dac_phase
ABR_b2po [d_b2po] [s_b2po] dac_phase
ABR_b2pz [d_b2pz] [s_b2pz] dac_phase
ABR_b4pp [d_b4pp] [s_b4pp] dac_phase
ABR_b4pn [d_b4pn] [s_b4pn] dac_phase
ABR_b4pz [d_b4pz] [s_b4pz] dac_phase
ABR_h1t [d_h1t] [s_h1t] dac_phase
ABR_h2t [d_h2t] [s_h2t] dac_phase
ABR_h1b [d_h1b] [s_h1b] dac_phase
ABR_h2b [d_h2b] [s_h2b] dac_phase
ABR_az [d_az] [s_az] dac_phase
ABR_trk [d_trk] [s_trk] dac_phase
ABR_lat [d_lat] [s_lat] dac_phase
ABR_cm1 [d_cm1] [s_cm1] dac_phase
ABR_cm2 [d_cm2] [s_cm2] dac_phase
ABR_hps [d_hps] [s_hps] dac_phase
ABR_hpz [d_hpz] [s_hpz] dac_phase
ABR_hoz [d_hoz] [s_hoz] dac_phase
ABR_gz [d_gz] [s_gz] dac_phase
ABR_oz [d_oz] [s_oz] dac_phase

* Phase drivers: fast turn-off for top plates, late turn-off for bottom plates
XD_xz vdda vssa s_xz xz xz_b phase_driver
XD_t1x vdda vssa s_t1x t1x t1x_b phase_driver
XD_t1z vdda vssa s_t1z t1z t1z_b phase_driver
XD_b1h vdda vssa s_b1h b1h b1h_b phase_driver_late
XD_b1z vdda vssa s_b1z b1z b1z_b phase_driver_late
XD_b1o vdda vssa s_b1o b1o b1o_b phase_driver_late
XD_b2o vdda vssa s_b2o b2o b2o_b phase_driver_late
XD_b2z vdda vssa s_b2z b2z b2z_b phase_driver_late
XD_t4x vdda vssa s_t4x t4x t4x_b phase_driver
XD_t4z vdda vssa s_t4z t4z t4z_b phase_driver
XD_bin vdda vssa s_bin bin bin_b phase_driver_late
XD_b4p vdda vssa s_b4p b4p b4p_b phase_driver_late
XD_b4n vdda vssa s_b4n b4n b4n_b phase_driver_late
XD_b4z vdda vssa s_b4z b4z b4z_b phase_driver_late
XD_tpg vdda vssa s_tpg tpg tpg_b phase_driver
XD_tpz vdda vssa s_tpz tpz tpz_b phase_driver
XD_bph vdda vssa s_bph bph bph_b phase_driver_late
XD_bpo vdda vssa s_bpo bpo bpo_b phase_driver_late
XD_bpz vdda vssa s_bpz bpz bpz_b phase_driver_late
XD_rg vdda vssa s_rg rg rg_b phase_driver
XD_rz vdda vssa s_rz rz rz_b phase_driver
XD_b2po vdda vssa s_b2po b2po b2po_b phase_driver_late
XD_b2pz vdda vssa s_b2pz b2pz b2pz_b phase_driver_late
XD_b4pp vdda vssa s_b4pp b4pp b4pp_b phase_driver_late
XD_b4pn vdda vssa s_b4pn b4pn b4pn_b phase_driver_late
XD_b4pz vdda vssa s_b4pz b4pz b4pz_b phase_driver_late
XD_h1t vdda vssa s_h1t h1t h1t_b phase_driver
XD_h2t vdda vssa s_h2t h2t h2t_b phase_driver
XD_h1b vdda vssa s_h1b h1b h1b_b phase_driver_late
XD_h2b vdda vssa s_h2b h2b h2b_b phase_driver_late
XD_az vdda vssa s_az az az_b phase_driver
XD_trk vdda vssa s_trk trk trk_b phase_driver_late
XD_lat vdda vssa s_lat lat lat_b phase_driver
XD_cm1 vdda vssa s_cm1 cm1 cm1_b phase_driver
XD_cm2 vdda vssa s_cm2 cm2 cm2_b phase_driver
XD_hps vdda vssa s_hps hps hps_b phase_driver_late
XD_hpz vdda vssa s_hpz hpz hpz_b phase_driver_late
XD_hoz vdda vssa s_hoz hoz hoz_b phase_driver_late
XD_gz vdda vssa s_gz gz gz_b phase_driver
XD_oz vdda vssa s_oz oz oz_b phase_driver_late
.ends control
