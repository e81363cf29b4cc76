walking one through the sequencer's d_cosim outputs
* The d_cosim instance line is the control block's own; check_walk.py compares the two.
.param period=1u
.model walker d_cosim simulation="../cosim/walk.so"
.model adc_logic adc_bridge in_low=0.36 in_high=0.84
.model dac_logic dac_bridge out_low=0 out_high=1.2 t_rise=200p t_fall=200p

* clock, reset, start and comparator stimulus
Vclk clk 0 pulse(0 1.2 {period/2} 200p 200p {period/2 - 200p} {period})
Vrst rst_n 0 pwl(0 0 0.2u 0 0.2002u 1.2 53.2u 1.2 53.2002u 0 53.7u 0 53.7002u 1.2)
Vstart start 0 pwl(0 1.2 55.2u 1.2 55.2002u 0 57.2u 0 57.2002u 1.2)
Vcomp q 0 pwl(0 0 51.7u 0 51.7002u 1.2 52.7u 1.2 52.7002u 0)
ABIN [clk rst_n start q] [d_clk d_rst_n d_start d_comp] adc_logic
ASEQ [d_clk d_rst_n d_start d_comp] [d_trk d_az d_h2b d_h1b d_h2t d_h1t d_b4pz d_b4pn d_b4pp d_b2pz d_b2po d_rz d_rg d_bpz d_bpo d_bph d_tpz d_tpg d_b4z d_b4n d_b4p d_bin d_t4z d_t4x d_b2z d_b2o d_b1o d_b1z d_b1h d_t1z d_t1x d_xz d_oz d_gz d_hoz d_hpz d_hps d_cm2 d_cm1 d_lat d_valid d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0] walker
ABR_oz [d_oz] [oz] dac_logic
ABR_gz [d_gz] [gz] dac_logic
ABR_hoz [d_hoz] [hoz] dac_logic
ABR_hpz [d_hpz] [hpz] dac_logic
ABR_hps [d_hps] [hps] dac_logic
ABR_cm2 [d_cm2] [cm2] dac_logic
ABR_cm1 [d_cm1] [cm1] dac_logic
ABR_lat [d_lat] [lat] dac_logic
ABR_valid [d_valid] [valid] dac_logic
ABR_dout9 [d_dout9] [dout9] dac_logic
ABR_dout8 [d_dout8] [dout8] dac_logic
ABR_dout7 [d_dout7] [dout7] dac_logic
ABR_dout6 [d_dout6] [dout6] dac_logic
ABR_dout5 [d_dout5] [dout5] dac_logic
ABR_dout4 [d_dout4] [dout4] dac_logic
ABR_dout3 [d_dout3] [dout3] dac_logic
ABR_dout2 [d_dout2] [dout2] dac_logic
ABR_dout1 [d_dout1] [dout1] dac_logic
ABR_dout0 [d_dout0] [dout0] dac_logic
ABR_trk [d_trk] [trk] dac_logic
ABR_az [d_az] [az] dac_logic
ABR_h2b [d_h2b] [h2b] dac_logic
ABR_h1b [d_h1b] [h1b] dac_logic
ABR_h2t [d_h2t] [h2t] dac_logic
ABR_h1t [d_h1t] [h1t] dac_logic
ABR_b4pz [d_b4pz] [b4pz] dac_logic
ABR_b4pn [d_b4pn] [b4pn] dac_logic
ABR_b4pp [d_b4pp] [b4pp] dac_logic
ABR_b2pz [d_b2pz] [b2pz] dac_logic
ABR_b2po [d_b2po] [b2po] dac_logic
ABR_rz [d_rz] [rz] dac_logic
ABR_rg [d_rg] [rg] dac_logic
ABR_bpz [d_bpz] [bpz] dac_logic
ABR_bpo [d_bpo] [bpo] dac_logic
ABR_bph [d_bph] [bph] dac_logic
ABR_tpz [d_tpz] [tpz] dac_logic
ABR_tpg [d_tpg] [tpg] dac_logic
ABR_b4z [d_b4z] [b4z] dac_logic
ABR_b4n [d_b4n] [b4n] dac_logic
ABR_b4p [d_b4p] [b4p] dac_logic
ABR_bin [d_bin] [bin] dac_logic
ABR_t4z [d_t4z] [t4z] dac_logic
ABR_t4x [d_t4x] [t4x] dac_logic
ABR_b2z [d_b2z] [b2z] dac_logic
ABR_b2o [d_b2o] [b2o] dac_logic
ABR_b1o [d_b1o] [b1o] dac_logic
ABR_b1z [d_b1z] [b1z] dac_logic
ABR_b1h [d_b1h] [b1h] dac_logic
ABR_t1z [d_t1z] [t1z] dac_logic
ABR_t1x [d_t1x] [t1x] dac_logic
ABR_xz [d_xz] [xz] dac_logic
Coz oz 0 10f
Cgz gz 0 10f
Choz hoz 0 10f
Chpz hpz 0 10f
Chps hps 0 10f
Ccm2 cm2 0 10f
Ccm1 cm1 0 10f
Clat lat 0 10f
Cvalid valid 0 10f
Cdout9 dout9 0 10f
Cdout8 dout8 0 10f
Cdout7 dout7 0 10f
Cdout6 dout6 0 10f
Cdout5 dout5 0 10f
Cdout4 dout4 0 10f
Cdout3 dout3 0 10f
Cdout2 dout2 0 10f
Cdout1 dout1 0 10f
Cdout0 dout0 0 10f
Ctrk trk 0 10f
Caz az 0 10f
Ch2b h2b 0 10f
Ch1b h1b 0 10f
Ch2t h2t 0 10f
Ch1t h1t 0 10f
Cb4pz b4pz 0 10f
Cb4pn b4pn 0 10f
Cb4pp b4pp 0 10f
Cb2pz b2pz 0 10f
Cb2po b2po 0 10f
Crz rz 0 10f
Crg rg 0 10f
Cbpz bpz 0 10f
Cbpo bpo 0 10f
Cbph bph 0 10f
Ctpz tpz 0 10f
Ctpg tpg 0 10f
Cb4z b4z 0 10f
Cb4n b4n 0 10f
Cb4p b4p 0 10f
Cbin bin 0 10f
Ct4z t4z 0 10f
Ct4x t4x 0 10f
Cb2z b2z 0 10f
Cb2o b2o 0 10f
Cb1o b1o 0 10f
Cb1z b1z 0 10f
Cb1h b1h 0 10f
Ct1z t1z 0 10f
Ct1x t1x 0 10f
Cxz xz 0 10f

.control
set num_threads=1
tran 10n 58.5u
set wr_vecnames
set wr_singlescale
wrdata walk.txt v(clk) v(oz) v(gz) v(hoz) v(hpz) v(hps) v(cm2) v(cm1) v(lat) v(valid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(trk) v(az) v(h2b) v(h1b) v(h2t) v(h1t) v(b4pz) v(b4pn) v(b4pp) v(b2pz) v(b2po) v(rz) v(rg) v(bpz) v(bpo) v(bph) v(tpz) v(tpg) v(b4z) v(b4n) v(b4p) v(bin) v(t4z) v(t4x) v(b2z) v(b2o) v(b1o) v(b1z) v(b1h) v(t1z) v(t1x) v(xz)
.endc
.end
