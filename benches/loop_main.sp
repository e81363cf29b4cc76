Main OTA loop margins in every step's feedback network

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

.subckt swon a b vdda vssa
* network switch held on, gates at the rails
xn a vdda b vssa sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp a vssa b vdda sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends

.subckt cmfbsw a b vdda vssa
* copy of a CMFB sense switch, held on
xn a vdda b vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp a vssa b vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

.subckt cmfbswn a b vdda vssa
xn a vdda b vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

.subckt cap1p a b
xc1 a b cap_cmim w=12.8u l=12.8u
xc2 a b cap_cmim w=12.8u l=12.8u
xc3 a b cap_cmim w=12.8u l=12.8u
xc4 a b cap_cmim w=12.8u l=12.8u
.ends

.subckt cap4p a b
xc1 a b cap1p
xc2 a b cap1p
xc3 a b cap1p
xc4 a b cap1p
.ends

* step networks
* Every step gets its own OTA and bias network, so a common-mode injection in one step cannot
* reach another through vcmi. The loop is broken at the OTA outputs, with every load (network and
* CMFB sense bank) on the far side of the injection sources.
* Nodes that only see capacitors are parked on vcmi through 10 Mohm, and 1 Gohm from each output
* back to its OTA input fixes the DC point. The CMFB line gets its level from a unit-gain servo
* through a 1 MH inductor, which also carries the junction leakage at 105 C. All of this acts
* below 10 kHz, far under any crossover.

* S1 predict: C2_pre feedback, C_pre and C4_pre to driven nodes, C_me to x on vcmi

* bias and references
ib_s1 vdda ibias_s1 1u
xbias_s1 vdda 0 ibias_s1 vbp_s1 vbpc_s1 vbn_s1 vbnc_s1 vbcmp_s1 vcmi_s1 bias_gen
vcms_s1 vcmr_s1 0 0.55
rcms_s1 vcmr_s1 vcm_s1 1k
vdrs_s1 drvr_s1 0 0.55
rdrs_s1 drvr_s1 drv_s1 1k
vrps_s1 refpr_s1 0 0.8
rrps_s1 refpr_s1 refp_s1 1k
vrns_s1 refnr_s1 0 0.3
rrns_s1 refnr_s1 refn_s1 1k

* OTA, sense bank A closed behind the break, bank B parked
xmain_s1 vdda 0 g_s1p g_s1n o_s1p o_s1n vcm_s1 vbp_s1 vbpc_s1 vbn_s1 vbnc_s1 cm1 cm1b cm2 cm2b ota_main
xlba_s1 xmain_s1.ba xmain_s1.cmg vdda 0 cmfbswn
rpkb_s1p xmain_s1.tb_p vcm_s1 1e9
rpkb_s1n xmain_s1.tb_n vcm_s1 1e9
rpkb_s1g xmain_s1.bb vbn_s1 1e9
xla_s1p n_s1p xmain_s1.ta_p vdda 0 cmfbsw
xla_s1n n_s1n xmain_s1.ta_n vdda 0 cmfbsw

* injection
vz_s1p n_s1p o_s1p dc 0 ac 0
iz_s1p 0 o_s1p dc 0 ac 0
vz_s1n n_s1n o_s1n dc 0 ac 0
iz_s1n 0 o_s1n dc 0 ac 0

* DC level of cmg
esrv_s1 srv_s1 0 vol='v(vbn_s1)+(v(o_s1p)+v(o_s1n))/2-v(vcm_s1)'
lsrv_s1 srv_s1 xmain_s1.cmg 1meg

* network, p side
xsw1_s1p g_s1p m1_s1p vdda 0 swon
xc2_s1p m1_s1p m2_s1p cap1p
xsw3_s1p m2_s1p n_s1p vdda 0 swon
xsw4_s1p g_s1p m3_s1p vdda 0 swon
xc5_s1p m3_s1p m4_s1p cap1p
xsw6_s1p m4_s1p drv_s1 vdda 0 swon
xsw7_s1p g_s1p m5_s1p vdda 0 swon
xc8_s1p m5_s1p m6_s1p cap1p
xsw9_s1p m6_s1p refp_s1 vdda 0 swon
xc10_s1p g_s1p x_s1p cap4p
xsw11_s1p x_s1p vcmi_s1 vdda 0 swon
xsw12_s1p n_s1p m7_s1p vdda 0 swon
xc13_s1p m7_s1p vcmi_s1 cap1p
rpark13_s1p g_s1p vcmi_s1 10meg
rdcfb_s1p n_s1p g_s1p 1g
ccomp_s1p n_s1p 0 0.1p
cw_s1pg g_s1p 0 30f
cw_s1px x_s1p 0 30f
cw_s1pn n_s1p 0 20f

