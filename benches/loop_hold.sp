Hold OTA loop margins in every step's feedback network

vdd vdda 0 {vdd}

* CMFB phases held in the dead time
* All CMFB switches are off, and the bench closes sense bank A (the cm1 bank) behind the injection
* point through copies of the cell's own sense switches, held on. The banks are identical, so the
* cm2 bank gives the same loop.
* Bank B floats on off switches, which leaves the operating point singular, so its plates are
* parked on vcm and vbn through 1 Gohm.
vph1 ph1in 0 0
vph2 ph2in 0 0
xdrv1 vdda 0 ph1in cm1 cm1b phase_driver
xdrv2 vdda 0 ph2in cm2 cm2b phase_driver

.subckt cmfbsw a b vdda vssa
* copy of a CMFB sense switch, held on
xn a vdda b vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp a vssa b vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

.subckt cmfbswn a b vdda vssa
xn a vdda b vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

* step networks
* Every step gets its own OTA, bias network and copies of the residue and hold networks, so a
* common-mode injection in one step cannot reach another through vcmi. The networks are the
* product's cells with every phase held at the level that its driver holds in that step (b = +1
* where the decision matters), so each step sees exactly the capacitors, on switches and off-switch
* junctions of the circuit. The loop is broken at the OTA outputs, with every load (networks,
* CMFB sense bank) on the far side of the injection sources.
* The other OTA's nodes are bench sources through 1 kOhm at their operating levels: outputs at
* vcm, summing nodes at vcmi.
* Nodes that only see capacitors are parked on vcmi or vcm through 10 Mohm, and 1 Gohm from each
* output back to its OTA input fixes the DC point. The CMFB line gets its level from a unit-gain
* servo through a 1 MH inductor, which also carries the junction leakage at 105 C. All of this
* acts below 10 kHz, far under any crossover.

* S4, P2 and P4 hold the phases of S3 on every switch that reaches the hold OTA. In P1 the
* outputs are held on vcm with no feedback, so P1 has no step of its own.

* S1: C3 flipped around with C_he in series, C_pre of the main network on the outputs

* bias and references
ib_s1 vdda ibias_s1 1u
xbias_s1 vdda 0 ibias_s1 vbp_s1 vbpc_s1 vbn_s1 vbnc_s1 vbcmp_s1 vcmi_s1 bias_gen
vcms_s1 vcmr_s1 0 0.55
rcms_s1 vcmr_s1 vcm_s1 1k
vrps_s1 refpr_s1 0 0.8
rrps_s1 refpr_s1 refp_s1 1k
vrns_s1 refnr_s1 0 0.3
rrns_s1 refnr_s1 refn_s1 1k
vins_s1 vinr_s1 0 0.55
rins_s1 vinr_s1 vin_s1 1k

* OTA, sense bank A closed behind the break, bank B parked
xhold_s1 vdda 0 g_s1p g_s1n o_s1p o_s1n vcm_s1 vbp_s1 vbpc_s1 vbn_s1 vbnc_s1 cm1 cm1b cm2 cm2b ota_hold
xlba_s1 xhold_s1.ba xhold_s1.cmg vdda 0 cmfbswn
rpkb_s1p xhold_s1.tb_p vcm_s1 1e9
rpkb_s1n xhold_s1.tb_n vcm_s1 1e9
rpkb_s1g xhold_s1.bb vbn_s1 1e9
xla_s1p n_s1p xhold_s1.ta_p vdda 0 cmfbsw
xla_s1n n_s1n xhold_s1.ta_n vdda 0 cmfbsw

* injection
vz_s1p n_s1p o_s1p dc 0 ac 0
iz_s1p 0 o_s1p dc 0 ac 0
vz_s1n n_s1n o_s1n dc 0 ac 0
iz_s1n 0 o_s1n dc 0 ac 0

* DC level of cmg
esrv_s1 srv_s1 0 vol='v(vbn_s1)+(v(o_s1p)+v(o_s1n))/2-v(vcm_s1)'
lsrv_s1 srv_s1 xhold_s1.cmg 1meg

* main OTA nodes and converter wiring
vmain_s1 mainr_s1 0 0.55
rmain_s1 mainr_s1 main_s1 1k
rsum_s1 vcmi_s1 sum_s1 1k
cw_s1gp g_s1p 0 10f
cw_s1gn g_s1n 0 10f
cw_s1op n_s1p 0 30f
cw_s1on n_s1n 0 30f

