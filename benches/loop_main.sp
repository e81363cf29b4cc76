Main OTA loop margins in every step's feedback network

.include cells/comparator.sp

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
* comparator while it tracks, CMFB sense bank) on the far side of the injection sources.
* The other OTA's nodes are bench sources through 1 kOhm at their operating levels: outputs at
* vcm, summing nodes at vcmi.
* Nodes that only see capacitors are parked on vcmi or vcm through 10 Mohm, and 1 Gohm from each
* output back to its OTA input fixes the DC point. The CMFB line gets its level from a unit-gain
* servo through a 1 MH inductor, which also carries the junction leakage at 105 C. All of this
* acts below 10 kHz, far under any crossover.

* P4 holds exactly the phases of S4, and R4 holds the outputs on vcm with no feedback, so
* neither has a step of its own.

* Every node gets 1 Tohm to ground. Without it, gmin and source stepping failed at ss, 1.08 V,
* -40 C with bcs passives, and the transient op that ngspice falls back on left the outputs
* 126 mV low. It moves the output common mode by a few microvolts.
.option rshunt=1e12

* P1 sample: C_pre feedback, C_me to x on vcmi, C4 and C4_pre on vin

* bias and references
ib_p1 vdda ibias_p1 1u
xbias_p1 vdda 0 ibias_p1 vbp_p1 vbpc_p1 vbn_p1 vbnc_p1 vbcmp_p1 vcmi_p1 bias_gen
vcms_p1 vcmr_p1 0 0.55
rcms_p1 vcmr_p1 vcm_p1 1k
vrps_p1 refpr_p1 0 0.8
rrps_p1 refpr_p1 refp_p1 1k
vrns_p1 refnr_p1 0 0.3
rrns_p1 refnr_p1 refn_p1 1k
vins_p1 vinr_p1 0 0.55
rins_p1 vinr_p1 vin_p1 1k

* OTA, sense bank A closed behind the break, bank B parked
xmain_p1 vdda 0 g_p1p g_p1n o_p1p o_p1n vcm_p1 vbp_p1 vbpc_p1 vbn_p1 vbnc_p1 cm1 cm1b cm2 cm2b ota_main
xlba_p1 xmain_p1.ba xmain_p1.cmg vdda 0 cmfbswn
rpkb_p1p xmain_p1.tb_p vcm_p1 1e9
rpkb_p1n xmain_p1.tb_n vcm_p1 1e9
rpkb_p1g xmain_p1.bb vbn_p1 1e9
xla_p1p n_p1p xmain_p1.ta_p vdda 0 cmfbsw
xla_p1n n_p1n xmain_p1.ta_n vdda 0 cmfbsw

* wire loads of xmain_p1
cw_p1_tail xmain_p1.tail 0 3f
cw_p1_foldp xmain_p1.foldp 0 3f
cw_p1_foldn xmain_p1.foldn 0 3f
cw_p1_topp xmain_p1.topp 0 2f
cw_p1_topn xmain_p1.topn 0 2f
cw_p1_gcp xmain_p1.gcp 0 1f
cw_p1_gcn xmain_p1.gcn 0 1f
cw_p1_fref xmain_p1.fref 0 1f
cw_p1_rs1 xmain_p1.rs1 0 1f
cw_p1_rs2 xmain_p1.rs2 0 1f
cw_p1_bmp xmain_p1.bmp 0 1f
cw_p1_bnp xmain_p1.bnp 0 1f
cw_p1_btp xmain_p1.btp 0 1f
cw_p1_bdp xmain_p1.bdp 0 1f
cw_p1_bmn xmain_p1.bmn 0 1f
cw_p1_bnn xmain_p1.bnn 0 1f
cw_p1_btn xmain_p1.btn 0 1f
cw_p1_bdn xmain_p1.bdn 0 1f
cw_p1_lma xmain_p1.lma 0 1f
cw_p1_lmb xmain_p1.lmb 0 1f
cw_p1_limit xmain_p1.limit 0 2f
cw_p1_lmid xmain_p1.lmid 0 1f
cw_p1_cmg xmain_p1.cmg 0 4f
cw_p1_ta_p xmain_p1.ta_p 0 1f
cw_p1_ta_n xmain_p1.ta_n 0 1f
cw_p1_ba xmain_p1.ba 0 1f
cw_p1_tb_p xmain_p1.tb_p 0 1f
cw_p1_tb_n xmain_p1.tb_n 0 1f
cw_p1_bb xmain_p1.bb 0 1f

* injection
vz_p1p n_p1p o_p1p dc 0 ac 0
iz_p1p 0 o_p1p dc 0 ac 0
vz_p1n n_p1n o_p1n dc 0 ac 0
iz_p1n 0 o_p1n dc 0 ac 0

* DC level of cmg
esrv_p1 srv_p1 0 vol='v(vbn_p1)+(v(o_p1p)+v(o_p1n))/2-v(vcm_p1)'
lsrv_p1 srv_p1 xmain_p1.cmg 1meg

* other OTA and residue stage wiring
vhld_p1 hldr_p1 0 0.55
rhld_p1 hldr_p1 hld_p1 1k
rgh_p1 vcmi_p1 gh_p1 1k
cw_p1gp g_p1p 0 10f
cw_p1gn g_p1n 0 10f
cw_p1op n_p1p 0 30f
cw_p1on n_p1n 0 30f

* networks in P1, phases on: xz t1z b1z b2z t4z bin tpg bpo rz b2pz h1t h2t h1b hpz hoz
xnet_p1 vdda 0 g_p1p g_p1n n_p1p n_p1n hld_p1 hld_p1 vin_p1 vin_p1 refp_p1 refn_p1 vcm_p1 vcmi_p1
+ vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda vdda 0 0 vdda 0 vdda 0 vdda vdda 0 0 vdda vdda 0 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda 0 0 vdda residue_network
xhnet_p1 vdda 0 gh_p1 gh_p1 hld_p1 hld_p1 n_p1p n_p1n vcm_p1 vcmi_p1
+ vdda vdda vdda 0 0 vdda 0 vdda vdda 0 vdda 0 hold_network
rpark_p1p g_p1p vcmi_p1 10meg
rpark_p1n g_p1n vcmi_p1 10meg
rdcfb_p1p n_p1p g_p1p 1g
rdcfb_p1n n_p1n g_p1n 1g