* network, n side
xsw1_s1n g_s1n m1_s1n vdda 0 swon
xc2_s1n m1_s1n m2_s1n cap1p
xsw3_s1n m2_s1n n_s1n vdda 0 swon
xsw4_s1n g_s1n m3_s1n vdda 0 swon
xc5_s1n m3_s1n m4_s1n cap1p
xsw6_s1n m4_s1n drv_s1 vdda 0 swon
xsw7_s1n g_s1n m5_s1n vdda 0 swon
xc8_s1n m5_s1n m6_s1n cap1p
xsw9_s1n m6_s1n refn_s1 vdda 0 swon
xc10_s1n g_s1n x_s1n cap4p
xsw11_s1n x_s1n vcmi_s1 vdda 0 swon
xsw12_s1n n_s1n m7_s1n vdda 0 swon
xc13_s1n m7_s1n vcmi_s1 cap1p
rpark13_s1n g_s1n vcmi_s1 10meg
rdcfb_s1n n_s1n g_s1n 1g
ccomp_s1n n_s1n 0 0.1p
cw_s1ng g_s1n 0 30f
cw_s1nx x_s1n 0 30f
cw_s1nn n_s1n 0 20f

* S2 store: C2 feedback, C1 and C4 to driven nodes, C_me in series

* bias and references
ib_s2 vdda ibias_s2 1u
xbias_s2 vdda 0 ibias_s2 vbp_s2 vbpc_s2 vbn_s2 vbnc_s2 vbcmp_s2 vcmi_s2 bias_gen
vcms_s2 vcmr_s2 0 0.55
rcms_s2 vcmr_s2 vcm_s2 1k
vdrs_s2 drvr_s2 0 0.55
rdrs_s2 drvr_s2 drv_s2 1k
vrps_s2 refpr_s2 0 0.8
rrps_s2 refpr_s2 refp_s2 1k
vrns_s2 refnr_s2 0 0.3
rrns_s2 refnr_s2 refn_s2 1k

* OTA, sense bank A closed behind the break, bank B parked
xmain_s2 vdda 0 g_s2p g_s2n o_s2p o_s2n vcm_s2 vbp_s2 vbpc_s2 vbn_s2 vbnc_s2 cm1 cm1b cm2 cm2b ota_main
xlba_s2 xmain_s2.ba xmain_s2.cmg vdda 0 cmfbswn
rpkb_s2p xmain_s2.tb_p vcm_s2 1e9
rpkb_s2n xmain_s2.tb_n vcm_s2 1e9
rpkb_s2g xmain_s2.bb vbn_s2 1e9
xla_s2p n_s2p xmain_s2.ta_p vdda 0 cmfbsw
xla_s2n n_s2n xmain_s2.ta_n vdda 0 cmfbsw

* injection
vz_s2p n_s2p o_s2p dc 0 ac 0
iz_s2p 0 o_s2p dc 0 ac 0
vz_s2n n_s2n o_s2n dc 0 ac 0
iz_s2n 0 o_s2n dc 0 ac 0

* DC level of cmg
esrv_s2 srv_s2 0 vol='v(vbn_s2)+(v(o_s2p)+v(o_s2n))/2-v(vcm_s2)'
lsrv_s2 srv_s2 xmain_s2.cmg 1meg

* network, p side
xsw1_s2p x_s2p m1_s2p vdda 0 swon
xc2_s2p m1_s2p m2_s2p cap1p
xsw3_s2p m2_s2p n_s2p vdda 0 swon
xsw4_s2p x_s2p m3_s2p vdda 0 swon
xc5_s2p m3_s2p m4_s2p cap1p
xsw6_s2p m4_s2p drv_s2 vdda 0 swon
xsw7_s2p x_s2p m5_s2p vdda 0 swon
xc8_s2p m5_s2p m6_s2p cap1p
xsw9_s2p m6_s2p refp_s2 vdda 0 swon
xc10_s2p x_s2p g_s2p cap4p
xsw11_s2p n_s2p m7_s2p vdda 0 swon
xc12_s2p m7_s2p vcmi_s2 cap1p
rpark12_s2p g_s2p vcmi_s2 10meg
rpark13_s2p x_s2p vcmi_s2 10meg
rdcfb_s2p n_s2p g_s2p 1g
ccomp_s2p n_s2p 0 0.1p
cw_s2pg g_s2p 0 30f
cw_s2px x_s2p 0 30f
cw_s2pn n_s2p 0 20f

