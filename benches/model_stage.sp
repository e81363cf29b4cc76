Model bench: OTA gain, offset and step settling in their feedback networks
* benches/model_bench.py writes the header, the netlist and the instance lines of the stage (every
* phase held as in S2 with b = +1) and of the hold network (as in S3) ahead of this body.

.param step_main=0.2
.param step_hold=0.8
.param tstep=100n

* supplies and references
vdda vdda 0 {vdd}
ib vdda ibias 1u
vcmsrc vcmraw 0 0.55
rcm vcmraw vcm 1k
vrefp vrefp 0 0.80
vrefn vrefn 0 0.30
vinp vinp 0 0.55
vinn vinn 0 0.55
voff off 0 0
von on 0 {vdd}
xbias vdda 0 ibias vbp vbpc vbn vbnc vbcmp vcmi bias_gen
vtarget target 0 0

* hold_x of the main network
* In S2 C1's bottom plate is on the crossed hold output. Here that node is a bench source, which
* makes the main OTA's step.
vhxp hxp 0 pwl(0 0.55 {tstep} 0.55 {tstep+1n} {0.55+step_main/2})
vhxn hxn 0 pwl(0 0.55 {tstep} 0.55 {tstep+1n} {0.55-step_main/2})

* main OTA of the drawn stage in S2
* x and g float on capacitors in S2, so each gets 1 Gohm: x to vcmi, and the servo to g. The
* servo moves g until the output reaches the target, with a 100 s time constant that holds it
* through the transient. A second servo holds the CMFB line, whose bank A stays on the outputs.
emerr merr 0 vol='10*(v(outp)-v(outn)-v(target))'
rmflt merr mvid 100meg
cmflt mvid 0 1u
emip mipr 0 vol='v(vcmi)+v(mvid)/2'
emin minr 0 vol='v(vcmi)-v(mvid)/2'
rmip mipr xstage.gp 1e9
rmin minr xstage.gn 1e9
rxp xstage.xnet_x_p vcmi 1e9
rxn xstage.xnet_x_n vcmi 1e9
emsrv msrv 0 vol='v(vbn)+100*((v(outp)+v(outn))/2-v(vcm))'
rmsrv msrv xstage.xota_cmg 1e9

* loads of the main outputs in S2: C_hp (four units, top plate on vcmi) and the comparator in
* auto-zero with its input switches open
xchp1 outp vcmi cap_cmim w=12.8u l=12.8u
xchp2 outp vcmi cap_cmim w=12.8u l=12.8u
xchp3 outp vcmi cap_cmim w=12.8u l=12.8u
xchp4 outp vcmi cap_cmim w=12.8u l=12.8u
xchn1 outn vcmi cap_cmim w=12.8u l=12.8u
xchn2 outn vcmi cap_cmim w=12.8u l=12.8u
xchn3 outn vcmi cap_cmim w=12.8u l=12.8u
xchn4 outn vcmi cap_cmim w=12.8u l=12.8u
xcomp vdda 0 outp outn vcm vbcmp on off off on off on q comparator

* hold OTA with the hold network in S3
* C_hp is flipped around the OTA and C_he hangs from gh to xh on vcmi. The step comes from a
* 0.25 pF unit from a bench source to each gh, which lowers the feedback factor by about 5%. The
* network's own out nodes sit on vcm, and 1 pF a side stands for the bottom plates that the hold
* outputs drive in S1 and S2.
xhold vdda 0 ghp ghn hop hon vcm vbp vbpc vbn vbnc on off off on ota_hold
eherr herr 0 vol='10*(v(hop)-v(hon)-v(target))'
rhflt herr hvid 100meg
chflt hvid 0 1u
ehip hipr 0 vol='v(vcmi)+v(hvid)/2'
ehin hinr 0 vol='v(vcmi)-v(hvid)/2'
rhip hipr ghp 1e9
rhin hinr ghn 1e9
ehsrv hsrv 0 vol='v(vbn)+100*((v(hop)+v(hon))/2-v(vcm))'
rhsrv hsrv xhold.cmg 1e9
vhop hnetp 0 0.55
vhon hnetn 0 0.55
vhsp hsp 0 pwl(0 0.55 {tstep} 0.55 {tstep+1n} {0.55+step_hold/2})
vhsn hsn 0 pwl(0 0.55 {tstep} 0.55 {tstep+1n} {0.55-step_hold/2})
xcsp hsp ghp cap_cmim w=12.8u l=12.8u
xcsn hsn ghn cap_cmim w=12.8u l=12.8u
xlhp1 hop vcm cap_cmim w=12.8u l=12.8u
xlhp2 hop vcm cap_cmim w=12.8u l=12.8u
xlhp3 hop vcm cap_cmim w=12.8u l=12.8u
xlhp4 hop vcm cap_cmim w=12.8u l=12.8u
xlhn1 hon vcm cap_cmim w=12.8u l=12.8u
xlhn2 hon vcm cap_cmim w=12.8u l=12.8u
xlhn3 hon vcm cap_cmim w=12.8u l=12.8u
xlhn4 hon vcm cap_cmim w=12.8u l=12.8u