* networks in S1, phases on: xz b2z t4z b4z tpg bph rg b2po b4pp h1t h1b hpz
xhnet_s1 vdda 0 g_s1p g_s1n n_s1p n_s1n main_s1 main_s1 vcm_s1 vcmi_s1
+ vdda 0 vdda 0 0 vdda 0 vdda vdda 0 0 vdda hold_network
xnet_s1 vdda 0 sum_s1 sum_s1 main_s1 main_s1 n_s1p n_s1n vin_s1 vin_s1 refp_s1 refn_s1 vcm_s1 vcmi_s1
+ vdda 0 0 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 vdda 0 vdda 0 0 vdda 0 vdda vdda 0 vdda 0 0 vdda vdda 0 0 vdda 0 vdda 0 0 vdda residue_network
rpark_s1p g_s1p vcmi_s1 10meg
rpark_s1n g_s1n vcmi_s1 10meg
rpkt1_s1p xnet_s1.t1_p vcmi_s1 10meg
rpkt1_s1n xnet_s1.t1_n vcmi_s1 10meg
rpkb1_s1p xnet_s1.b1_p vcm_s1 10meg
rpkb1_s1n xnet_s1.b1_n vcm_s1 10meg
rpkxh_s1p xhnet_s1.xh_p vcmi_s1 10meg
rpkxh_s1n xhnet_s1.xh_n vcmi_s1 10meg
rdcfb_s1p n_s1p g_s1p 1g
rdcfb_s1n n_s1n g_s1n 1g

* wire loads of xnet_s1
cw_s1_x_p xnet_s1.x_p 0 10f
cw_s1_t1_p xnet_s1.t1_p 0 5f
cw_s1_t4_p xnet_s1.t4_p 0 5f
cw_s1_tp_p xnet_s1.tp_p 0 5f
cw_s1_r2_p xnet_s1.r2_p 0 5f
cw_s1_r4_p xnet_s1.r4_p 0 5f
cw_s1_b1_p xnet_s1.b1_p 0 20f
cw_s1_b2_p xnet_s1.b2_p 0 20f
cw_s1_b4_p xnet_s1.b4_p 0 20f
cw_s1_bp_p xnet_s1.bp_p 0 20f
cw_s1_b2p_p xnet_s1.b2p_p 0 20f
cw_s1_b4p_p xnet_s1.b4p_p 0 20f
cw_s1_x_n xnet_s1.x_n 0 10f
cw_s1_t1_n xnet_s1.t1_n 0 5f
cw_s1_t4_n xnet_s1.t4_n 0 5f
cw_s1_tp_n xnet_s1.tp_n 0 5f
cw_s1_r2_n xnet_s1.r2_n 0 5f
cw_s1_r4_n xnet_s1.r4_n 0 5f
cw_s1_b1_n xnet_s1.b1_n 0 20f
cw_s1_b2_n xnet_s1.b2_n 0 20f
cw_s1_b4_n xnet_s1.b4_n 0 20f
cw_s1_bp_n xnet_s1.bp_n 0 20f
cw_s1_b2p_n xnet_s1.b2p_n 0 20f
cw_s1_b4p_n xnet_s1.b4p_n 0 20f

* S2: C3 flipped around with C_he in series, C1 of the main network on the outputs

* bias and references
ib_s2 vdda ibias_s2 1u
xbias_s2 vdda 0 ibias_s2 vbp_s2 vbpc_s2 vbn_s2 vbnc_s2 vbcmp_s2 vcmi_s2 bias_gen
vcms_s2 vcmr_s2 0 0.55
rcms_s2 vcmr_s2 vcm_s2 1k
vrps_s2 refpr_s2 0 0.8
rrps_s2 refpr_s2 refp_s2 1k
vrns_s2 refnr_s2 0 0.3
rrns_s2 refnr_s2 refn_s2 1k
vins_s2 vinr_s2 0 0.55
rins_s2 vinr_s2 vin_s2 1k

* OTA, sense bank A closed behind the break, bank B parked
xhold_s2 vdda 0 g_s2p g_s2n o_s2p o_s2n vcm_s2 vbp_s2 vbpc_s2 vbn_s2 vbnc_s2 cm1 cm1b cm2 cm2b ota_hold
xlba_s2 xhold_s2.ba xhold_s2.cmg vdda 0 cmfbswn
rpkb_s2p xhold_s2.tb_p vcm_s2 1e9
rpkb_s2n xhold_s2.tb_n vcm_s2 1e9
rpkb_s2g xhold_s2.bb vbn_s2 1e9
xla_s2p n_s2p xhold_s2.ta_p vdda 0 cmfbsw
xla_s2n n_s2n xhold_s2.ta_n vdda 0 cmfbsw

* injection
vz_s2p n_s2p o_s2p dc 0 ac 0
iz_s2p 0 o_s2p dc 0 ac 0
vz_s2n n_s2n o_s2n dc 0 ac 0
iz_s2n 0 o_s2n dc 0 ac 0

* DC level of cmg
esrv_s2 srv_s2 0 vol='v(vbn_s2)+(v(o_s2p)+v(o_s2n))/2-v(vcm_s2)'
lsrv_s2 srv_s2 xhold_s2.cmg 1meg