* wire loads of xnet_p1
cw_p1_x_p xnet_p1.x_p 0 10f
cw_p1_t1_p xnet_p1.t1_p 0 5f
cw_p1_t4_p xnet_p1.t4_p 0 5f
cw_p1_tp_p xnet_p1.tp_p 0 5f
cw_p1_r2_p xnet_p1.r2_p 0 5f
cw_p1_r4_p xnet_p1.r4_p 0 5f
cw_p1_b1_p xnet_p1.b1_p 0 20f
cw_p1_b2_p xnet_p1.b2_p 0 20f
cw_p1_b4_p xnet_p1.b4_p 0 20f
cw_p1_bp_p xnet_p1.bp_p 0 20f
cw_p1_b2p_p xnet_p1.b2p_p 0 20f
cw_p1_b4p_p xnet_p1.b4p_p 0 20f
cw_p1_x_n xnet_p1.x_n 0 10f
cw_p1_t1_n xnet_p1.t1_n 0 5f
cw_p1_t4_n xnet_p1.t4_n 0 5f
cw_p1_tp_n xnet_p1.tp_n 0 5f
cw_p1_r2_n xnet_p1.r2_n 0 5f
cw_p1_r4_n xnet_p1.r4_n 0 5f
cw_p1_b1_n xnet_p1.b1_n 0 20f
cw_p1_b2_n xnet_p1.b2_n 0 20f
cw_p1_b4_n xnet_p1.b4_n 0 20f
cw_p1_bp_n xnet_p1.bp_n 0 20f
cw_p1_b2p_n xnet_p1.b2p_n 0 20f
cw_p1_b4p_n xnet_p1.b4p_n 0 20f

* P2 predict: C2_pre feedback, C4_pre to vcm, C_me to x on vcmi, C3 load

* bias and references
ib_p2 vdda ibias_p2 1u
xbias_p2 vdda 0 ibias_p2 vbp_p2 vbpc_p2 vbn_p2 vbnc_p2 vbcmp_p2 vcmi_p2 bias_gen
vcms_p2 vcmr_p2 0 0.55
rcms_p2 vcmr_p2 vcm_p2 1k
vrps_p2 refpr_p2 0 0.8
rrps_p2 refpr_p2 refp_p2 1k
vrns_p2 refnr_p2 0 0.3
rrns_p2 refnr_p2 refn_p2 1k
vins_p2 vinr_p2 0 0.55
rins_p2 vinr_p2 vin_p2 1k

* OTA, sense bank A closed behind the break, bank B parked
xmain_p2 vdda 0 g_p2p g_p2n o_p2p o_p2n vcm_p2 vbp_p2 vbpc_p2 vbn_p2 vbnc_p2 cm1 cm1b cm2 cm2b ota_main
xlba_p2 xmain_p2.ba xmain_p2.cmg vdda 0 cmfbswn
rpkb_p2p xmain_p2.tb_p vcm_p2 1e9
rpkb_p2n xmain_p2.tb_n vcm_p2 1e9
rpkb_p2g xmain_p2.bb vbn_p2 1e9
xla_p2p n_p2p xmain_p2.ta_p vdda 0 cmfbsw
xla_p2n n_p2n xmain_p2.ta_n vdda 0 cmfbsw

* wire loads of xmain_p2
cw_p2_tail xmain_p2.tail 0 3f
cw_p2_foldp xmain_p2.foldp 0 3f
cw_p2_foldn xmain_p2.foldn 0 3f
cw_p2_topp xmain_p2.topp 0 2f
cw_p2_topn xmain_p2.topn 0 2f
cw_p2_gcp xmain_p2.gcp 0 1f
cw_p2_gcn xmain_p2.gcn 0 1f
cw_p2_fref xmain_p2.fref 0 1f
cw_p2_rs1 xmain_p2.rs1 0 1f
cw_p2_rs2 xmain_p2.rs2 0 1f
cw_p2_bmp xmain_p2.bmp 0 1f
cw_p2_bnp xmain_p2.bnp 0 1f
cw_p2_btp xmain_p2.btp 0 1f
cw_p2_bdp xmain_p2.bdp 0 1f
cw_p2_bmn xmain_p2.bmn 0 1f
cw_p2_bnn xmain_p2.bnn 0 1f
cw_p2_btn xmain_p2.btn 0 1f
cw_p2_bdn xmain_p2.bdn 0 1f
cw_p2_lma xmain_p2.lma 0 1f
cw_p2_lmb xmain_p2.lmb 0 1f
cw_p2_limit xmain_p2.limit 0 2f
cw_p2_lmid xmain_p2.lmid 0 1f
cw_p2_cmg xmain_p2.cmg 0 4f
cw_p2_ta_p xmain_p2.ta_p 0 1f
cw_p2_ta_n xmain_p2.ta_n 0 1f
cw_p2_ba xmain_p2.ba 0 1f
cw_p2_tb_p xmain_p2.tb_p 0 1f
cw_p2_tb_n xmain_p2.tb_n 0 1f
cw_p2_bb xmain_p2.bb 0 1f

* injection
vz_p2p n_p2p o_p2p dc 0 ac 0
iz_p2p 0 o_p2p dc 0 ac 0
vz_p2n n_p2n o_p2n dc 0 ac 0
iz_p2n 0 o_p2n dc 0 ac 0

* DC level of cmg
esrv_p2 srv_p2 0 vol='v(vbn_p2)+(v(o_p2p)+v(o_p2n))/2-v(vcm_p2)'
lsrv_p2 srv_p2 xmain_p2.cmg 1meg

* other OTA and residue stage wiring
vhld_p2 hldr_p2 0 0.55
rhld_p2 hldr_p2 hld_p2 1k
rgh_p2 vcmi_p2 gh_p2 1k
cw_p2gp g_p2p 0 10f
cw_p2gn g_p2n 0 10f
cw_p2op n_p2p 0 30f
cw_p2on n_p2n 0 30f

* networks in P2, phases on: xz t1z b1z b2z tpz bpz rg b2po b4pz h2t h2b
xnet_p2 vdda 0 g_p2p g_p2n n_p2p n_p2n hld_p2 hld_p2 vin_p2 vin_p2 refp_p2 refn_p2 vcm_p2 vcmi_p2
+ vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 0 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 vdda 0 vdda 0 0 vdda 0 vdda 0 vdda vdda 0 0 0 vdda residue_network
xhnet_p2 vdda 0 gh_p2 gh_p2 hld_p2 hld_p2 n_p2p n_p2n vcm_p2 vcmi_p2
+ 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda hold_network
rpark_p2p g_p2p vcmi_p2 10meg
rpark_p2n g_p2n vcmi_p2 10meg
rpkt4_p2p xnet_p2.t4_p vcmi_p2 10meg
rpkt4_p2n xnet_p2.t4_n vcmi_p2 10meg
rpkb4_p2p xnet_p2.b4_p vcm_p2 10meg
rpkb4_p2n xnet_p2.b4_n vcm_p2 10meg
rdcfb_p2p n_p2p g_p2p 1g
rdcfb_p2n n_p2n g_p2n 1g