* network, n side
xsw1_s2n x_s2n m1_s2n vdda 0 swon
xc2_s2n m1_s2n m2_s2n cap1p
xsw3_s2n m2_s2n n_s2n vdda 0 swon
xsw4_s2n x_s2n m3_s2n vdda 0 swon
xc5_s2n m3_s2n m4_s2n cap1p
xsw6_s2n m4_s2n drv_s2 vdda 0 swon
xsw7_s2n x_s2n m5_s2n vdda 0 swon
xc8_s2n m5_s2n m6_s2n cap1p
xsw9_s2n m6_s2n refn_s2 vdda 0 swon
xc10_s2n x_s2n g_s2n cap4p
xsw11_s2n n_s2n m7_s2n vdda 0 swon
xc12_s2n m7_s2n vcmi_s2 cap1p
rpark12_s2n g_s2n vcmi_s2 10meg
rpark13_s2n x_s2n vcmi_s2 10meg
rdcfb_s2n n_s2n g_s2n 1g
ccomp_s2n n_s2n 0 0.1p
cw_s2ng g_s2n 0 30f
cw_s2nx x_s2n 0 30f
cw_s2nn n_s2n 0 20f

* S3 hold: C2 feedback, C_me in series, C3 load

* bias and references
ib_s3 vdda ibias_s3 1u
xbias_s3 vdda 0 ibias_s3 vbp_s3 vbpc_s3 vbn_s3 vbnc_s3 vbcmp_s3 vcmi_s3 bias_gen
vcms_s3 vcmr_s3 0 0.55
rcms_s3 vcmr_s3 vcm_s3 1k
vdrs_s3 drvr_s3 0 0.55
rdrs_s3 drvr_s3 drv_s3 1k
vrps_s3 refpr_s3 0 0.8
rrps_s3 refpr_s3 refp_s3 1k
vrns_s3 refnr_s3 0 0.3
rrns_s3 refnr_s3 refn_s3 1k

* OTA, sense bank A closed behind the break, bank B parked
xmain_s3 vdda 0 g_s3p g_s3n o_s3p o_s3n vcm_s3 vbp_s3 vbpc_s3 vbn_s3 vbnc_s3 cm1 cm1b cm2 cm2b ota_main
xlba_s3 xmain_s3.ba xmain_s3.cmg vdda 0 cmfbswn
rpkb_s3p xmain_s3.tb_p vcm_s3 1e9
rpkb_s3n xmain_s3.tb_n vcm_s3 1e9
rpkb_s3g xmain_s3.bb vbn_s3 1e9
xla_s3p n_s3p xmain_s3.ta_p vdda 0 cmfbsw
xla_s3n n_s3n xmain_s3.ta_n vdda 0 cmfbsw

* injection
vz_s3p n_s3p o_s3p dc 0 ac 0
iz_s3p 0 o_s3p dc 0 ac 0
vz_s3n n_s3n o_s3n dc 0 ac 0
iz_s3n 0 o_s3n dc 0 ac 0

* DC level of cmg
esrv_s3 srv_s3 0 vol='v(vbn_s3)+(v(o_s3p)+v(o_s3n))/2-v(vcm_s3)'
lsrv_s3 srv_s3 xmain_s3.cmg 1meg

* network, p side
xsw1_s3p x_s3p m1_s3p vdda 0 swon
xc2_s3p m1_s3p m2_s3p cap1p
xsw3_s3p m2_s3p n_s3p vdda 0 swon
xc4_s3p x_s3p g_s3p cap4p
xsw5_s3p n_s3p m3_s3p vdda 0 swon
xc6_s3p m3_s3p m4_s3p cap1p
xsw7_s3p m4_s3p vcmi_s3 vdda 0 swon
rpark7_s3p g_s3p vcmi_s3 10meg
rpark8_s3p x_s3p vcmi_s3 10meg
rdcfb_s3p n_s3p g_s3p 1g
ccomp_s3p n_s3p 0 0.1p
cw_s3pg g_s3p 0 30f
cw_s3px x_s3p 0 30f
cw_s3pn n_s3p 0 20f