.option rshunt=1e12

.control
set num_threads=1
save target outp outn mvid hop hon hvid xstage.gp xstage.gn ghp ghn

* gain over the residue range and offset
* The sweep covers +-0.5 V and 20 mV past each end, and the gain is the least slope inside.
dc vtarget -0.52 0.52 0.02
let mvod = v(outp)-v(outn)
let hvod = v(hop)-v(hon)
let mgain = abs(deriv(mvod)/deriv(v(xstage.gp)-v(xstage.gn)))
let hgain = abs(deriv(hvod)/deriv(v(ghp)-v(ghn)))
let outside = abs(v(target)) gt 0.5001
let mspan = vecmax(mvod)-vecmin(mvod)
let hspan = vecmax(hvod)-vecmin(hvod)
let main_gain_db = 20*log10(vecmin(mgain+1e9*outside))
let hold_gain_db = 20*log10(vecmin(hgain+1e9*outside))
let mzero = 1
let hzero = 1
let mdiff = v(xstage.gp)-v(xstage.gn)
meas dc mzero find mdiff when v(target)=0
let hdiff = v(ghp)-v(ghn)
meas dc hzero find hdiff when v(target)=0
let main_offset_mv = 1e3*mzero
let hold_offset_mv = 1e3*hzero
if (mspan < 0.98) or (hspan < 0.98) or (abs(mzero) > 0.1) or (abs(hzero) > 0.1)
  echo "model_stage: the DC sweep failed (spans $&mspan $&hspan, zeros $&mzero $&hzero)"
  quit 1
end
echo "main_gain_db = $&main_gain_db"
echo "hold_gain_db = $&hold_gain_db"
echo "main_offset_mv = $&main_offset_mv"
echo "hold_offset_mv = $&hold_offset_mv"

* step settling
* The time constant is taken from the tail, between 90% and 99% of the step, so a slew at the
* start does not enter it. Each step must come out within 30% of its charge ratio.
tran 0.2n 2.4u 0 0.5n
let mout = v(outp)-v(outn)
let hout = v(hop)-v(hon)
let tend = 100n + 2.25u
meas tran m0 find mout at=90n
meas tran m1 find mout at=2.35u
meas tran h0 find hout at=90n
meas tran h1 find hout at=2.35u
let mlevel90 = m0 + 0.9*(m1-m0)
let mlevel99 = m0 + 0.99*(m1-m0)
let hlevel90 = h0 + 0.9*(h1-h0)
let hlevel99 = h0 + 0.99*(h1-h0)
let mt90 = -1
let mt99 = -1
let ht90 = -1
let ht99 = -1
if m1 > m0
  meas tran mt90 when mout=$&mlevel90 rise=1 from=100n
  meas tran mt99 when mout=$&mlevel99 rise=1 from=100n
else
  meas tran mt90 when mout=$&mlevel90 fall=1 from=100n
  meas tran mt99 when mout=$&mlevel99 fall=1 from=100n
end
if h1 > h0
  meas tran ht90 when hout=$&hlevel90 rise=1 from=100n
  meas tran ht99 when hout=$&hlevel99 rise=1 from=100n
else
  meas tran ht90 when hout=$&hlevel90 fall=1 from=100n
  meas tran ht99 when hout=$&hlevel99 fall=1 from=100n
end
let mratio = abs(m1-m0)/0.2
let hratio = abs(h1-h0)/0.2
if (mt90 < 100n) or (mt99 <= mt90) or (ht90 < 100n) or (ht99 <= ht90) or (abs(mratio-1) > 0.3) or (abs(hratio-1) > 0.3)
  echo "model_stage: the step measure failed (main $&mt90 $&mt99 $&mratio, hold $&ht90 $&ht99 $&hratio)"
  quit 1
end
let main_tau_ns = 1e9*(mt99-mt90)/ln(10)
let hold_tau_ns = 1e9*(ht99-ht90)/ln(10)
let main_t99_ns = 1e9*(mt99-100n)
let hold_t99_ns = 1e9*(ht99-100n)
echo "main_tau_ns = $&main_tau_ns"
echo "hold_tau_ns = $&hold_tau_ns"
echo "main_t99_ns = $&main_t99_ns"
echo "hold_t99_ns = $&hold_t99_ns"
echo "main_step_ratio = $&mratio"
echo "hold_step_ratio = $&hratio"
rusage time
.endc
.end