* wire loads of xnet_p2
cw_p2_x_p xnet_p2.x_p 0 10f
cw_p2_t1_p xnet_p2.t1_p 0 5f
cw_p2_t4_p xnet_p2.t4_p 0 5f
cw_p2_tp_p xnet_p2.tp_p 0 5f
cw_p2_r2_p xnet_p2.r2_p 0 5f
cw_p2_r4_p xnet_p2.r4_p 0 5f
cw_p2_b1_p xnet_p2.b1_p 0 20f
cw_p2_b2_p xnet_p2.b2_p 0 20f
cw_p2_b4_p xnet_p2.b4_p 0 20f
cw_p2_bp_p xnet_p2.bp_p 0 20f
cw_p2_b2p_p xnet_p2.b2p_p 0 20f
cw_p2_b4p_p xnet_p2.b4p_p 0 20f
cw_p2_x_n xnet_p2.x_n 0 10f
cw_p2_t1_n xnet_p2.t1_n 0 5f
cw_p2_t4_n xnet_p2.t4_n 0 5f
cw_p2_tp_n xnet_p2.tp_n 0 5f
cw_p2_r2_n xnet_p2.r2_n 0 5f
cw_p2_r4_n xnet_p2.r4_n 0 5f
cw_p2_b1_n xnet_p2.b1_n 0 20f
cw_p2_b2_n xnet_p2.b2_n 0 20f
cw_p2_b4_n xnet_p2.b4_n 0 20f
cw_p2_bp_n xnet_p2.bp_n 0 20f
cw_p2_b2p_n xnet_p2.b2p_n 0 20f
cw_p2_b4p_n xnet_p2.b4p_n 0 20f

* P3 transfer: C1 feedback, C4 into x, C_me in series, C_hp and comparator load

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
xmain_p3 vdda 0 g_p3p g_p3n o_p3p o_p3n vcm_p3 vbp_p3 vbpc_p3 vbn_p3 vbnc_p3 cm1 cm1b cm2 cm2b ota_main
xlba_p3 xmain_p3.ba xmain_p3.cmg vdda 0 cmfbswn
rpkb_p3p xmain_p3.tb_p vcm_p3 1e9
rpkb_p3n xmain_p3.tb_n vcm_p3 1e9
rpkb_p3g xmain_p3.bb vbn_p3 1e9
xla_p3p n_p3p xmain_p3.ta_p vdda 0 cmfbsw
xla_p3n n_p3n xmain_p3.ta_n vdda 0 cmfbsw

* wire loads of xmain_p3
cw_p3_tail xmain_p3.tail 0 3f
cw_p3_foldp xmain_p3.foldp 0 3f
cw_p3_foldn xmain_p3.foldn 0 3f
cw_p3_topp xmain_p3.topp 0 2f
cw_p3_topn xmain_p3.topn 0 2f
cw_p3_gcp xmain_p3.gcp 0 1f
cw_p3_gcn xmain_p3.gcn 0 1f
cw_p3_fref xmain_p3.fref 0 1f
cw_p3_rs1 xmain_p3.rs1 0 1f
cw_p3_rs2 xmain_p3.rs2 0 1f
cw_p3_bmp xmain_p3.bmp 0 1f
cw_p3_bnp xmain_p3.bnp 0 1f
cw_p3_btp xmain_p3.btp 0 1f
cw_p3_bdp xmain_p3.bdp 0 1f
cw_p3_bmn xmain_p3.bmn 0 1f
cw_p3_bnn xmain_p3.bnn 0 1f
cw_p3_btn xmain_p3.btn 0 1f
cw_p3_bdn xmain_p3.bdn 0 1f
cw_p3_lma xmain_p3.lma 0 1f
cw_p3_lmb xmain_p3.lmb 0 1f
cw_p3_limit xmain_p3.limit 0 2f
cw_p3_lmid xmain_p3.lmid 0 1f
cw_p3_cmg xmain_p3.cmg 0 4f
cw_p3_ta_p xmain_p3.ta_p 0 1f
cw_p3_ta_n xmain_p3.ta_n 0 1f
cw_p3_ba xmain_p3.ba 0 1f
cw_p3_tb_p xmain_p3.tb_p 0 1f
cw_p3_tb_n xmain_p3.tb_n 0 1f
cw_p3_bb xmain_p3.bb 0 1f

* injection
vz_p3p n_p3p o_p3p dc 0 ac 0
iz_p3p 0 o_p3p dc 0 ac 0
vz_p3n n_p3n o_p3n dc 0 ac 0
iz_p3n 0 o_p3n dc 0 ac 0

* DC level of cmg
esrv_p3 srv_p3 0 vol='v(vbn_p3)+(v(o_p3p)+v(o_p3n))/2-v(vcm_p3)'
lsrv_p3 srv_p3 xmain_p3.cmg 1meg

* other OTA and residue stage wiring
vhld_p3 hldr_p3 0 0.55
rhld_p3 hldr_p3 hld_p3 1k
rgh_p3 vcmi_p3 gh_p3 1k
cw_p3gp g_p3p 0 10f
cw_p3gn g_p3n 0 10f
cw_p3op n_p3p 0 30f
cw_p3on n_p3n 0 30f

* networks in P3, phases on: t1x b1o b2z t4x b4z tpz bpz rz b2pz b4pz h1t h1b hps
xnet_p3 vdda 0 g_p3p g_p3n n_p3p n_p3n hld_p3 hld_p3 vin_p3 vin_p3 refp_p3 refn_p3 vcm_p3 vcmi_p3
+ 0 vdda 0 0 vdda 0 vdda vdda 0 0 vdda vdda 0 vdda 0 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 0 vdda residue_network
xhnet_p3 vdda 0 gh_p3 gh_p3 hld_p3 hld_p3 n_p3p n_p3n vcm_p3 vcmi_p3
+ vdda 0 vdda 0 0 vdda vdda 0 0 vdda 0 vdda hold_network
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

* comparator, tracking
* Its input capacitors hang on the preamp gates, which keep the level of the last auto-zero,
* so each gate is parked on the opposite preamp output as auto-zero leaves it.
xcmp_p3 vdda 0 n_p3p n_p3n vcm_p3 vbcmp_p3 0 vdda vdda 0 0 vdda q_p3 comparator
rpkc_p3p xcmp_p3.gp xcmp_p3.outn 1g
rpkc_p3n xcmp_p3.gn xcmp_p3.outp 1g
rpkk_p3p xcmp_p3.kp xcmp_p3.outp 10meg
rpkk_p3n xcmp_p3.kn xcmp_p3.outn 10meg

* S1 predict: C2_pre feedback, C_pre to the hold output, C4_pre to vrefp, C_me to x on vcmi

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
xmain_s1 vdda 0 g_s1p g_s1n o_s1p o_s1n vcm_s1 vbp_s1 vbpc_s1 vbn_s1 vbnc_s1 cm1 cm1b cm2 cm2b ota_main
xlba_s1 xmain_s1.ba xmain_s1.cmg vdda 0 cmfbswn
rpkb_s1p xmain_s1.tb_p vcm_s1 1e9
rpkb_s1n xmain_s1.tb_n vcm_s1 1e9
rpkb_s1g xmain_s1.bb vbn_s1 1e9
xla_s1p n_s1p xmain_s1.ta_p vdda 0 cmfbsw
xla_s1n n_s1n xmain_s1.ta_n vdda 0 cmfbsw

