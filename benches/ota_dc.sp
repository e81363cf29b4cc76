OTA DC gain, transconductance and idle supply current

.param tclk=2.2727u
.param tdead=20n

* supplies, one per block so each current can be read
vddb vddb 0 {vdd}
vddm vddm 0 {vdd}
vddh vddh 0 {vdd}
vddd vddd 0 {vdd}

* references
ib vddb ibias 1u
vcmsrc vcmraw 0 0.55
rcm vcmraw vcm 1k
xbias vddb 0 ibias vbp vbpc vbn vbnc vbcmp vcmi bias_gen

* CMFB phases through the phase drivers
vin1 in1raw 0 pulse({vdd} 0 {tclk-tdead} 0.2n 0.2n {tclk+tdead} {2*tclk})
vin2 in2raw 0 pulse(0 {vdd} {tclk} 0.2n 0.2n {tclk-tdead} {2*tclk})
rin1 in1raw in1 1k
rin2 in2raw in2 1k
xdrv1 vddd 0 in1 cm1 cm1b phase_driver
xdrv2 vddd 0 in2 cm2 cm2b phase_driver

* output target, swept in .dc
vtarget target 0 0

* main OTA in a slow DC servo loop
* The servo moves the differential input until the output reaches the target. Its 1 s time
* constant keeps it out of the way of the OTA and the CMFB in the transient.
xmain vddm 0 mip min mop mon vcm vbp vbpc vbn vbnc cm1 cm1b cm2 cm2b ota_main
emerr merr 0 vol='10*(v(mop)-v(mon)-v(target))'
rmflt merr mvid 1meg
cmflt mvid 0 1u
emip mipr 0 vol='v(vcmi)+v(mvid)/2'
emin minr 0 vol='v(vcmi)-v(mvid)/2'
rmip mipr mip 10k
rmin minr min 10k
cmlp mop vcm 1p
cmln mon vcm 1p

* wire loads of xmain
cw_main_tail xmain.tail 0 3f
cw_main_foldp xmain.foldp 0 3f
cw_main_foldn xmain.foldn 0 3f
cw_main_topp xmain.topp 0 2f
cw_main_topn xmain.topn 0 2f
cw_main_gcp xmain.gcp 0 1f
cw_main_gcn xmain.gcn 0 1f
cw_main_fref xmain.fref 0 1f
cw_main_rs1 xmain.rs1 0 1f
cw_main_rs2 xmain.rs2 0 1f
cw_main_bmp xmain.bmp 0 1f
cw_main_bnp xmain.bnp 0 1f
cw_main_btp xmain.btp 0 1f
cw_main_bdp xmain.bdp 0 1f
cw_main_bmn xmain.bmn 0 1f
cw_main_bnn xmain.bnn 0 1f
cw_main_btn xmain.btn 0 1f
cw_main_bdn xmain.bdn 0 1f
cw_main_lma xmain.lma 0 1f
cw_main_lmb xmain.lmb 0 1f
cw_main_limit xmain.limit 0 2f
cw_main_lmid xmain.lmid 0 1f
cw_main_cmg xmain.cmg 0 4f
cw_main_ta_p xmain.ta_p 0 1f
cw_main_ta_n xmain.ta_n 0 1f
cw_main_ba xmain.ba 0 1f
cw_main_tb_p xmain.tb_p 0 1f
cw_main_tb_n xmain.tb_n 0 1f
cw_main_bb xmain.bb 0 1f

* hold OTA, same loop
xhold vddh 0 hip hin hop hon vcm vbp vbpc vbn vbnc cm1 cm1b cm2 cm2b ota_hold
eherr herr 0 vol='10*(v(hop)-v(hon)-v(target))'
rhflt herr hvid 1meg
chflt hvid 0 1u
ehip hipr 0 vol='v(vcmi)+v(hvid)/2'
ehin hinr 0 vol='v(vcmi)-v(hvid)/2'
rhip hipr hip 10k
rhin hinr hin 10k
chlp hop vcm 1p
chln hon vcm 1p

* main OTA copy with outputs held at vcm, for gm
xgm vddd 0 gip gin gop gon vcm vbp vbpc vbn vbnc cm1 cm1b cm2 cm2b ota_main
vgip gip vcmi dc 0 ac 0.5
vgin gin vcmi dc 0 ac -0.5
vgop gop vcm 0
vgon gon vcm 0