* main OTA nodes and converter wiring
vmain_s2 mainr_s2 0 0.55
rmain_s2 mainr_s2 main_s2 1k
rsum_s2 vcmi_s2 sum_s2 1k
cw_s2gp g_s2p 0 10f
cw_s2gn g_s2n 0 10f
cw_s2op n_s2p 0 30f
cw_s2on n_s2n 0 30f

* networks in S2, phases on: t1x b1h b2o t4x b4p tpz bpz rz b2pz b4pz h1t h1b hps
xhnet_s2 vdda 0 g_s2p g_s2n n_s2p n_s2n main_s2 main_s2 vcm_s2 vcmi_s2
+ vdda 0 vdda 0 0 vdda vdda 0 0 vdda 0 vdda hold_network
xnet_s2 vdda 0 sum_s2 sum_s2 main_s2 main_s2 n_s2p n_s2n vin_s2 vin_s2 refp_s2 refn_s2 vcm_s2 vcmi_s2
+ 0 vdda 0 vdda 0 0 vdda 0 vdda vdda 0 0 vdda vdda 0 0 vdda vdda 0 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 0 vdda residue_network
rpark_s2p g_s2p vcmi_s2 10meg
rpark_s2n g_s2n vcmi_s2 10meg
rpkx_s2p xnet_s2.x_p vcmi_s2 10meg
rpkx_s2n xnet_s2.x_n vcmi_s2 10meg
rpkxh_s2p xhnet_s2.xh_p vcmi_s2 10meg
rpkxh_s2n xhnet_s2.xh_n vcmi_s2 10meg
rdcfb_s2p n_s2p g_s2p 1g
rdcfb_s2n n_s2n g_s2n 1g

* wire loads of xnet_s2
cw_s2_x_p xnet_s2.x_p 0 10f
cw_s2_t1_p xnet_s2.t1_p 0 5f
cw_s2_t4_p xnet_s2.t4_p 0 5f
cw_s2_tp_p xnet_s2.tp_p 0 5f
cw_s2_r2_p xnet_s2.r2_p 0 5f
cw_s2_r4_p xnet_s2.r4_p 0 5f
cw_s2_b1_p xnet_s2.b1_p 0 20f
cw_s2_b2_p xnet_s2.b2_p 0 20f
cw_s2_b4_p xnet_s2.b4_p 0 20f
cw_s2_bp_p xnet_s2.bp_p 0 20f
cw_s2_b2p_p xnet_s2.b2p_p 0 20f
cw_s2_b4p_p xnet_s2.b4p_p 0 20f
cw_s2_x_n xnet_s2.x_n 0 10f
cw_s2_t1_n xnet_s2.t1_n 0 5f
cw_s2_t4_n xnet_s2.t4_n 0 5f
cw_s2_tp_n xnet_s2.tp_n 0 5f
cw_s2_r2_n xnet_s2.r2_n 0 5f
cw_s2_r4_n xnet_s2.r4_n 0 5f
cw_s2_b1_n xnet_s2.b1_n 0 20f
cw_s2_b2_n xnet_s2.b2_n 0 20f
cw_s2_b4_n xnet_s2.b4_n 0 20f
cw_s2_bp_n xnet_s2.bp_n 0 20f
cw_s2_b2p_n xnet_s2.b2p_n 0 20f
cw_s2_b4p_n xnet_s2.b4p_n 0 20f

* P3: C3 flipped around with C_he in series, no main-network load

* bias and references
ib_p3 vdda ibias_p3 1u
xbias_p3 vdda 0 ibias_p3 vbp_p3 vbpc_p3 vbn_p3 vbnc_p3 vbcmp_p3 vcmi_p3 bias_gen
vcms_p3 vcmr_p3 0 0.55
rcms_p3 vcmr_p3 vcm_p3 1k
vrps_p3 refpr_p3 0 0.8
rrps_p3 refpr_p3 refp_p3 1k
vrns_p3 refnr_p3 0 0.3
rrns_p3 refnr_p3 refn_p3 1k
vins_p3 vinr_p3 0 0.55
rins_p3 vinr_p3 vin_p3 1k

* OTA, sense bank A closed behind the break, bank B parked
xhold_p3 vdda 0 g_p3p g_p3n o_p3p o_p3n vcm_p3 vbp_p3 vbpc_p3 vbn_p3 vbnc_p3 cm1 cm1b cm2 cm2b ota_hold
xlba_p3 xhold_p3.ba xhold_p3.cmg vdda 0 cmfbswn
rpkb_p3p xhold_p3.tb_p vcm_p3 1e9
rpkb_p3n xhold_p3.tb_n vcm_p3 1e9
rpkb_p3g xhold_p3.bb vbn_p3 1e9
xla_p3p n_p3p xhold_p3.ta_p vdda 0 cmfbsw
xla_p3n n_p3n xhold_p3.ta_n vdda 0 cmfbsw

