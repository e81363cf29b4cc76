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

* S1 and S2: C3 flipped around with C_he in series, main network bottom plate as load

* bias and references
ib_h12 vdda ibias_h12 1u
xbias_h12 vdda 0 ibias_h12 vbp_h12 vbpc_h12 vbn_h12 vbnc_h12 vbcmp_h12 vcmi_h12 bias_gen
vcms_h12 vcmr_h12 0 0.55
rcms_h12 vcmr_h12 vcm_h12 1k
vdrs_h12 drvr_h12 0 0.55
rdrs_h12 drvr_h12 drv_h12 1k
vrps_h12 refpr_h12 0 0.8
rrps_h12 refpr_h12 refp_h12 1k
vrns_h12 refnr_h12 0 0.3
rrns_h12 refnr_h12 refn_h12 1k

* OTA, sense bank A closed behind the break, bank B parked
xhold_h12 vdda 0 g_h12p g_h12n o_h12p o_h12n vcm_h12 vbp_h12 vbpc_h12 vbn_h12 vbnc_h12 cm1 cm1b cm2 cm2b ota_hold
xlba_h12 xhold_h12.ba xhold_h12.cmg vdda 0 cmfbswn
rpkb_h12p xhold_h12.tb_p vcm_h12 1e9
rpkb_h12n xhold_h12.tb_n vcm_h12 1e9
rpkb_h12g xhold_h12.bb vbn_h12 1e9
xla_h12p n_h12p xhold_h12.ta_p vdda 0 cmfbsw
xla_h12n n_h12n xhold_h12.ta_n vdda 0 cmfbsw

* injection
vz_h12p n_h12p o_h12p dc 0 ac 0
iz_h12p 0 o_h12p dc 0 ac 0
vz_h12n n_h12n o_h12n dc 0 ac 0
iz_h12n 0 o_h12n dc 0 ac 0

* DC level of cmg
esrv_h12 srv_h12 0 vol='v(vbn_h12)+(v(o_h12p)+v(o_h12n))/2-v(vcm_h12)'
lsrv_h12 srv_h12 xhold_h12.cmg 1meg

* network, p side
xc1_h12p g_h12p x_h12p cap4p
xsw2_h12p x_h12p m1_h12p vdda 0 swon
xc3_h12p m1_h12p m2_h12p cap1p
xsw4_h12p m2_h12p n_h12p vdda 0 swon
xsw5_h12p n_h12p m3_h12p vdda 0 swon
xc6_h12p m3_h12p drv_h12 cap1p
rpark6_h12p g_h12p vcmi_h12 10meg
rpark7_h12p x_h12p vcmi_h12 10meg
rdcfb_h12p n_h12p g_h12p 1g
cw_h12pg g_h12p 0 30f
cw_h12px x_h12p 0 30f
cw_h12pn n_h12p 0 20f

* network, n side
xc1_h12n g_h12n x_h12n cap4p
xsw2_h12n x_h12n m1_h12n vdda 0 swon
xc3_h12n m1_h12n m2_h12n cap1p
xsw4_h12n m2_h12n n_h12n vdda 0 swon
xsw5_h12n n_h12n m3_h12n vdda 0 swon
xc6_h12n m3_h12n drv_h12 cap1p
rpark6_h12n g_h12n vcmi_h12 10meg
rpark7_h12n x_h12n vcmi_h12 10meg
rdcfb_h12n n_h12n g_h12n 1g
cw_h12ng g_h12n 0 30f
cw_h12nx x_h12n 0 30f
cw_h12nn n_h12n 0 20f

* S3 and S4: C_hp feedback, C_he from the input to vcmi

* bias and references
ib_h34 vdda ibias_h34 1u
xbias_h34 vdda 0 ibias_h34 vbp_h34 vbpc_h34 vbn_h34 vbnc_h34 vbcmp_h34 vcmi_h34 bias_gen
vcms_h34 vcmr_h34 0 0.55
rcms_h34 vcmr_h34 vcm_h34 1k
vdrs_h34 drvr_h34 0 0.55
rdrs_h34 drvr_h34 drv_h34 1k
vrps_h34 refpr_h34 0 0.8
rrps_h34 refpr_h34 refp_h34 1k
vrns_h34 refnr_h34 0 0.3
rrns_h34 refnr_h34 refn_h34 1k

* OTA, sense bank A closed behind the break, bank B parked
xhold_h34 vdda 0 g_h34p g_h34n o_h34p o_h34n vcm_h34 vbp_h34 vbpc_h34 vbn_h34 vbnc_h34 cm1 cm1b cm2 cm2b ota_hold
xlba_h34 xhold_h34.ba xhold_h34.cmg vdda 0 cmfbswn
rpkb_h34p xhold_h34.tb_p vcm_h34 1e9
rpkb_h34n xhold_h34.tb_n vcm_h34 1e9
rpkb_h34g xhold_h34.bb vbn_h34 1e9
xla_h34p n_h34p xhold_h34.ta_p vdda 0 cmfbsw
xla_h34n n_h34n xhold_h34.ta_n vdda 0 cmfbsw