* network, n side
xsw1_s3n x_s3n m1_s3n vdda 0 swon
xc2_s3n m1_s3n m2_s3n cap1p
xsw3_s3n m2_s3n n_s3n vdda 0 swon
xc4_s3n x_s3n g_s3n cap4p
xsw5_s3n n_s3n m3_s3n vdda 0 swon
xc6_s3n m3_s3n m4_s3n cap1p
xsw7_s3n m4_s3n vcmi_s3 vdda 0 swon
rpark7_s3n g_s3n vcmi_s3 10meg
rpark8_s3n x_s3n vcmi_s3 10meg
rdcfb_s3n n_s3n g_s3n 1g
ccomp_s3n n_s3n 0 0.1p
cw_s3ng g_s3n 0 30f
cw_s3nx x_s3n 0 30f
cw_s3nn n_s3n 0 20f

* S4 get: C1 feedback, C2 to vcm, C_me in series, C_pre and C3 loads

* bias and references
ib_s4 vdda ibias_s4 1u
xbias_s4 vdda 0 ibias_s4 vbp_s4 vbpc_s4 vbn_s4 vbnc_s4 vbcmp_s4 vcmi_s4 bias_gen
vcms_s4 vcmr_s4 0 0.55
rcms_s4 vcmr_s4 vcm_s4 1k
vdrs_s4 drvr_s4 0 0.55
rdrs_s4 drvr_s4 drv_s4 1k
vrps_s4 refpr_s4 0 0.8
rrps_s4 refpr_s4 refp_s4 1k
vrns_s4 refnr_s4 0 0.3
rrns_s4 refnr_s4 refn_s4 1k

* OTA, sense bank A closed behind the break, bank B parked
xmain_s4 vdda 0 g_s4p g_s4n o_s4p o_s4n vcm_s4 vbp_s4 vbpc_s4 vbn_s4 vbnc_s4 cm1 cm1b cm2 cm2b ota_main
xlba_s4 xmain_s4.ba xmain_s4.cmg vdda 0 cmfbswn
rpkb_s4p xmain_s4.tb_p vcm_s4 1e9
rpkb_s4n xmain_s4.tb_n vcm_s4 1e9
rpkb_s4g xmain_s4.bb vbn_s4 1e9
xla_s4p n_s4p xmain_s4.ta_p vdda 0 cmfbsw
xla_s4n n_s4n xmain_s4.ta_n vdda 0 cmfbsw

* injection
vz_s4p n_s4p o_s4p dc 0 ac 0
iz_s4p 0 o_s4p dc 0 ac 0
vz_s4n n_s4n o_s4n dc 0 ac 0
iz_s4n 0 o_s4n dc 0 ac 0

* DC level of cmg
esrv_s4 srv_s4 0 vol='v(vbn_s4)+(v(o_s4p)+v(o_s4n))/2-v(vcm_s4)'
lsrv_s4 srv_s4 xmain_s4.cmg 1meg

* network, p side
xsw1_s4p x_s4p m1_s4p vdda 0 swon
xc2_s4p m1_s4p m2_s4p cap1p
xsw3_s4p m2_s4p n_s4p vdda 0 swon
xsw4_s4p x_s4p m3_s4p vdda 0 swon
xc5_s4p m3_s4p m4_s4p cap1p
xsw6_s4p m4_s4p vcm_s4 vdda 0 swon
xc7_s4p x_s4p g_s4p cap4p
xsw8_s4p n_s4p m5_s4p vdda 0 swon
xc9_s4p m5_s4p m6_s4p cap1p
xsw10_s4p m6_s4p vcmi_s4 vdda 0 swon
xsw11_s4p n_s4p m7_s4p vdda 0 swon
xc12_s4p m7_s4p m8_s4p cap1p
xsw13_s4p m8_s4p vcmi_s4 vdda 0 swon
rpark13_s4p g_s4p vcmi_s4 10meg
rpark14_s4p x_s4p vcmi_s4 10meg
rdcfb_s4p n_s4p g_s4p 1g
ccomp_s4p n_s4p 0 0.1p
cw_s4pg g_s4p 0 30f
cw_s4px x_s4p 0 30f
cw_s4pn n_s4p 0 20f