* injection
vz_p3p n_p3p o_p3p dc 0 ac 0
iz_p3p 0 o_p3p dc 0 ac 0
vz_p3n n_p3n o_p3n dc 0 ac 0
iz_p3n 0 o_p3n dc 0 ac 0

* DC level of cmg
esrv_p3 srv_p3 0 vol='v(vbn_p3)+(v(o_p3p)+v(o_p3n))/2-v(vcm_p3)'
lsrv_p3 srv_p3 xhold_p3.cmg 1meg

* main OTA nodes and converter wiring
vmain_p3 mainr_p3 0 0.55
rmain_p3 mainr_p3 main_p3 1k
rsum_p3 vcmi_p3 sum_p3 1k
cw_p3gp g_p3p 0 10f
cw_p3gn g_p3n 0 10f
cw_p3op n_p3p 0 30f
cw_p3on n_p3n 0 30f

* networks in P3, phases on: t1x b1o b2z t4x b4z tpz bpz rz b2pz b4pz h1t h1b hps
xhnet_p3 vdda 0 g_p3p g_p3n n_p3p n_p3n main_p3 main_p3 vcm_p3 vcmi_p3
+ vdda 0 vdda 0 0 vdda vdda 0 0 vdda 0 vdda hold_network
xnet_p3 vdda 0 sum_p3 sum_p3 main_p3 main_p3 n_p3p n_p3n vin_p3 vin_p3 refp_p3 refn_p3 vcm_p3 vcmi_p3
+ 0 vdda 0 0 vdda 0 vdda vdda 0 0 vdda vdda 0 vdda 0 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 0 vdda residue_network
rpark_p3p g_p3p vcmi_p3 10meg
rpark_p3n g_p3n vcmi_p3 10meg
rpkx_p3p xnet_p3.x_p vcmi_p3 10meg
rpkx_p3n xnet_p3.x_n vcmi_p3 10meg
rpkxh_p3p xhnet_p3.xh_p vcmi_p3 10meg
rpkxh_p3n xhnet_p3.xh_n vcmi_p3 10meg
rdcfb_p3p n_p3p g_p3p 1g
rdcfb_p3n n_p3n g_p3n 1g

* wire loads of xnet_p3
cw_p3_x_p xnet_p3.x_p 0 10f
cw_p3_t1_p xnet_p3.t1_p 0 5f
cw_p3_t4_p xnet_p3.t4_p 0 5f
cw_p3_tp_p xnet_p3.tp_p 0 5f
cw_p3_r2_p xnet_p3.r2_p 0 5f
cw_p3_r4_p xnet_p3.r4_p 0 5f
cw_p3_b1_p xnet_p3.b1_p 0 20f
cw_p3_b2_p xnet_p3.b2_p 0 20f
cw_p3_b4_p xnet_p3.b4_p 0 20f
cw_p3_bp_p xnet_p3.bp_p 0 20f
cw_p3_b2p_p xnet_p3.b2p_p 0 20f
cw_p3_b4p_p xnet_p3.b4p_p 0 20f
cw_p3_x_n xnet_p3.x_n 0 10f
cw_p3_t1_n xnet_p3.t1_n 0 5f
cw_p3_t4_n xnet_p3.t4_n 0 5f
cw_p3_tp_n xnet_p3.tp_n 0 5f
cw_p3_r2_n xnet_p3.r2_n 0 5f
cw_p3_r4_n xnet_p3.r4_n 0 5f
cw_p3_b1_n xnet_p3.b1_n 0 20f
cw_p3_b2_n xnet_p3.b2_n 0 20f
cw_p3_b4_n xnet_p3.b4_n 0 20f
cw_p3_bp_n xnet_p3.bp_n 0 20f
cw_p3_b2p_n xnet_p3.b2p_n 0 20f
cw_p3_b4p_n xnet_p3.b4p_n 0 20f

* S3: C_hp feedback, C_he from the input to vcmi

* bias and references
ib_s3 vdda ibias_s3 1u
xbias_s3 vdda 0 ibias_s3 vbp_s3 vbpc_s3 vbn_s3 vbnc_s3 vbcmp_s3 vcmi_s3 bias_gen
vcms_s3 vcmr_s3 0 0.55
rcms_s3 vcmr_s3 vcm_s3 1k
vrps_s3 refpr_s3 0 0.8
rrps_s3 refpr_s3 refp_s3 1k
vrns_s3 refnr_s3 0 0.3
rrns_s3 refnr_s3 refn_s3 1k
vins_s3 vinr_s3 0 0.55
rins_s3 vinr_s3 vin_s3 1k