* injection
vz_h34p n_h34p o_h34p dc 0 ac 0
iz_h34p 0 o_h34p dc 0 ac 0
vz_h34n n_h34n o_h34n dc 0 ac 0
iz_h34n 0 o_h34n dc 0 ac 0

* DC level of cmg
esrv_h34 srv_h34 0 vol='v(vbn_h34)+(v(o_h34p)+v(o_h34n))/2-v(vcm_h34)'
lsrv_h34 srv_h34 xhold_h34.cmg 1meg

* network, p side
xc1_h34p g_h34p x_h34p cap4p
xsw2_h34p x_h34p vcmi_h34 vdda 0 swon
xsw3_h34p g_h34p m1_h34p vdda 0 swon
xc4_h34p m1_h34p m2_h34p cap1p
xsw5_h34p m2_h34p n_h34p vdda 0 swon
rpark5_h34p g_h34p vcmi_h34 10meg
rdcfb_h34p n_h34p g_h34p 1g
cw_h34pg g_h34p 0 30f
cw_h34px x_h34p 0 30f
cw_h34pn n_h34p 0 20f

* network, n side
xc1_h34n g_h34n x_h34n cap4p
xsw2_h34n x_h34n vcmi_h34 vdda 0 swon
xsw3_h34n g_h34n m1_h34n vdda 0 swon
xc4_h34n m1_h34n m2_h34n cap1p
xsw5_h34n m2_h34n n_h34n vdda 0 swon
rpark5_h34n g_h34n vcmi_h34 10meg
rdcfb_h34n n_h34n g_h34n 1g
cw_h34ng g_h34n 0 30f
cw_h34nx x_h34n 0 30f
cw_h34nn n_h34n 0 20f

.control
set num_threads=1
save o_h12p o_h12n n_h12p n_h12n i(vz_h12p) i(vz_h12n) o_h34p o_h34n n_h34p n_h34n i(vz_h34p) i(vz_h34n)

* operating point: every output common mode must sit at vcm
op
let cm_err = 0
let e_h12 = abs((v(o_h12p)+v(o_h12n))/2-0.55)
if e_h12 > cm_err
  let cm_err = e_h12
end
let e_h34 = abs((v(o_h34p)+v(o_h34n))/2-0.55)
if e_h34 > cm_err
  let cm_err = e_h34
end
let out_cm_err_mv = 1000*cm_err
echo "out_cm_err_mv = $&out_cm_err_mv"

* voltage injection, differential
alter vz_h12p acmag=1
alter vz_h12p acphase=0
alter vz_h12n acmag=1
alter vz_h12n acphase=180
alter iz_h12p acmag=0
alter iz_h12p acphase=0
alter iz_h12n acmag=0
alter iz_h12n acphase=0
alter vz_h34p acmag=1
alter vz_h34p acphase=0
alter vz_h34n acmag=1
alter vz_h34n acphase=180
alter iz_h34p acmag=0
alter iz_h34p acphase=0
alter iz_h34n acmag=0
alter iz_h34n acphase=0
ac dec 40 10k 1g
* current injection, differential
alter vz_h12p acmag=0
alter vz_h12p acphase=0
alter vz_h12n acmag=0
alter vz_h12n acphase=0
alter iz_h12p acmag=1
alter iz_h12p acphase=0
alter iz_h12n acmag=1
alter iz_h12n acphase=180
alter vz_h34p acmag=0
alter vz_h34p acphase=0
alter vz_h34n acmag=0
alter vz_h34n acphase=0
alter iz_h34p acmag=1
alter iz_h34p acphase=0
alter iz_h34n acmag=1
alter iz_h34n acphase=180
ac dec 40 10k 1g
* voltage injection, common mode
alter vz_h12p acmag=1
alter vz_h12p acphase=0
alter vz_h12n acmag=1
alter vz_h12n acphase=0
alter iz_h12p acmag=0
alter iz_h12p acphase=0
alter iz_h12n acmag=0
alter iz_h12n acphase=0
alter vz_h34p acmag=1
alter vz_h34p acphase=0
alter vz_h34n acmag=1
alter vz_h34n acphase=0
alter iz_h34p acmag=0
alter iz_h34p acphase=0
alter iz_h34n acmag=0
alter iz_h34n acphase=0
ac dec 40 10k 1g
* current injection, common mode
alter vz_h12p acmag=0
alter vz_h12p acphase=0
alter vz_h12n acmag=0
alter vz_h12n acphase=0
alter iz_h12p acmag=1
alter iz_h12p acphase=0
alter iz_h12n acmag=1
alter iz_h12n acphase=0
alter vz_h34p acmag=0
alter vz_h34p acphase=0
alter vz_h34n acmag=0
alter vz_h34n acphase=0
alter iz_h34p acmag=1
alter iz_h34p acphase=0
alter iz_h34n acmag=1
alter iz_h34n acphase=0
ac dec 40 10k 1g