* network, n side
xsw1_s4n x_s4n m1_s4n vdda 0 swon
xc2_s4n m1_s4n m2_s4n cap1p
xsw3_s4n m2_s4n n_s4n vdda 0 swon
xsw4_s4n x_s4n m3_s4n vdda 0 swon
xc5_s4n m3_s4n m4_s4n cap1p
xsw6_s4n m4_s4n vcm_s4 vdda 0 swon
xc7_s4n x_s4n g_s4n cap4p
xsw8_s4n n_s4n m5_s4n vdda 0 swon
xc9_s4n m5_s4n m6_s4n cap1p
xsw10_s4n m6_s4n vcmi_s4 vdda 0 swon
xsw11_s4n n_s4n m7_s4n vdda 0 swon
xc12_s4n m7_s4n m8_s4n cap1p
xsw13_s4n m8_s4n vcmi_s4 vdda 0 swon
rpark13_s4n g_s4n vcmi_s4 10meg
rpark14_s4n x_s4n vcmi_s4 10meg
rdcfb_s4n n_s4n g_s4n 1g
ccomp_s4n n_s4n 0 0.1p
cw_s4ng g_s4n 0 30f
cw_s4nx x_s4n 0 30f
cw_s4nn n_s4n 0 20f

* P3 transfer: C1 feedback, C2 and C4 to driven nodes, C_me in series, C3 load

* bias and references
ib_p3 vdda ibias_p3 1u
xbias_p3 vdda 0 ibias_p3 vbp_p3 vbpc_p3 vbn_p3 vbnc_p3 vbcmp_p3 vcmi_p3 bias_gen
vcms_p3 vcmr_p3 0 0.55
rcms_p3 vcmr_p3 vcm_p3 1k
vdrs_p3 drvr_p3 0 0.55
rdrs_p3 drvr_p3 drv_p3 1k
vrps_p3 refpr_p3 0 0.8
rrps_p3 refpr_p3 refp_p3 1k
vrns_p3 refnr_p3 0 0.3
rrns_p3 refnr_p3 refn_p3 1k

* OTA, sense bank A closed behind the break, bank B parked
xmain_p3 vdda 0 g_p3p g_p3n o_p3p o_p3n vcm_p3 vbp_p3 vbpc_p3 vbn_p3 vbnc_p3 cm1 cm1b cm2 cm2b ota_main
xlba_p3 xmain_p3.ba xmain_p3.cmg vdda 0 cmfbswn
rpkb_p3p xmain_p3.tb_p vcm_p3 1e9
rpkb_p3n xmain_p3.tb_n vcm_p3 1e9
rpkb_p3g xmain_p3.bb vbn_p3 1e9
xla_p3p n_p3p xmain_p3.ta_p vdda 0 cmfbsw
xla_p3n n_p3n xmain_p3.ta_n vdda 0 cmfbsw

* injection
vz_p3p n_p3p o_p3p dc 0 ac 0
iz_p3p 0 o_p3p dc 0 ac 0
vz_p3n n_p3n o_p3n dc 0 ac 0
iz_p3n 0 o_p3n dc 0 ac 0

* DC level of cmg
esrv_p3 srv_p3 0 vol='v(vbn_p3)+(v(o_p3p)+v(o_p3n))/2-v(vcm_p3)'
lsrv_p3 srv_p3 xmain_p3.cmg 1meg

* network, p side
xsw1_p3p x_p3p m1_p3p vdda 0 swon
xc2_p3p m1_p3p m2_p3p cap1p
xsw3_p3p m2_p3p n_p3p vdda 0 swon
xsw4_p3p x_p3p m3_p3p vdda 0 swon
xc5_p3p m3_p3p m4_p3p cap1p
xsw6_p3p m4_p3p vcm_p3 vdda 0 swon
xsw7_p3p x_p3p m5_p3p vdda 0 swon
xc8_p3p m5_p3p m6_p3p cap1p
xsw9_p3p m6_p3p refp_p3 vdda 0 swon
xc10_p3p x_p3p g_p3p cap4p
xsw11_p3p n_p3p m7_p3p vdda 0 swon
xc12_p3p m7_p3p m8_p3p cap1p
xsw13_p3p m8_p3p vcmi_p3 vdda 0 swon
rpark13_p3p g_p3p vcmi_p3 10meg
rpark14_p3p x_p3p vcmi_p3 10meg
rdcfb_p3p n_p3p g_p3p 1g
ccomp_p3p n_p3p 0 0.1p
cw_p3pg g_p3p 0 30f
cw_p3px x_p3p 0 30f
cw_p3pn n_p3p 0 20f