* OTA, sense bank A closed behind the break, bank B parked
xhold_s3 vdda 0 g_s3p g_s3n o_s3p o_s3n vcm_s3 vbp_s3 vbpc_s3 vbn_s3 vbnc_s3 cm1 cm1b cm2 cm2b ota_hold
xlba_s3 xhold_s3.ba xhold_s3.cmg vdda 0 cmfbswn
rpkb_s3p xhold_s3.tb_p vcm_s3 1e9
rpkb_s3n xhold_s3.tb_n vcm_s3 1e9
rpkb_s3g xhold_s3.bb vbn_s3 1e9
xla_s3p n_s3p xhold_s3.ta_p vdda 0 cmfbsw
xla_s3n n_s3n xhold_s3.ta_n vdda 0 cmfbsw

* injection
vz_s3p n_s3p o_s3p dc 0 ac 0
iz_s3p 0 o_s3p dc 0 ac 0
vz_s3n n_s3n o_s3n dc 0 ac 0
iz_s3n 0 o_s3n dc 0 ac 0

* DC level of cmg
esrv_s3 srv_s3 0 vol='v(vbn_s3)+(v(o_s3p)+v(o_s3n))/2-v(vcm_s3)'
lsrv_s3 srv_s3 xhold_s3.cmg 1meg

* main OTA nodes and converter wiring
vmain_s3 mainr_s3 0 0.55
rmain_s3 mainr_s3 main_s3 1k
rsum_s3 vcmi_s3 sum_s3 1k
cw_s3gp g_s3p 0 10f
cw_s3gn g_s3n 0 10f
cw_s3op n_s3p 0 30f
cw_s3on n_s3n 0 30f

* networks in S3, phases on: t1z b1z b2o t4z b4z tpz bpz rz b2pz b4pz h2t h2b
xhnet_s3 vdda 0 g_s3p g_s3n n_s3p n_s3n main_s3 main_s3 vcm_s3 vcmi_s3
+ 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda hold_network
xnet_s3 vdda 0 sum_s3 sum_s3 main_s3 main_s3 n_s3p n_s3n vin_s3 vin_s3 refp_s3 refn_s3 vcm_s3 vcmi_s3
+ 0 0 vdda 0 vdda vdda 0 0 vdda vdda 0 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 0 vdda residue_network
rpark_s3p g_s3p vcmi_s3 10meg
rpark_s3n g_s3n vcmi_s3 10meg
rpkx_s3p xnet_s3.x_p vcmi_s3 10meg
rpkx_s3n xnet_s3.x_n vcmi_s3 10meg
rdcfb_s3p n_s3p g_s3p 1g
rdcfb_s3n n_s3n g_s3n 1g

* wire loads of xnet_s3
cw_s3_x_p xnet_s3.x_p 0 10f
cw_s3_t1_p xnet_s3.t1_p 0 5f
cw_s3_t4_p xnet_s3.t4_p 0 5f
cw_s3_tp_p xnet_s3.tp_p 0 5f
cw_s3_r2_p xnet_s3.r2_p 0 5f
cw_s3_r4_p xnet_s3.r4_p 0 5f
cw_s3_b1_p xnet_s3.b1_p 0 20f
cw_s3_b2_p xnet_s3.b2_p 0 20f
cw_s3_b4_p xnet_s3.b4_p 0 20f
cw_s3_bp_p xnet_s3.bp_p 0 20f
cw_s3_b2p_p xnet_s3.b2p_p 0 20f
cw_s3_b4p_p xnet_s3.b4p_p 0 20f
cw_s3_x_n xnet_s3.x_n 0 10f
cw_s3_t1_n xnet_s3.t1_n 0 5f
cw_s3_t4_n xnet_s3.t4_n 0 5f
cw_s3_tp_n xnet_s3.tp_n 0 5f
cw_s3_r2_n xnet_s3.r2_n 0 5f
cw_s3_r4_n xnet_s3.r4_n 0 5f
cw_s3_b1_n xnet_s3.b1_n 0 20f
cw_s3_b2_n xnet_s3.b2_n 0 20f
cw_s3_b4_n xnet_s3.b4_n 0 20f
cw_s3_bp_n xnet_s3.bp_n 0 20f
cw_s3_b2p_n xnet_s3.b2p_n 0 20f
cw_s3_b4p_n xnet_s3.b4p_n 0 20f

.control
set num_threads=1
save o_s1p o_s1n n_s1p n_s1n i(vz_s1p) i(vz_s1n) o_s2p o_s2n n_s2p n_s2n i(vz_s2p) i(vz_s2n) o_p3p o_p3n n_p3p n_p3n i(vz_p3p) i(vz_p3n) o_s3p o_s3n n_s3p n_s3n i(vz_s3p) i(vz_s3n)

* operating point: every output common mode must sit at vcm
op
let cm_err = 0
let e_s1 = abs((v(o_s1p)+v(o_s1n))/2-0.55)
if e_s1 > cm_err
  let cm_err = e_s1
end
let e_s2 = abs((v(o_s2p)+v(o_s2n))/2-0.55)
if e_s2 > cm_err
  let cm_err = e_s2
end
let e_p3 = abs((v(o_p3p)+v(o_p3n))/2-0.55)
if e_p3 > cm_err
  let cm_err = e_p3