* wire loads of xmain_s1
cw_s1_tail xmain_s1.tail 0 3f
cw_s1_foldp xmain_s1.foldp 0 3f
cw_s1_foldn xmain_s1.foldn 0 3f
cw_s1_topp xmain_s1.topp 0 2f
cw_s1_topn xmain_s1.topn 0 2f
cw_s1_gcp xmain_s1.gcp 0 1f
cw_s1_gcn xmain_s1.gcn 0 1f
cw_s1_fref xmain_s1.fref 0 1f
cw_s1_rs1 xmain_s1.rs1 0 1f
cw_s1_rs2 xmain_s1.rs2 0 1f
cw_s1_bmp xmain_s1.bmp 0 1f
cw_s1_bnp xmain_s1.bnp 0 1f
cw_s1_btp xmain_s1.btp 0 1f
cw_s1_bdp xmain_s1.bdp 0 1f
cw_s1_bmn xmain_s1.bmn 0 1f
cw_s1_bnn xmain_s1.bnn 0 1f
cw_s1_btn xmain_s1.btn 0 1f
cw_s1_bdn xmain_s1.bdn 0 1f
cw_s1_lma xmain_s1.lma 0 1f
cw_s1_lmb xmain_s1.lmb 0 1f
cw_s1_limit xmain_s1.limit 0 2f
cw_s1_lmid xmain_s1.lmid 0 1f
cw_s1_cmg xmain_s1.cmg 0 4f
cw_s1_ta_p xmain_s1.ta_p 0 1f
cw_s1_ta_n xmain_s1.ta_n 0 1f
cw_s1_ba xmain_s1.ba 0 1f
cw_s1_tb_p xmain_s1.tb_p 0 1f
cw_s1_tb_n xmain_s1.tb_n 0 1f
cw_s1_bb xmain_s1.bb 0 1f

* injection
vz_s1p n_s1p o_s1p dc 0 ac 0
iz_s1p 0 o_s1p dc 0 ac 0
vz_s1n n_s1n o_s1n dc 0 ac 0
iz_s1n 0 o_s1n dc 0 ac 0

* DC level of cmg
esrv_s1 srv_s1 0 vol='v(vbn_s1)+(v(o_s1p)+v(o_s1n))/2-v(vcm_s1)'
lsrv_s1 srv_s1 xmain_s1.cmg 1meg

* other OTA and residue stage wiring
vhld_s1 hldr_s1 0 0.55
rhld_s1 hldr_s1 hld_s1 1k
rgh_s1 vcmi_s1 gh_s1 1k
cw_s1gp g_s1p 0 10f
cw_s1gn g_s1n 0 10f
cw_s1op n_s1p 0 30f
cw_s1on n_s1n 0 30f

* networks in S1, phases on: xz b2z t4z b4z tpg bph rg b2po b4pp h1t h1b hpz
xnet_s1 vdda 0 g_s1p g_s1n n_s1p n_s1n hld_s1 hld_s1 vin_s1 vin_s1 refp_s1 refn_s1 vcm_s1 vcmi_s1
+ vdda 0 0 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 vdda 0 vdda 0 0 vdda 0 vdda vdda 0 vdda 0 0 vdda vdda 0 0 vdda 0 vdda 0 0 vdda residue_network
xhnet_s1 vdda 0 gh_s1 gh_s1 hld_s1 hld_s1 n_s1p n_s1n vcm_s1 vcmi_s1
+ vdda 0 vdda 0 0 vdda 0 vdda vdda 0 0 vdda hold_network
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

* S2 store: C2 feedback, C1 to the hold output, C4 to vrefp, C_me in series, C_hp load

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
xmain_s2 vdda 0 g_s2p g_s2n o_s2p o_s2n vcm_s2 vbp_s2 vbpc_s2 vbn_s2 vbnc_s2 cm1 cm1b cm2 cm2b ota_main
xlba_s2 xmain_s2.ba xmain_s2.cmg vdda 0 cmfbswn
rpkb_s2p xmain_s2.tb_p vcm_s2 1e9
rpkb_s2n xmain_s2.tb_n vcm_s2 1e9
rpkb_s2g xmain_s2.bb vbn_s2 1e9
xla_s2p n_s2p xmain_s2.ta_p vdda 0 cmfbsw
xla_s2n n_s2n xmain_s2.ta_n vdda 0 cmfbsw

* wire loads of xmain_s2
cw_s2_tail xmain_s2.tail 0 3f
cw_s2_foldp xmain_s2.foldp 0 3f
cw_s2_foldn xmain_s2.foldn 0 3f
cw_s2_topp xmain_s2.topp 0 2f
cw_s2_topn xmain_s2.topn 0 2f
cw_s2_gcp xmain_s2.gcp 0 1f
cw_s2_gcn xmain_s2.gcn 0 1f
cw_s2_fref xmain_s2.fref 0 1f
cw_s2_rs1 xmain_s2.rs1 0 1f
cw_s2_rs2 xmain_s2.rs2 0 1f
cw_s2_bmp xmain_s2.bmp 0 1f
cw_s2_bnp xmain_s2.bnp 0 1f
cw_s2_btp xmain_s2.btp 0 1f
cw_s2_bdp xmain_s2.bdp 0 1f
cw_s2_bmn xmain_s2.bmn 0 1f
cw_s2_bnn xmain_s2.bnn 0 1f
cw_s2_btn xmain_s2.btn 0 1f
cw_s2_bdn xmain_s2.bdn 0 1f
cw_s2_lma xmain_s2.lma 0 1f
cw_s2_lmb xmain_s2.lmb 0 1f
cw_s2_limit xmain_s2.limit 0 2f
cw_s2_lmid xmain_s2.lmid 0 1f
cw_s2_cmg xmain_s2.cmg 0 4f
cw_s2_ta_p xmain_s2.ta_p 0 1f
cw_s2_ta_n xmain_s2.ta_n 0 1f
cw_s2_ba xmain_s2.ba 0 1f
cw_s2_tb_p xmain_s2.tb_p 0 1f
cw_s2_tb_n xmain_s2.tb_n 0 1f
cw_s2_bb xmain_s2.bb 0 1f

* injection
vz_s2p n_s2p o_s2p dc 0 ac 0
iz_s2p 0 o_s2p dc 0 ac 0
vz_s2n n_s2n o_s2n dc 0 ac 0
iz_s2n 0 o_s2n dc 0 ac 0

* DC level of cmg
esrv_s2 srv_s2 0 vol='v(vbn_s2)+(v(o_s2p)+v(o_s2n))/2-v(vcm_s2)'
lsrv_s2 srv_s2 xmain_s2.cmg 1meg

* other OTA and residue stage wiring
vhld_s2 hldr_s2 0 0.55
rhld_s2 hldr_s2 hld_s2 1k
rgh_s2 vcmi_s2 gh_s2 1k
cw_s2gp g_s2p 0 10f
cw_s2gn g_s2n 0 10f
cw_s2op n_s2p 0 30f
cw_s2on n_s2n 0 30f

* networks in S2, phases on: t1x b1h b2o t4x b4p tpz bpz rz b2pz b4pz h1t h1b hps
xnet_s2 vdda 0 g_s2p g_s2n n_s2p n_s2n hld_s2 hld_s2 vin_s2 vin_s2 refp_s2 refn_s2 vcm_s2 vcmi_s2
+ 0 vdda 0 vdda 0 0 vdda 0 vdda vdda 0 0 vdda vdda 0 0 vdda vdda 0 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 0 vdda residue_network
xhnet_s2 vdda 0 gh_s2 gh_s2 hld_s2 hld_s2 n_s2p n_s2n vcm_s2 vcmi_s2
+ vdda 0 vdda 0 0 vdda vdda 0 0 vdda 0 vdda hold_network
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