* network, n side
xsw1_p3n x_p3n m1_p3n vdda 0 swon
xc2_p3n m1_p3n m2_p3n cap1p
xsw3_p3n m2_p3n n_p3n vdda 0 swon
xsw4_p3n x_p3n m3_p3n vdda 0 swon
xc5_p3n m3_p3n m4_p3n cap1p
xsw6_p3n m4_p3n vcm_p3 vdda 0 swon
xsw7_p3n x_p3n m5_p3n vdda 0 swon
xc8_p3n m5_p3n m6_p3n cap1p
xsw9_p3n m6_p3n refn_p3 vdda 0 swon
xc10_p3n x_p3n g_p3n cap4p
xsw11_p3n n_p3n m7_p3n vdda 0 swon
xc12_p3n m7_p3n m8_p3n cap1p
xsw13_p3n m8_p3n vcmi_p3 vdda 0 swon
rpark13_p3n g_p3n vcmi_p3 10meg
rpark14_p3n x_p3n vcmi_p3 10meg
rdcfb_p3n n_p3n g_p3n 1g
ccomp_p3n n_p3n 0 0.1p
cw_p3ng g_p3n 0 30f
cw_p3nx x_p3n 0 30f
cw_p3nn n_p3n 0 20f

.control
set num_threads=1
save o_s1p o_s1n n_s1p n_s1n i(vz_s1p) i(vz_s1n) o_s2p o_s2n n_s2p n_s2n i(vz_s2p) i(vz_s2n) o_s3p o_s3n n_s3p n_s3n i(vz_s3p) i(vz_s3n) o_s4p o_s4n n_s4p n_s4n i(vz_s4p) i(vz_s4n) o_p3p o_p3n n_p3p n_p3n i(vz_p3p) i(vz_p3n)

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
let e_s3 = abs((v(o_s3p)+v(o_s3n))/2-0.55)
if e_s3 > cm_err
  let cm_err = e_s3
end
let e_s4 = abs((v(o_s4p)+v(o_s4n))/2-0.55)
if e_s4 > cm_err
  let cm_err = e_s4
end
let e_p3 = abs((v(o_p3p)+v(o_p3n))/2-0.55)
if e_p3 > cm_err
  let cm_err = e_p3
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
alter vz_p3p acmag=1
alter vz_p3p acphase=0
alter vz_p3n acmag=1
alter vz_p3n acphase=180
alter iz_p3p acmag=0
alter iz_p3p acphase=0
alter iz_p3n acmag=0
alter iz_p3n acphase=0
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
alter vz_p3p acmag=0
alter vz_p3p acphase=0
alter vz_p3n acmag=0
alter vz_p3n acphase=0
alter iz_p3p acmag=1
alter iz_p3p acphase=0
alter iz_p3n acmag=1
alter iz_p3n acphase=180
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
alter vz_p3p acmag=1
alter vz_p3p acphase=0
alter vz_p3n acmag=1
alter vz_p3n acphase=0
alter iz_p3p acmag=0
alter iz_p3p acphase=0
alter iz_p3n acmag=0
alter iz_p3n acphase=0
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
alter vz_p3p acmag=0
alter vz_p3p acphase=0
alter vz_p3n acmag=0
alter vz_p3n acphase=0
alter iz_p3p acmag=1
alter iz_p3p acphase=0
alter iz_p3n acmag=1
alter iz_p3n acphase=0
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


* least margins; a missing crossing leaves its vector undefined and stops the deck
let dm_pm = pm_dm_s1
let dm_ugf = ugf_dm_s1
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
if pm_dm_p3 < dm_pm
  let dm_pm = pm_dm_p3
  let dm_ugf = ugf_dm_p3
end
let cm_pm = pm_cm_s1
let cm_ugf = ugf_cm_s1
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
if pm_cm_p3 < cm_pm
  let cm_pm = pm_cm_p3
  let cm_ugf = ugf_cm_p3
end
let ugf_mhz = dm_ugf/1e6
let cm_ugf_mhz = cm_ugf/1e6

* no figures unless every output common mode sat within 30 mV of vcm
if op1.cm_err < 0.03
  echo "pm_s1_deg = $&pm_dm_s1"
  echo "cm_pm_s1_deg = $&pm_cm_s1"
  echo "pm_s2_deg = $&pm_dm_s2"
  echo "cm_pm_s2_deg = $&pm_cm_s2"
  echo "pm_s3_deg = $&pm_dm_s3"
  echo "cm_pm_s3_deg = $&pm_cm_s3"
  echo "pm_s4_deg = $&pm_dm_s4"
  echo "cm_pm_s4_deg = $&pm_cm_s4"
  echo "pm_p3_deg = $&pm_dm_p3"
  echo "cm_pm_p3_deg = $&pm_cm_p3"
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