* wire loads of xgm
cw_gm_tail xgm.tail 0 3f
cw_gm_foldp xgm.foldp 0 3f
cw_gm_foldn xgm.foldn 0 3f
cw_gm_topp xgm.topp 0 2f
cw_gm_topn xgm.topn 0 2f
cw_gm_gcp xgm.gcp 0 1f
cw_gm_gcn xgm.gcn 0 1f
cw_gm_fref xgm.fref 0 1f
cw_gm_rs1 xgm.rs1 0 1f
cw_gm_rs2 xgm.rs2 0 1f
cw_gm_bmp xgm.bmp 0 1f
cw_gm_bnp xgm.bnp 0 1f
cw_gm_btp xgm.btp 0 1f
cw_gm_bdp xgm.bdp 0 1f
cw_gm_bmn xgm.bmn 0 1f
cw_gm_bnn xgm.bnn 0 1f
cw_gm_btn xgm.btn 0 1f
cw_gm_bdn xgm.bdn 0 1f
cw_gm_lma xgm.lma 0 1f
cw_gm_lmb xgm.lmb 0 1f
cw_gm_limit xgm.limit 0 2f
cw_gm_lmid xgm.lmid 0 1f
cw_gm_cmg xgm.cmg 0 4f
cw_gm_ta_p xgm.ta_p 0 1f
cw_gm_ta_n xgm.ta_n 0 1f
cw_gm_ba xgm.ba 0 1f
cw_gm_tb_p xgm.tb_p 0 1f
cw_gm_tb_n xgm.tb_n 0 1f
cw_gm_bb xgm.bb 0 1f

* DC operating point of the CMFB lines
* The SC-CMFB has no DC path to cmg, so a servo sets it through 1 Gohm. The gain of 100 keeps the
* junction leakage on cmg at 105 C from pulling the common mode off, and the servo is far too slow
* to matter against a refresh every period in the transient.
emsrv msrv 0 vol='v(vbn)+100*((v(mop)+v(mon))/2-v(vcm))'
rmsrv msrv xmain.cmg 1e9
ehsrv hsrv 0 vol='v(vbn)+100*((v(hop)+v(hon))/2-v(vcm))'
rhsrv hsrv xhold.cmg 1e9
egsrv gsrv 0 vol='v(vbn)'
rgsrv gsrv xgm.cmg 1e9

.control
set num_threads=1
save target mop mon mvid hop hon hvid vcm vcmi i(vddb) i(vddm) i(vddh) i(vgop) i(vgon)

* gain over the swing
* The sweep runs 20 mV past each end so the slope at +-0.5 V is not taken from a one-sided fit.
dc vtarget -0.52 0.52 0.01
let mvod = v(mop)-v(mon)
let hvod = v(hop)-v(hon)
let mgain = abs(deriv(mvod)/deriv(v(mvid)))
let hgain = abs(deriv(hvod)/deriv(v(hvid)))
let outside = abs(v(target)) gt 0.5001
let mgmin = vecmin(mgain+1e9*outside)
let hgmin = vecmin(hgain+1e9*outside)
let mspan = vecmax(mvod)-vecmin(mvod)
let hspan = vecmax(hvod)-vecmin(hvod)
let main_gain_db = 20*log10(mgmin)
let hold_gain_db = 20*log10(hgmin)

* transconductance
ac lin 1 1k 1k
let gmd = abs(i(vgop)-i(vgon))
let main_gm_us = 1e6*gmd

* idle current, averaged over the last two periods (one of each phase)
tran 5n 9.091u 4.545u
linearize i(vddm) i(vddh) i(vddb) mop mon
let main_supply_ua = -1e6*mean(i(vddm))
let hold_supply_ua = -1e6*mean(i(vddh))
let bias_supply_ua = -1e6*mean(i(vddb))
let mcm = mean(v(mop)+v(mon))/2

* The sweep must reach 0.98 V of differential output, otherwise the gain was not measured
* over the swing. Currents must be positive and the output common mode near vcm.
if (dc1.mspan > 0.98) and (dc1.hspan > 0.98) and (main_supply_ua > 0) and (hold_supply_ua > 0) and (bias_supply_ua > 0) and (abs(mcm - 0.55) < 0.03)
  echo "main_gain_db = $&dc1.main_gain_db"
  echo "hold_gain_db = $&dc1.hold_gain_db"
  echo "main_gm_us = $&ac1.main_gm_us"
  echo "main_supply_ua = $&main_supply_ua"
  echo "hold_supply_ua = $&hold_supply_ua"
  echo "bias_supply_ua = $&bias_supply_ua"
  echo "main_out_cm_v = $&mcm"
else
  echo "ota_dc: a measurement failed"
end
rusage time
.endc
.end