end
let e_s3 = abs((v(o_s3p)+v(o_s3n))/2-0.55)
if e_s3 > cm_err
  let cm_err = e_s3
end
let out_cm_err_mv = 1000*cm_err
echo "out_cm_err_mv = $&out_cm_err_mv"

* voltage injection, differential
alter vz_s1p acmag=1
alter vz_s1p acphase=0
alter vz_s1n acmag=1
alter vz_s1n acphase=180
alter iz_s1p acmag=0
alter iz_s1p acphase=0
alter iz_s1n acmag=0
alter iz_s1n acphase=0
alter vz_s2p acmag=1
alter vz_s2p acphase=0
alter vz_s2n acmag=1
alter vz_s2n acphase=180
alter iz_s2p acmag=0
alter iz_s2p acphase=0
alter iz_s2n acmag=0
alter iz_s2n acphase=0
alter vz_p3p acmag=1
alter vz_p3p acphase=0
alter vz_p3n acmag=1
alter vz_p3n acphase=180
alter iz_p3p acmag=0
alter iz_p3p acphase=0
alter iz_p3n acmag=0
alter iz_p3n acphase=0
alter vz_s3p acmag=1
alter vz_s3p acphase=0
alter vz_s3n acmag=1
alter vz_s3n acphase=180
alter iz_s3p acmag=0
alter iz_s3p acphase=0
alter iz_s3n acmag=0
alter iz_s3n acphase=0
ac dec 40 10k 1g
* current injection, differential
alter vz_s1p acmag=0
alter vz_s1p acphase=0
alter vz_s1n acmag=0
alter vz_s1n acphase=0
alter iz_s1p acmag=1
alter iz_s1p acphase=0
alter iz_s1n acmag=1
alter iz_s1n acphase=180
alter vz_s2p acmag=0
alter vz_s2p acphase=0
alter vz_s2n acmag=0
alter vz_s2n acphase=0
alter iz_s2p acmag=1
alter iz_s2p acphase=0
alter iz_s2n acmag=1
alter iz_s2n acphase=180
alter vz_p3p acmag=0
alter vz_p3p acphase=0
alter vz_p3n acmag=0
alter vz_p3n acphase=0
alter iz_p3p acmag=1
alter iz_p3p acphase=0
alter iz_p3n acmag=1
alter iz_p3n acphase=180
alter vz_s3p acmag=0
alter vz_s3p acphase=0
alter vz_s3n acmag=0
alter vz_s3n acphase=0
alter iz_s3p acmag=1
alter iz_s3p acphase=0
alter iz_s3n acmag=1
alter iz_s3n acphase=180
ac dec 40 10k 1g
* voltage injection, common mode
alter vz_s1p acmag=1
alter vz_s1p acphase=0
alter vz_s1n acmag=1
alter vz_s1n acphase=0
alter iz_s1p acmag=0
alter iz_s1p acphase=0
alter iz_s1n acmag=0
alter iz_s1n acphase=0
alter vz_s2p acmag=1
alter vz_s2p acphase=0
alter vz_s2n acmag=1
alter vz_s2n acphase=0
alter iz_s2p acmag=0
alter iz_s2p acphase=0
alter iz_s2n acmag=0
alter iz_s2n acphase=0
alter vz_p3p acmag=1
alter vz_p3p acphase=0
alter vz_p3n acmag=1
alter vz_p3n acphase=0
alter iz_p3p acmag=0
alter iz_p3p acphase=0
alter iz_p3n acmag=0
alter iz_p3n acphase=0
alter vz_s3p acmag=1
alter vz_s3p acphase=0
alter vz_s3n acmag=1
alter vz_s3n acphase=0
alter iz_s3p acmag=0
alter iz_s3p acphase=0
alter iz_s3n acmag=0
alter iz_s3n acphase=0
ac dec 40 10k 1g
* current injection, common mode
alter vz_s1p acmag=0
alter vz_s1p acphase=0
alter vz_s1n acmag=0
alter vz_s1n acphase=0
alter iz_s1p acmag=1
alter iz_s1p acphase=0
alter iz_s1n acmag=1
alter iz_s1n acphase=0
alter vz_s2p acmag=0
alter vz_s2p acphase=0
alter vz_s2n acmag=0
alter vz_s2n acphase=0
alter iz_s2p acmag=1
alter iz_s2p acphase=0
alter iz_s2n acmag=1
alter iz_s2n acphase=0
alter vz_p3p acmag=0
alter vz_p3p acphase=0
alter vz_p3n acmag=0
alter vz_p3n acphase=0
alter iz_p3p acmag=1
alter iz_p3p acphase=0
alter iz_p3n acmag=1
alter iz_p3n acphase=0
alter vz_s3p acmag=0
alter vz_s3p acphase=0
alter vz_s3n acmag=0
alter vz_s3n acphase=0
alter iz_s3p acmag=1
alter iz_s3p acphase=0
alter iz_s3n acmag=1
alter iz_s3n acphase=0
ac dec 40 10k 1g

