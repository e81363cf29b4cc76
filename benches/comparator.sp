comparator offset after auto-zero, binary search of the trip point
.include cells/comparator.sp

* The converter's benches run at reltol=1e-3; the latch near metastability needs 1e-4, or a sample
* can stop with a time step too small.
.option reltol=1e-4

.param period=2.273u
.param cycle={4*period}
.param edge=0.2n
.param dead=20n
.param turnoff=1n

* supplies and references
vdd vdda 0 {vdd}
vdrv vdrv 0 {vdd}
vref vcmsrc 0 0.55
rref vcmsrc vcm 1k
* Without decoupling the vcm node is stiff and the latch edge once stopped a run with timestep too small.
cref vcm 0 2p
ibias vdrv vbcmp 0.5u
xbias vbcmp vbcmp 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* phases
* az starts high so that the operating point holds the preamp in its own loop.
vaz azin 0 pulse({vdd} 0 {2*period+turnoff} {edge} {edge} {2*period+dead-turnoff} {cycle})
vtrk trkin 0 pulse(0 {vdd} {2*period+dead} {edge} {edge} {period-dead+turnoff} {cycle})
vlat latin 0 pulse(0 {vdd} {3*period+dead} {edge} {edge} {period-dead+turnoff} {cycle})
xdaz vdrv 0 azin az azb phase_driver
xdtrk vdrv 0 trkin trk trkb phase_driver
xdlat vdrv 0 latin lat latb phase_driver

* main output stand-in
* The step source adds 2 mV differential from the second cycle on, so the decision-time run sees
* 1 mV below and then 1 mV above the trip point.
vdiffp dp 0 0
vstep dstep 0 pulse(0 1m {cycle+period} {edge} {edge} 1 2)
einp srcp 0 vol='0.55 + v(dp) + v(dstep)'
einn srcn 0 vol='0.55 - v(dp) - v(dstep)'
rinp srcp inp 20k
rinn srcn inn 20k
cinp inp 0 1p
cinn inn 0 1p

xcomp vdda 0 inp inn vcm vbcmp az azb trk trkb lat latb q comparator
cq q 0 5f

* preamp gain at its auto-zero point
vgain vgain 0 {vdd}
xgain vgain 0 gainp gainn gainop gainon vcm vbcmp preamp
vgainp gainp gainon dc 0 ac 0.5
vgainn gainn gainop dc 0 ac -0.5
cgainp gainop 0 80f
cgainn gainon 0 80f

.control
set num_threads=1

* preamp gain
save v(gainp) v(gainn) v(gainop) v(gainon)
op
ac dec 5 10 10k
let gain = (v(gainop) - v(gainon)) / (v(gainp) - v(gainn))
let gain_db = real(db(gain)[0])
if gain_db < 1
  echo "preamp gain measure failed"
  quit 1
end
set gain_text = "$&gain_db"

destroy all
save v(q) v(lat) i(vdd)

* binary search over +-1 mV, 7 steps of one full cycle each, to 0.016 mV. A trip point outside the
* range reads as 1 mV, which fails the 0.4 mV row, so the short range can only err toward a miss.
* Every tran starts from a fresh operating point in auto-zero, so no decision carries into the next.
* A 1 ns step limit keeps ngspice from stalling when the latch sits near metastability.
let vdd_now = @vdd[dc]
let top = 0.9 * vdd_now
let bottom = 0.1 * vdd_now
let tperiod = 2.273e-6
let tsample = 4 * tperiod
let tvalid = 3 * tperiod + 20e-9 + 300e-9
let thold = tsample + 55e-9
let tstop = thold + 5e-9
let low = -1e-3
let high = 1e-3
let bad = 0
let step = 0
while step < 7
  let middle = (low + high) / 2
  let half = middle / 2
  alter vdiffp dc = $&half
  tran 2n $&tstop 0 1n
  let qs = -10
  let qv = -10
  let qh = -10
  meas tran qv find v(q) at=$&tvalid
  meas tran qs find v(q) at=$&tsample
  meas tran qh find v(q) at=$&thold
  if qs > top & qv > top & qh > top
    let high = middle
  else
    if qs < bottom & qv < bottom & qh < bottom & qs > -1 & qv > -1 & qh > -1
      let low = middle
    else
      let bad = bad + 1
      echo "invalid q at step $&step: $&qv $&qs $&qh"
    end
  end
  destroy all
  let step = step + 1
end
let trip = (low + high) / 2

* decision time, supply current and kickback at 1 mV overdrive
save v(q) v(lat) i(vdd) v(inp) v(srcp)
let half = (trip - 1e-3) / 2
alter vdiffp dc = $&half
let tstop2 = tsample + tstop
tran 2n $&tstop2 0 1n
let tlat = tsample + 3 * tperiod
let tend = tsample + tsample
let tdec = -1
let qfinal = -1
let iavg = 1
let kickpeak = -1
meas tran tlatrise when v(lat)=$&vdd_now/2 rise=1 from=$&tlat
meas tran tdec when v(q)=$&top rise=1 from=$&tlat
meas tran qfinal find v(q) at=$&tend
meas tran iavg avg i(vdd) from=$&tsample to=$&tend

* The window opens 200 ns after trk rises. The charge sharing right at trk on scales with the input
* and settles through the 20 kOhm source long before the output is used.
let kick = abs(v(inp) - v(srcp))
let kickstart = tsample + 2 * tperiod + 220e-9
meas tran kickpeak max kick from=$&kickstart to=$&tend

if bad = 0 & tdec > 0 & qfinal > top & iavg < 0 & kickpeak >= 0
  let offset_mv = abs(trip) * 1e3
  let decision_ns = (tdec - tlatrise) * 1e9
  let supply_ua = -iavg * 1e6
  let trip_mv = trip * 1e3
  let kickback_mv = kickpeak * 1e3
  echo "trip_mv = $&trip_mv"
  echo "gain_db = $gain_text"
  echo "decision_ns = $&decision_ns"
  echo "supply_ua = $&supply_ua"
  echo "kickback_mv = $&kickback_mv"
  echo "offset_mv = $&offset_mv"
  rusage time totalcputime
else
  echo "comparator bench failed: bad=$&bad tdec=$&tdec qfinal=$&qfinal"
  quit 1
end
.endc
.end