* S3 hold: C2 feedback, C_me in series, C3 and comparator load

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
xmain_s3 vdda 0 g_s3p g_s3n o_s3p o_s3n vcm_s3 vbp_s3 vbpc_s3 vbn_s3 vbnc_s3 cm1 cm1b cm2 cm2b ota_main
xlba_s3 xmain_s3.ba xmain_s3.cmg vdda 0 cmfbswn
rpkb_s3p xmain_s3.tb_p vcm_s3 1e9
rpkb_s3n xmain_s3.tb_n vcm_s3 1e9
rpkb_s3g xmain_s3.bb vbn_s3 1e9
xla_s3p n_s3p xmain_s3.ta_p vdda 0 cmfbsw
xla_s3n n_s3n xmain_s3.ta_n vdda 0 cmfbsw

* wire loads of xmain_s3
cw_s3_tail xmain_s3.tail 0 3f
cw_s3_foldp xmain_s3.foldp 0 3f
cw_s3_foldn xmain_s3.foldn 0 3f
cw_s3_topp xmain_s3.topp 0 2f
cw_s3_topn xmain_s3.topn 0 2f
cw_s3_gcp xmain_s3.gcp 0 1f
cw_s3_gcn xmain_s3.gcn 0 1f
cw_s3_fref xmain_s3.fref 0 1f
cw_s3_rs1 xmain_s3.rs1 0 1f
cw_s3_rs2 xmain_s3.rs2 0 1f
cw_s3_bmp xmain_s3.bmp 0 1f
cw_s3_bnp xmain_s3.bnp 0 1f
cw_s3_btp xmain_s3.btp 0 1f
cw_s3_bdp xmain_s3.bdp 0 1f
cw_s3_bmn xmain_s3.bmn 0 1f
cw_s3_bnn xmain_s3.bnn 0 1f
cw_s3_btn xmain_s3.btn 0 1f
cw_s3_bdn xmain_s3.bdn 0 1f
cw_s3_lma xmain_s3.lma 0 1f
cw_s3_lmb xmain_s3.lmb 0 1f
cw_s3_limit xmain_s3.limit 0 2f
cw_s3_lmid xmain_s3.lmid 0 1f
cw_s3_cmg xmain_s3.cmg 0 4f
cw_s3_ta_p xmain_s3.ta_p 0 1f
cw_s3_ta_n xmain_s3.ta_n 0 1f
cw_s3_ba xmain_s3.ba 0 1f
cw_s3_tb_p xmain_s3.tb_p 0 1f
cw_s3_tb_n xmain_s3.tb_n 0 1f
cw_s3_bb xmain_s3.bb 0 1f

* injection
vz_s3p n_s3p o_s3p dc 0 ac 0
iz_s3p 0 o_s3p dc 0 ac 0
vz_s3n n_s3n o_s3n dc 0 ac 0
iz_s3n 0 o_s3n dc 0 ac 0

* DC level of cmg
esrv_s3 srv_s3 0 vol='v(vbn_s3)+(v(o_s3p)+v(o_s3n))/2-v(vcm_s3)'
lsrv_s3 srv_s3 xmain_s3.cmg 1meg

* other OTA and residue stage wiring
vhld_s3 hldr_s3 0 0.55
rhld_s3 hldr_s3 hld_s3 1k
rgh_s3 vcmi_s3 gh_s3 1k
cw_s3gp g_s3p 0 10f
cw_s3gn g_s3n 0 10f
cw_s3op n_s3p 0 30f
cw_s3on n_s3n 0 30f

* networks in S3, phases on: t1z b1z b2o t4z b4z tpz bpz rz b2pz b4pz h2t h2b
xnet_s3 vdda 0 g_s3p g_s3n n_s3p n_s3n hld_s3 hld_s3 vin_s3 vin_s3 refp_s3 refn_s3 vcm_s3 vcmi_s3
+ 0 0 vdda 0 vdda vdda 0 0 vdda vdda 0 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 0 vdda residue_network
xhnet_s3 vdda 0 gh_s3 gh_s3 hld_s3 hld_s3 n_s3p n_s3n vcm_s3 vcmi_s3
+ 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda hold_network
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

* comparator, tracking
* Its input capacitors hang on the preamp gates, which keep the level of the last auto-zero,
* so each gate is parked on the opposite preamp output as auto-zero leaves it.
xcmp_s3 vdda 0 n_s3p n_s3n vcm_s3 vbcmp_s3 0 vdda vdda 0 0 vdda q_s3 comparator
rpkc_s3p xcmp_s3.gp xcmp_s3.outn 1g
rpkc_s3n xcmp_s3.gn xcmp_s3.outp 1g
rpkk_s3p xcmp_s3.kp xcmp_s3.outp 10meg
rpkk_s3n xcmp_s3.kn xcmp_s3.outn 10meg

* S4 get: C1 feedback, C2 to vcm, C_me in series, C_pre and C3 load

* bias and references
ib_s4 vdda ibias_s4 1u
xbias_s4 vdda 0 ibias_s4 vbp_s4 vbpc_s4 vbn_s4 vbnc_s4 vbcmp_s4 vcmi_s4 bias_gen
vcms_s4 vcmr_s4 0 0.55
rcms_s4 vcmr_s4 vcm_s4 1k
vrps_s4 refpr_s4 0 0.8
rrps_s4 refpr_s4 refp_s4 1k
vrns_s4 refnr_s4 0 0.3
rrns_s4 refnr_s4 refn_s4 1k
vins_s4 vinr_s4 0 0.55
rins_s4 vinr_s4 vin_s4 1k

* OTA, sense bank A closed behind the break, bank B parked
xmain_s4 vdda 0 g_s4p g_s4n o_s4p o_s4n vcm_s4 vbp_s4 vbpc_s4 vbn_s4 vbnc_s4 cm1 cm1b cm2 cm2b ota_main
xlba_s4 xmain_s4.ba xmain_s4.cmg vdda 0 cmfbswn
rpkb_s4p xmain_s4.tb_p vcm_s4 1e9
rpkb_s4n xmain_s4.tb_n vcm_s4 1e9
rpkb_s4g xmain_s4.bb vbn_s4 1e9
xla_s4p n_s4p xmain_s4.ta_p vdda 0 cmfbsw
xla_s4n n_s4n xmain_s4.ta_n vdda 0 cmfbsw