* two-injection loop gain, T = (Tv Ti - 1)/(Tv + Ti + 2)
* The phase is unwrapped from 10 kHz, so it is folded into (-360, 0] before the margin is taken.
* Tv = -v(ota side)/v(network side). The current injected at the OTA side is 2 A in both modes,
* so the OTA's own current is the network current less 2.
let tv_dm_s1 = -(ac1.v(o_s1p)-ac1.v(o_s1n))/(ac1.v(n_s1p)-ac1.v(n_s1n))
let ix_dm_s1 = -(ac2.i(vz_s1p)-ac2.i(vz_s1n))
let ti_dm_s1 = -(ix_dm_s1-2)/ix_dm_s1
let t_dm_s1 = (tv_dm_s1*ti_dm_s1-1)/(tv_dm_s1+ti_dm_s1+2)
let tdb_dm_s1 = db(t_dm_s1)
let tph_dm_s1 = 180/pi*cph(t_dm_s1)
meas ac ugf_dm_s1 when tdb_dm_s1=0 fall=1
meas ac ph_dm_s1 find tph_dm_s1 at=ugf_dm_s1
let pm_dm_s1 = 180+ph_dm_s1-360*floor(ph_dm_s1/360)-360

let tv_cm_s1 = -(ac3.v(o_s1p)+ac3.v(o_s1n))/(ac3.v(n_s1p)+ac3.v(n_s1n))
let ix_cm_s1 = -(ac4.i(vz_s1p)+ac4.i(vz_s1n))
let ti_cm_s1 = -(ix_cm_s1-2)/ix_cm_s1
let t_cm_s1 = (tv_cm_s1*ti_cm_s1-1)/(tv_cm_s1+ti_cm_s1+2)
let tdb_cm_s1 = db(t_cm_s1)
let tph_cm_s1 = 180/pi*cph(t_cm_s1)
meas ac ugf_cm_s1 when tdb_cm_s1=0 fall=1
meas ac ph_cm_s1 find tph_cm_s1 at=ugf_cm_s1
let pm_cm_s1 = 180+ph_cm_s1-360*floor(ph_cm_s1/360)-360

let tv_dm_s2 = -(ac1.v(o_s2p)-ac1.v(o_s2n))/(ac1.v(n_s2p)-ac1.v(n_s2n))
let ix_dm_s2 = -(ac2.i(vz_s2p)-ac2.i(vz_s2n))
let ti_dm_s2 = -(ix_dm_s2-2)/ix_dm_s2
let t_dm_s2 = (tv_dm_s2*ti_dm_s2-1)/(tv_dm_s2+ti_dm_s2+2)
let tdb_dm_s2 = db(t_dm_s2)
let tph_dm_s2 = 180/pi*cph(t_dm_s2)
meas ac ugf_dm_s2 when tdb_dm_s2=0 fall=1
meas ac ph_dm_s2 find tph_dm_s2 at=ugf_dm_s2
let pm_dm_s2 = 180+ph_dm_s2-360*floor(ph_dm_s2/360)-360

let tv_cm_s2 = -(ac3.v(o_s2p)+ac3.v(o_s2n))/(ac3.v(n_s2p)+ac3.v(n_s2n))
let ix_cm_s2 = -(ac4.i(vz_s2p)+ac4.i(vz_s2n))
let ti_cm_s2 = -(ix_cm_s2-2)/ix_cm_s2
let t_cm_s2 = (tv_cm_s2*ti_cm_s2-1)/(tv_cm_s2+ti_cm_s2+2)
let tdb_cm_s2 = db(t_cm_s2)
let tph_cm_s2 = 180/pi*cph(t_cm_s2)
meas ac ugf_cm_s2 when tdb_cm_s2=0 fall=1
meas ac ph_cm_s2 find tph_cm_s2 at=ugf_cm_s2
let pm_cm_s2 = 180+ph_cm_s2-360*floor(ph_cm_s2/360)-360

let tv_dm_p3 = -(ac1.v(o_p3p)-ac1.v(o_p3n))/(ac1.v(n_p3p)-ac1.v(n_p3n))
let ix_dm_p3 = -(ac2.i(vz_p3p)-ac2.i(vz_p3n))
let ti_dm_p3 = -(ix_dm_p3-2)/ix_dm_p3
let t_dm_p3 = (tv_dm_p3*ti_dm_p3-1)/(tv_dm_p3+ti_dm_p3+2)
let tdb_dm_p3 = db(t_dm_p3)
let tph_dm_p3 = 180/pi*cph(t_dm_p3)
meas ac ugf_dm_p3 when tdb_dm_p3=0 fall=1
meas ac ph_dm_p3 find tph_dm_p3 at=ugf_dm_p3
let pm_dm_p3 = 180+ph_dm_p3-360*floor(ph_dm_p3/360)-360