* two-injection loop gain, T = (Tv Ti - 1)/(Tv + Ti + 2)
* The phase is unwrapped from 10 kHz, so it is folded into (-360, 0] before the margin is taken.
* Tv = -v(ota side)/v(network side). The current injected at the OTA side is 2 A in both modes,
* so the OTA's own current is the network current less 2.
let tv_dm_h12 = -(ac1.v(o_h12p)-ac1.v(o_h12n))/(ac1.v(n_h12p)-ac1.v(n_h12n))
let ix_dm_h12 = -(ac2.i(vz_h12p)-ac2.i(vz_h12n))
let ti_dm_h12 = -(ix_dm_h12-2)/ix_dm_h12
let t_dm_h12 = (tv_dm_h12*ti_dm_h12-1)/(tv_dm_h12+ti_dm_h12+2)
let tdb_dm_h12 = db(t_dm_h12)
let tph_dm_h12 = 180/pi*cph(t_dm_h12)
meas ac ugf_dm_h12 when tdb_dm_h12=0 fall=1
meas ac ph_dm_h12 find tph_dm_h12 at=ugf_dm_h12
let pm_dm_h12 = 180+ph_dm_h12-360*floor(ph_dm_h12/360)-360

let tv_cm_h12 = -(ac3.v(o_h12p)+ac3.v(o_h12n))/(ac3.v(n_h12p)+ac3.v(n_h12n))
let ix_cm_h12 = -(ac4.i(vz_h12p)+ac4.i(vz_h12n))
let ti_cm_h12 = -(ix_cm_h12-2)/ix_cm_h12
let t_cm_h12 = (tv_cm_h12*ti_cm_h12-1)/(tv_cm_h12+ti_cm_h12+2)
let tdb_cm_h12 = db(t_cm_h12)
let tph_cm_h12 = 180/pi*cph(t_cm_h12)
meas ac ugf_cm_h12 when tdb_cm_h12=0 fall=1
meas ac ph_cm_h12 find tph_cm_h12 at=ugf_cm_h12
let pm_cm_h12 = 180+ph_cm_h12-360*floor(ph_cm_h12/360)-360

let tv_dm_h34 = -(ac1.v(o_h34p)-ac1.v(o_h34n))/(ac1.v(n_h34p)-ac1.v(n_h34n))
let ix_dm_h34 = -(ac2.i(vz_h34p)-ac2.i(vz_h34n))
let ti_dm_h34 = -(ix_dm_h34-2)/ix_dm_h34
let t_dm_h34 = (tv_dm_h34*ti_dm_h34-1)/(tv_dm_h34+ti_dm_h34+2)
let tdb_dm_h34 = db(t_dm_h34)
let tph_dm_h34 = 180/pi*cph(t_dm_h34)
meas ac ugf_dm_h34 when tdb_dm_h34=0 fall=1
meas ac ph_dm_h34 find tph_dm_h34 at=ugf_dm_h34
let pm_dm_h34 = 180+ph_dm_h34-360*floor(ph_dm_h34/360)-360

let tv_cm_h34 = -(ac3.v(o_h34p)+ac3.v(o_h34n))/(ac3.v(n_h34p)+ac3.v(n_h34n))
let ix_cm_h34 = -(ac4.i(vz_h34p)+ac4.i(vz_h34n))
let ti_cm_h34 = -(ix_cm_h34-2)/ix_cm_h34
let t_cm_h34 = (tv_cm_h34*ti_cm_h34-1)/(tv_cm_h34+ti_cm_h34+2)
let tdb_cm_h34 = db(t_cm_h34)
let tph_cm_h34 = 180/pi*cph(t_cm_h34)
meas ac ugf_cm_h34 when tdb_cm_h34=0 fall=1
meas ac ph_cm_h34 find tph_cm_h34 at=ugf_cm_h34
let pm_cm_h34 = 180+ph_cm_h34-360*floor(ph_cm_h34/360)-360


* least margins; a missing crossing leaves its vector undefined and stops the deck
let dm_pm = pm_dm_h12
let dm_ugf = ugf_dm_h12
if pm_dm_h34 < dm_pm
  let dm_pm = pm_dm_h34
  let dm_ugf = ugf_dm_h34
end
let cm_pm = pm_cm_h12
let cm_ugf = ugf_cm_h12
if pm_cm_h34 < cm_pm
  let cm_pm = pm_cm_h34
  let cm_ugf = ugf_cm_h34
end
let ugf_mhz = dm_ugf/1e6
let cm_ugf_mhz = cm_ugf/1e6

* no figures unless every output common mode sat within 30 mV of vcm
if op1.cm_err < 0.03
  echo "pm_h12_deg = $&pm_dm_h12"
  echo "cm_pm_h12_deg = $&pm_cm_h12"
  echo "pm_h34_deg = $&pm_dm_h34"
  echo "cm_pm_h34_deg = $&pm_cm_h34"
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