* wire loads of xmain_s4
cw_s4_tail xmain_s4.tail 0 3f
cw_s4_foldp xmain_s4.foldp 0 3f
cw_s4_foldn xmain_s4.foldn 0 3f
cw_s4_topp xmain_s4.topp 0 2f
cw_s4_topn xmain_s4.topn 0 2f
cw_s4_gcp xmain_s4.gcp 0 1f
cw_s4_gcn xmain_s4.gcn 0 1f
cw_s4_fref xmain_s4.fref 0 1f
cw_s4_rs1 xmain_s4.rs1 0 1f
cw_s4_rs2 xmain_s4.rs2 0 1f
cw_s4_bmp xmain_s4.bmp 0 1f
cw_s4_bnp xmain_s4.bnp 0 1f
cw_s4_btp xmain_s4.btp 0 1f
cw_s4_bdp xmain_s4.bdp 0 1f
cw_s4_bmn xmain_s4.bmn 0 1f
cw_s4_bnn xmain_s4.bnn 0 1f
cw_s4_btn xmain_s4.btn 0 1f
cw_s4_bdn xmain_s4.bdn 0 1f
cw_s4_lma xmain_s4.lma 0 1f
cw_s4_lmb xmain_s4.lmb 0 1f
cw_s4_limit xmain_s4.limit 0 2f
cw_s4_lmid xmain_s4.lmid 0 1f
cw_s4_cmg xmain_s4.cmg 0 4f
cw_s4_ta_p xmain_s4.ta_p 0 1f
cw_s4_ta_n xmain_s4.ta_n 0 1f
cw_s4_ba xmain_s4.ba 0 1f
cw_s4_tb_p xmain_s4.tb_p 0 1f
cw_s4_tb_n xmain_s4.tb_n 0 1f
cw_s4_bb xmain_s4.bb 0 1f

* injection
vz_s4p n_s4p o_s4p dc 0 ac 0
iz_s4p 0 o_s4p dc 0 ac 0
vz_s4n n_s4n o_s4n dc 0 ac 0
iz_s4n 0 o_s4n dc 0 ac 0

* DC level of cmg
esrv_s4 srv_s4 0 vol='v(vbn_s4)+(v(o_s4p)+v(o_s4n))/2-v(vcm_s4)'
lsrv_s4 srv_s4 xmain_s4.cmg 1meg

* other OTA and residue stage wiring
vhld_s4 hldr_s4 0 0.55
rhld_s4 hldr_s4 hld_s4 1k
rgh_s4 vcmi_s4 gh_s4 1k
cw_s4gp g_s4p 0 10f
cw_s4gn g_s4n 0 10f
cw_s4op n_s4p 0 30f
cw_s4on n_s4n 0 30f

* networks in S4, phases on: t1x b1o b2z t4z b4z tpz bpo rz b2pz b4pz h2t h2b
xnet_s4 vdda 0 g_s4p g_s4n n_s4p n_s4n hld_s4 hld_s4 vin_s4 vin_s4 refp_s4 refn_s4 vcm_s4 vcmi_s4
+ 0 vdda 0 0 vdda 0 vdda vdda 0 0 vdda vdda 0 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 0 vdda residue_network
xhnet_s4 vdda 0 gh_s4 gh_s4 hld_s4 hld_s4 n_s4p n_s4n vcm_s4 vcmi_s4
+ 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda hold_network
rpark_s4p g_s4p vcmi_s4 10meg
rpark_s4n g_s4n vcmi_s4 10meg
rpkx_s4p xnet_s4.x_p vcmi_s4 10meg
rpkx_s4n xnet_s4.x_n vcmi_s4 10meg
rdcfb_s4p n_s4p g_s4p 1g
rdcfb_s4n n_s4n g_s4n 1g

* wire loads of xnet_s4
cw_s4_x_p xnet_s4.x_p 0 10f
cw_s4_t1_p xnet_s4.t1_p 0 5f
cw_s4_t4_p xnet_s4.t4_p 0 5f
cw_s4_tp_p xnet_s4.tp_p 0 5f
cw_s4_r2_p xnet_s4.r2_p 0 5f
cw_s4_r4_p xnet_s4.r4_p 0 5f
cw_s4_b1_p xnet_s4.b1_p 0 20f
cw_s4_b2_p xnet_s4.b2_p 0 20f
cw_s4_b4_p xnet_s4.b4_p 0 20f
cw_s4_bp_p xnet_s4.bp_p 0 20f
cw_s4_b2p_p xnet_s4.b2p_p 0 20f
cw_s4_b4p_p xnet_s4.b4p_p 0 20f
cw_s4_x_n xnet_s4.x_n 0 10f
cw_s4_t1_n xnet_s4.t1_n 0 5f
cw_s4_t4_n xnet_s4.t4_n 0 5f
cw_s4_tp_n xnet_s4.tp_n 0 5f
cw_s4_r2_n xnet_s4.r2_n 0 5f
cw_s4_r4_n xnet_s4.r4_n 0 5f
cw_s4_b1_n xnet_s4.b1_n 0 20f
cw_s4_b2_n xnet_s4.b2_n 0 20f
cw_s4_b4_n xnet_s4.b4_n 0 20f
cw_s4_bp_n xnet_s4.bp_n 0 20f
cw_s4_b2p_n xnet_s4.b2p_n 0 20f
cw_s4_b4p_n xnet_s4.b4p_n 0 20f

.control
set num_threads=1
save o_p1p o_p1n n_p1p n_p1n i(vz_p1p) i(vz_p1n) o_p2p o_p2n n_p2p n_p2n i(vz_p2p) i(vz_p2n) o_p3p o_p3n n_p3p n_p3n i(vz_p3p) i(vz_p3n) o_s1p o_s1n n_s1p n_s1n i(vz_s1p) i(vz_s1n) o_s2p o_s2n n_s2p n_s2n i(vz_s2p) i(vz_s2n) o_s3p o_s3n n_s3p n_s3n i(vz_s3p) i(vz_s3n) o_s4p o_s4n n_s4p n_s4n i(vz_s4p) i(vz_s4n)

* operating point: every output common mode must sit at vcm
op
let cm_err = 0
let e_p1 = abs((v(o_p1p)+v(o_p1n))/2-0.55)
if e_p1 > cm_err
  let cm_err = e_p1
end
let e_p2 = abs((v(o_p2p)+v(o_p2n))/2-0.55)
if e_p2 > cm_err
  let cm_err = e_p2
end
let e_p3 = abs((v(o_p3p)+v(o_p3n))/2-0.55)
if e_p3 > cm_err
  let cm_err = e_p3
end
let e_s1 = abs((v(o_s1p)+v(o_s1n))/2-0.55)
if e_s1 > cm_err
  let cm_err = e_s1
end
let e_s2 = abs((v(o_s2p)+v(o_s2n))/2-0.55)
if e_s2 > cm_err
  let cm_err = e_s2
end
let e_s3 = abs((v(o_s3p)+v(o_s3n))/2-0.55)
if e_s3 > cm_err
  let cm_err = e_s3
end
let e_s4 = abs((v(o_s4p)+v(o_s4n))/2-0.55)
if e_s4 > cm_err
  let cm_err = e_s4
end
let out_cm_err_mv = 1000*cm_err
echo "out_cm_err_mv = $&out_cm_err_mv"

