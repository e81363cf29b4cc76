Model bench: input-referred noise of the main OTA, the hold OTA and the preamplifier
* benches/model_bench.py writes the header and the netlist ahead of this body and integrates the
* spectra that it writes.

* supplies and references
vdda vdda 0 {vdd}
ib vdda ibias 1u
vcmsrc vcmraw 0 0.55
rcm vcmraw vcm 1k
voff off 0 0
von on 0 {vdd}
xbias vdda 0 ibias vbp vbpc vbn vbnc vbcmp vcmi bias_gen

* OTAs on their schematics in slow DC servo loops
* The servo holds the differential output at zero with a 100 s time constant, so the loop is open
* above a few hundred hertz. Each input is driven straight from its servo source, with no series
* resistor whose noise would be counted, and the p side carries the noise input source.
xmain vdda 0 mip min mop mon vcm vbp vbpc vbn vbnc on off off on ota_main
emerr merr 0 vol='10*(v(mop)-v(mon))'
rmflt merr mvid 100meg
cmflt mvid 0 1u
emip mipr 0 vol='v(vcmi)+v(mvid)/2'
emin min 0 vol='v(vcmi)-v(mvid)/2'
vmnoise mipr mip dc 0 ac 1
cmlp mop vcm 1p
cmln mon vcm 1p
emsrv msrv 0 vol='v(vbn)+100*((v(mop)+v(mon))/2-v(vcm))'
rmsrv msrv xmain.cmg 1e9

xhold vdda 0 hip hin hop hon vcm vbp vbpc vbn vbnc on off off on ota_hold
eherr herr 0 vol='10*(v(hop)-v(hon))'
rhflt herr hvid 100meg
chflt hvid 0 1u
ehip hipr 0 vol='v(vcmi)+v(hvid)/2'
ehin hin 0 vol='v(vcmi)-v(hvid)/2'
vhnoise hipr hip dc 0 ac 1
chlp hop vcm 1p
chln hon vcm 1p
ehsrv hsrv 0 vol='v(vbn)+100*((v(hop)+v(hon))/2-v(vcm))'
rhsrv hsrv xhold.cmg 1e9

* preamplifier at its auto-zero point
* Each output is fed back to the opposite input through 1 Gohm, as the auto-zero switches do, and
* 1 F holds the input at AC, so the preamplifier runs open loop above a hertz. 0.4 pF a side stands
* for its common-mode compensation.
xpre vdda 0 pip pin pop pon vcm vbcmp preamp
rpfp pon pipf 1e9
cpfp pipf 0 1
rpfn pop pin 1e9
cpfn pin 0 1
vpnoise pipf pip dc 0 ac 1
cpop pop 0 0.4p
cpon pon 0 0.4p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Each noise run makes a spectrum plot and a totals plot, so the spectra are plots 1, 3 and 5.
noise v(mop,mon) vmnoise dec 20 1k 1g
setplot noise1
wrdata main_noise.txt inoise_spectrum onoise_spectrum
noise v(hop,hon) vhnoise dec 20 1k 1g
setplot noise3
wrdata hold_noise.txt inoise_spectrum onoise_spectrum
noise v(pop,pon) vpnoise dec 20 1k 1g
setplot noise5
wrdata preamp_noise.txt inoise_spectrum onoise_spectrum
echo "noise_done = 1"
rusage time
.endc
.end
