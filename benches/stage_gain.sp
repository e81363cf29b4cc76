* DC gain of the residue stage's main OTA and of the hold OTA, each in a slow servo loop.
* The conversion bench's post script runs this with the run's own header and netlist, and writes
* the xstage instance line (every switch of the stage off) ahead of it.

* supply and references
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

* main OTA of the drawn stage
* Every switch is off, so the summing nodes have no DC path but the servo's 1 Gohm resistors. The
* servo sets the input until the output reaches the target, and a second one holds the CMFB line.
emerr merr 0 vol='10*(v(outp)-v(outn)-v(target))'
rmflt merr mvid 1meg
cmflt mvid 0 1u
emip mipr 0 vol='v(vcmi)+v(mvid)/2'
emin minr 0 vol='v(vcmi)-v(mvid)/2'
rmip mipr xstage.gp 1e9
rmin minr xstage.gn 1e9
emsrv msrv 0 vol='v(vbn)+100*((v(outp)+v(outn))/2-v(vcm))'
rmsrv msrv xstage.xota_cmg 1e9

* hold OTA, same loop
xhold vdda 0 hip hin hop hon vcm vbp vbpc vbn vbnc off on off on ota_hold
eherr herr 0 vol='10*(v(hop)-v(hon)-v(target))'
rhflt herr hvid 1meg
chflt hvid 0 1u
ehip hipr 0 vol='v(vcmi)+v(hvid)/2'
ehin hinr 0 vol='v(vcmi)-v(hvid)/2'
rhip hipr hip 10k
rhin hinr hin 10k
ehsrv hsrv 0 vol='v(vbn)+100*((v(hop)+v(hon))/2-v(vcm))'
rhsrv hsrv xhold.cmg 1e9

.control
set num_threads=1
save target outp outn mvid hop hon hvid xstage.gp xstage.gn hip hin

* The sweep covers the residues of a DC conversion (+-0.5 V) and 20 mV past each end.
dc vtarget -0.52 0.52 0.02
let mvod = v(outp)-v(outn)
let hvod = v(hop)-v(hon)
let mgain = abs(deriv(mvod)/deriv(v(xstage.gp)-v(xstage.gn)))
let hgain = abs(deriv(hvod)/deriv(v(hip)-v(hin)))
let outside = abs(v(target)) gt 0.5001
let mspan = vecmax(mvod)-vecmin(mvod)
let hspan = vecmax(hvod)-vecmin(hvod)
let main_gain_db = 20*log10(vecmin(mgain+1e9*outside))
let hold_gain_db = 20*log10(vecmin(hgain+1e9*outside))
let mdiff = v(xstage.gp)-v(xstage.gn)
meas dc mzero find mdiff when v(target)=0
let hdiff = v(hip)-v(hin)
meas dc hzero find hdiff when v(target)=0
let main_offset_mv = 1e3*mzero
let hold_offset_mv = 1e3*hzero

if (mspan > 0.98) and (hspan > 0.98)
  echo "main_gain_db = $&main_gain_db"
  echo "hold_gain_db = $&hold_gain_db"
  echo "main_offset_mv = $&main_offset_mv"
  echo "hold_offset_mv = $&hold_offset_mv"
else
  echo "stage_gain: the outputs did not span the sweep"
end
.endc
.end