* voltage injection, differential
alter vz_p1p acmag=1
alter vz_p1p acphase=0
alter vz_p1n acmag=1
alter vz_p1n acphase=180
alter iz_p1p acmag=0
alter iz_p1p acphase=0
alter iz_p1n acmag=0
alter iz_p1n acphase=0
alter vz_p2p acmag=1
alter vz_p2p acphase=0
alter vz_p2n acmag=1
alter vz_p2n acphase=180
alter iz_p2p acmag=0
alter iz_p2p acphase=0
alter iz_p2n acmag=0
alter iz_p2n acphase=0
alter vz_p3p acmag=1
alter vz_p3p acphase=0
alter vz_p3n acmag=1
alter vz_p3n acphase=180
alter iz_p3p acmag=0
alter iz_p3p acphase=0
alter iz_p3n acmag=0
alter iz_p3n acphase=0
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
alter vz_s3p acmag=1
alter vz_s3p acphase=0
alter vz_s3n acmag=1
alter vz_s3n acphase=180
alter iz_s3p acmag=0
alter iz_s3p acphase=0
alter iz_s3n acmag=0
alter iz_s3n acphase=0
alter vz_s4p acmag=1
alter vz_s4p acphase=0
alter vz_s4n acmag=1
alter vz_s4n acphase=180
alter iz_s4p acmag=0
alter iz_s4p acphase=0
alter iz_s4n acmag=0
alter iz_s4n acphase=0
ac dec 40 10k 1g
* current injection, differential
alter vz_p1p acmag=0
alter vz_p1p acphase=0
alter vz_p1n acmag=0
alter vz_p1n acphase=0
alter iz_p1p acmag=1
alter iz_p1p acphase=0
alter iz_p1n acmag=1
alter iz_p1n acphase=180
alter vz_p2p acmag=0
alter vz_p2p acphase=0
alter vz_p2n acmag=0
alter vz_p2n acphase=0
alter iz_p2p acmag=1
alter iz_p2p acphase=0
alter iz_p2n acmag=1
alter iz_p2n acphase=180
alter vz_p3p acmag=0
alter vz_p3p acphase=0
alter vz_p3n acmag=0
alter vz_p3n acphase=0
alter iz_p3p acmag=1
alter iz_p3p acphase=0
alter iz_p3n acmag=1
alter iz_p3n acphase=180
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
alter vz_s3p acmag=0
alter vz_s3p acphase=0
alter vz_s3n acmag=0
alter vz_s3n acphase=0
alter iz_s3p acmag=1
alter iz_s3p acphase=0
alter iz_s3n acmag=1
alter iz_s3n acphase=180
alter vz_s4p acmag=0
alter vz_s4p acphase=0
alter vz_s4n acmag=0
alter vz_s4n acphase=0
alter iz_s4p acmag=1
alter iz_s4p acphase=0
alter iz_s4n acmag=1
alter iz_s4n acphase=180
ac dec 40 10k 1g
* voltage injection, common mode
alter vz_p1p acmag=1
alter vz_p1p acphase=0
alter vz_p1n acmag=1
alter vz_p1n acphase=0
alter iz_p1p acmag=0
alter iz_p1p acphase=0
alter iz_p1n acmag=0
alter iz_p1n acphase=0
alter vz_p2p acmag=1
alter vz_p2p acphase=0
alter vz_p2n acmag=1
alter vz_p2n acphase=0
alter iz_p2p acmag=0
alter iz_p2p acphase=0
alter iz_p2n acmag=0
alter iz_p2n acphase=0
alter vz_p3p acmag=1
alter vz_p3p acphase=0
alter vz_p3n acmag=1
alter vz_p3n acphase=0
alter iz_p3p acmag=0
alter iz_p3p acphase=0
alter iz_p3n acmag=0
alter iz_p3n acphase=0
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
alter vz_s3p acmag=1
alter vz_s3p acphase=0
alter vz_s3n acmag=1
alter vz_s3n acphase=0
alter iz_s3p acmag=0
alter iz_s3p acphase=0
alter iz_s3n acmag=0
alter iz_s3n acphase=0
alter vz_s4p acmag=1
alter vz_s4p acphase=0
alter vz_s4n acmag=1
alter vz_s4n acphase=0
alter iz_s4p acmag=0
alter iz_s4p acphase=0
alter iz_s4n acmag=0
alter iz_s4n acphase=0
ac dec 40 10k 1g
* current injection, common mode
alter vz_p1p acmag=0
alter vz_p1p acphase=0
alter vz_p1n acmag=0
alter vz_p1n acphase=0
alter iz_p1p acmag=1
alter iz_p1p acphase=0
alter iz_p1n acmag=1
alter iz_p1n acphase=0
alter vz_p2p acmag=0
alter vz_p2p acphase=0
alter vz_p2n acmag=0
alter vz_p2n acphase=0
alter iz_p2p acmag=1
alter iz_p2p acphase=0
alter iz_p2n acmag=1
alter iz_p2n acphase=0
alter vz_p3p acmag=0
alter vz_p3p acphase=0
alter vz_p3n acmag=0
alter vz_p3n acphase=0
alter iz_p3p acmag=1
alter iz_p3p acphase=0
alter iz_p3n acmag=1
alter iz_p3n acphase=0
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
alter vz_s3p acmag=0
alter vz_s3p acphase=0
alter vz_s3n acmag=0
alter vz_s3n acphase=0
alter iz_s3p acmag=1
alter iz_s3p acphase=0
alter iz_s3n acmag=1
alter iz_s3n acphase=0
alter vz_s4p acmag=0
alter vz_s4p acphase=0
alter vz_s4n acmag=0
alter vz_s4n acphase=0
alter iz_s4p acmag=1
alter iz_s4p acphase=0
alter iz_s4n acmag=1
alter iz_s4n acphase=0
ac dec 40 10k 1g

* two-injection loop gain, T = (Tv Ti - 1)/(Tv + Ti + 2)
* The phase is unwrapped from 10 kHz, so it is folded into (-360, 0] before the margin is taken.
* Tv = -v(ota side)/v(network side). The current injected at the OTA side is 2 A in both modes,
* so the OTA's own current is the network current less 2.
let tv_dm_p1 = -(ac1.v(o_p1p)-ac1.v(o_p1n))/(ac1.v(n_p1p)-ac1.v(n_p1n))
let ix_dm_p1 = -(ac2.i(vz_p1p)-ac2.i(vz_p1n))
let ti_dm_p1 = -(ix_dm_p1-2)/ix_dm_p1
let t_dm_p1 = (tv_dm_p1*ti_dm_p1-1)/(tv_dm_p1+ti_dm_p1+2)
let tdb_dm_p1 = db(t_dm_p1)
let tph_dm_p1 = 180/pi*cph(t_dm_p1)
meas ac ugf_dm_p1 when tdb_dm_p1=0 fall=1
meas ac ph_dm_p1 find tph_dm_p1 at=ugf_dm_p1
let pm_dm_p1 = 180+ph_dm_p1-360*floor(ph_dm_p1/360)-360