let tv_cm_p3 = -(ac3.v(o_p3p)+ac3.v(o_p3n))/(ac3.v(n_p3p)+ac3.v(n_p3n))
let ix_cm_p3 = -(ac4.i(vz_p3p)+ac4.i(vz_p3n))
let ti_cm_p3 = -(ix_cm_p3-2)/ix_cm_p3
let t_cm_p3 = (tv_cm_p3*ti_cm_p3-1)/(tv_cm_p3+ti_cm_p3+2)
let tdb_cm_p3 = db(t_cm_p3)
let tph_cm_p3 = 180/pi*cph(t_cm_p3)
meas ac ugf_cm_p3 when tdb_cm_p3=0 fall=1
meas ac ph_cm_p3 find tph_cm_p3 at=ugf_cm_p3
let pm_cm_p3 = 180+ph_cm_p3-360*floor(ph_cm_p3/360)-360

let tv_dm_s3 = -(ac1.v(o_s3p)-ac1.v(o_s3n))/(ac1.v(n_s3p)-ac1.v(n_s3n))
let ix_dm_s3 = -(ac2.i(vz_s3p)-ac2.i(vz_s3n))
let ti_dm_s3 = -(ix_dm_s3-2)/ix_dm_s3
let t_dm_s3 = (tv_dm_s3*ti_dm_s3-1)/(tv_dm_s3+ti_dm_s3+2)
let tdb_dm_s3 = db(t_dm_s3)
let tph_dm_s3 = 180/pi*cph(t_dm_s3)
meas ac ugf_dm_s3 when tdb_dm_s3=0 fall=1
meas ac ph_dm_s3 find tph_dm_s3 at=ugf_dm_s3
let pm_dm_s3 = 180+ph_dm_s3-360*floor(ph_dm_s3/360)-360

let tv_cm_s3 = -(ac3.v(o_s3p)+ac3.v(o_s3n))/(ac3.v(n_s3p)+ac3.v(n_s3n))
let ix_cm_s3 = -(ac4.i(vz_s3p)+ac4.i(vz_s3n))
let ti_cm_s3 = -(ix_cm_s3-2)/ix_cm_s3
let t_cm_s3 = (tv_cm_s3*ti_cm_s3-1)/(tv_cm_s3+ti_cm_s3+2)
let tdb_cm_s3 = db(t_cm_s3)
let tph_cm_s3 = 180/pi*cph(t_cm_s3)
meas ac ugf_cm_s3 when tdb_cm_s3=0 fall=1
meas ac ph_cm_s3 find tph_cm_s3 at=ugf_cm_s3
let pm_cm_s3 = 180+ph_cm_s3-360*floor(ph_cm_s3/360)-360


* least margins; a missing crossing leaves its vector undefined and stops the deck
let dm_pm = pm_dm_s1
let dm_ugf = ugf_dm_s1
if pm_dm_s2 < dm_pm
  let dm_pm = pm_dm_s2
  let dm_ugf = ugf_dm_s2
end
if pm_dm_p3 < dm_pm
  let dm_pm = pm_dm_p3
  let dm_ugf = ugf_dm_p3
end
if pm_dm_s3 < dm_pm
  let dm_pm = pm_dm_s3
  let dm_ugf = ugf_dm_s3
end
let cm_pm = pm_cm_s1
let cm_ugf = ugf_cm_s1
if pm_cm_s2 < cm_pm
  let cm_pm = pm_cm_s2
  let cm_ugf = ugf_cm_s2
end
if pm_cm_p3 < cm_pm
  let cm_pm = pm_cm_p3
  let cm_ugf = ugf_cm_p3
end
if pm_cm_s3 < cm_pm
  let cm_pm = pm_cm_s3
  let cm_ugf = ugf_cm_s3
end
let ugf_mhz = dm_ugf/1e6
let cm_ugf_mhz = cm_ugf/1e6

* no figures unless every output common mode sat within 30 mV of vcm
if op1.cm_err < 0.03
  echo "pm_s1_deg = $&pm_dm_s1"
  echo "cm_pm_s1_deg = $&pm_cm_s1"
  echo "pm_s2_deg = $&pm_dm_s2"
  echo "cm_pm_s2_deg = $&pm_cm_s2"
  echo "pm_p3_deg = $&pm_dm_p3"
  echo "cm_pm_p3_deg = $&pm_cm_p3"
  echo "pm_s3_deg = $&pm_dm_s3"
  echo "cm_pm_s3_deg = $&pm_cm_s3"
  echo "pm_deg = $&dm_pm"
  echo "cm_pm_deg = $&cm_pm"
  echo "ugf_mhz = $&ugf_mhz"
  echo "cm_ugf_mhz = $&cm_ugf_mhz"
else
  echo "operating point off: no margins printed"
end
rusage time
.endc
.end