let tv_cm_p1 = -(ac3.v(o_p1p)+ac3.v(o_p1n))/(ac3.v(n_p1p)+ac3.v(n_p1n))
let ix_cm_p1 = -(ac4.i(vz_p1p)+ac4.i(vz_p1n))
let ti_cm_p1 = -(ix_cm_p1-2)/ix_cm_p1
let t_cm_p1 = (tv_cm_p1*ti_cm_p1-1)/(tv_cm_p1+ti_cm_p1+2)
let tdb_cm_p1 = db(t_cm_p1)
let tph_cm_p1 = 180/pi*cph(t_cm_p1)
meas ac ugf_cm_p1 when tdb_cm_p1=0 fall=1
meas ac ph_cm_p1 find tph_cm_p1 at=ugf_cm_p1
let pm_cm_p1 = 180+ph_cm_p1-360*floor(ph_cm_p1/360)-360

let tv_dm_p2 = -(ac1.v(o_p2p)-ac1.v(o_p2n))/(ac1.v(n_p2p)-ac1.v(n_p2n))
let ix_dm_p2 = -(ac2.i(vz_p2p)-ac2.i(vz_p2n))
let ti_dm_p2 = -(ix_dm_p2-2)/ix_dm_p2
let t_dm_p2 = (tv_dm_p2*ti_dm_p2-1)/(tv_dm_p2+ti_dm_p2+2)
let tdb_dm_p2 = db(t_dm_p2)
let tph_dm_p2 = 180/pi*cph(t_dm_p2)
meas ac ugf_dm_p2 when tdb_dm_p2=0 fall=1
meas ac ph_dm_p2 find tph_dm_p2 at=ugf_dm_p2
let pm_dm_p2 = 180+ph_dm_p2-360*floor(ph_dm_p2/360)-360

let tv_cm_p2 = -(ac3.v(o_p2p)+ac3.v(o_p2n))/(ac3.v(n_p2p)+ac3.v(n_p2n))
let ix_cm_p2 = -(ac4.i(vz_p2p)+ac4.i(vz_p2n))
let ti_cm_p2 = -(ix_cm_p2-2)/ix_cm_p2
let t_cm_p2 = (tv_cm_p2*ti_cm_p2-1)/(tv_cm_p2+ti_cm_p2+2)
let tdb_cm_p2 = db(t_cm_p2)
let tph_cm_p2 = 180/pi*cph(t_cm_p2)
meas ac ugf_cm_p2 when tdb_cm_p2=0 fall=1
meas ac ph_cm_p2 find tph_cm_p2 at=ugf_cm_p2
let pm_cm_p2 = 180+ph_cm_p2-360*floor(ph_cm_p2/360)-360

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

let tv_dm_s4 = -(ac1.v(o_s4p)-ac1.v(o_s4n))/(ac1.v(n_s4p)-ac1.v(n_s4n))
let ix_dm_s4 = -(ac2.i(vz_s4p)-ac2.i(vz_s4n))
let ti_dm_s4 = -(ix_dm_s4-2)/ix_dm_s4
let t_dm_s4 = (tv_dm_s4*ti_dm_s4-1)/(tv_dm_s4+ti_dm_s4+2)
let tdb_dm_s4 = db(t_dm_s4)
let tph_dm_s4 = 180/pi*cph(t_dm_s4)
meas ac ugf_dm_s4 when tdb_dm_s4=0 fall=1
meas ac ph_dm_s4 find tph_dm_s4 at=ugf_dm_s4
let pm_dm_s4 = 180+ph_dm_s4-360*floor(ph_dm_s4/360)-360

let tv_cm_s4 = -(ac3.v(o_s4p)+ac3.v(o_s4n))/(ac3.v(n_s4p)+ac3.v(n_s4n))
let ix_cm_s4 = -(ac4.i(vz_s4p)+ac4.i(vz_s4n))
let ti_cm_s4 = -(ix_cm_s4-2)/ix_cm_s4
let t_cm_s4 = (tv_cm_s4*ti_cm_s4-1)/(tv_cm_s4+ti_cm_s4+2)
let tdb_cm_s4 = db(t_cm_s4)
let tph_cm_s4 = 180/pi*cph(t_cm_s4)
meas ac ugf_cm_s4 when tdb_cm_s4=0 fall=1
meas ac ph_cm_s4 find tph_cm_s4 at=ugf_cm_s4
let pm_cm_s4 = 180+ph_cm_s4-360*floor(ph_cm_s4/360)-360


* least margins; a missing crossing leaves its vector undefined and stops the deck
let dm_pm = pm_dm_p1
let dm_ugf = ugf_dm_p1
if pm_dm_p2 < dm_pm
  let dm_pm = pm_dm_p2
  let dm_ugf = ugf_dm_p2
end
if pm_dm_p3 < dm_pm
  let dm_pm = pm_dm_p3
  let dm_ugf = ugf_dm_p3
end
if pm_dm_s1 < dm_pm
  let dm_pm = pm_dm_s1
  let dm_ugf = ugf_dm_s1
end
if pm_dm_s2 < dm_pm
  let dm_pm = pm_dm_s2
  let dm_ugf = ugf_dm_s2
end
if pm_dm_s3 < dm_pm
  let dm_pm = pm_dm_s3
  let dm_ugf = ugf_dm_s3
end
if pm_dm_s4 < dm_pm
  let dm_pm = pm_dm_s4
  let dm_ugf = ugf_dm_s4
end
let cm_pm = pm_cm_p1
let cm_ugf = ugf_cm_p1
if pm_cm_p2 < cm_pm
  let cm_pm = pm_cm_p2
  let cm_ugf = ugf_cm_p2
end
if pm_cm_p3 < cm_pm
  let cm_pm = pm_cm_p3
  let cm_ugf = ugf_cm_p3
end
if pm_cm_s1 < cm_pm
  let cm_pm = pm_cm_s1
  let cm_ugf = ugf_cm_s1
end
if pm_cm_s2 < cm_pm
  let cm_pm = pm_cm_s2
  let cm_ugf = ugf_cm_s2
end
if pm_cm_s3 < cm_pm
  let cm_pm = pm_cm_s3
  let cm_ugf = ugf_cm_s3
end
if pm_cm_s4 < cm_pm
  let cm_pm = pm_cm_s4
  let cm_ugf = ugf_cm_s4
end
let ugf_mhz = dm_ugf/1e6
let cm_ugf_mhz = cm_ugf/1e6

* no figures unless every output common mode sat within 30 mV of vcm
if op1.cm_err < 0.03
  echo "pm_p1_deg = $&pm_dm_p1"
  echo "cm_pm_p1_deg = $&pm_cm_p1"
  echo "pm_p2_deg = $&pm_dm_p2"
  echo "cm_pm_p2_deg = $&pm_cm_p2"
  echo "pm_p3_deg = $&pm_dm_p3"
  echo "cm_pm_p3_deg = $&pm_cm_p3"
  echo "pm_s1_deg = $&pm_dm_s1"
  echo "cm_pm_s1_deg = $&pm_cm_s1"
  echo "pm_s2_deg = $&pm_dm_s2"
  echo "cm_pm_s2_deg = $&pm_cm_s2"
  echo "pm_s3_deg = $&pm_dm_s3"
  echo "cm_pm_s3_deg = $&pm_cm_s3"
  echo "pm_s4_deg = $&pm_dm_s4"
  echo "cm_pm_s4_deg = $&pm_cm_s4"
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
