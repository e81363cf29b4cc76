comparator trip point in clocked operation, right after a full-scale comparison of each sign
.include cells/comparator.sp

* The converter's benches run at reltol=1e-3; the latch near metastability needs 1e-4, or a sample
* can stop with a time step too small.
.option reltol=1e-4

.param period=2.2727u
.param cycle={4*period}
.param start=100n
.param edge=0.2n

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
* The converter's pattern: one period of track, one of latch, two of auto-zero. The sequencer's
* outputs all change on the clock edge, and the drivers make the dead time. Each run starts from an
* operating point in auto-zero and leaves it at the first track edge, at time start.
vaz azsrc 0 pulse({vdd} 0 {start} {edge} {edge} {2*period-edge} {cycle})
vtrk trksrc 0 pulse(0 {vdd} {start} {edge} {edge} {period-edge} {cycle})
vlat latsrc 0 pulse(0 {vdd} {start+period} {edge} {edge} {period-edge} {cycle})
raz azsrc azin 1k
rtrk trksrc trkin 1k
rlat latsrc latin 1k
xdaz vdrv 0 azin az azb phase_driver
xdtrk vdrv 0 trkin trk trkb phase_driver_late
xdlat vdrv 0 latin lat latb phase_driver

* step ceiling
* A PWL source with a corner every nanosecond holds the time step to 1 ns through the latch events
* alone. The control section writes its corners for each run.
vceiling ceiling 0 pwl(0 0 1 0)
rceiling ceiling 0 1meg

* main output stand-in
* The differential input is a PWL that the control section writes for each run: the full-scale
* residue through the first comparison, then the test input from the start of auto-zero.
vdiff dd 0 pwl(0 0 1 0)
einp srcp 0 vol='0.55 + v(dd) / 2'
einn srcn 0 vol='0.55 - v(dd) / 2'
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

let vdd_now = @vdd[dc]
let top = 0.9 * vdd_now
let bottom = 0.1 * vdd_now
let tperiod = 2.2727e-6
let tstart = 100e-9
let tlatch = tstart + tperiod
let tswitch = tstart + 2 * tperiod
let tlatch2 = tlatch + 4 * tperiod
let tvalid = tlatch + 300e-9
let tvalid2 = tlatch2 + 300e-9
let tread2 = tlatch2 + 600e-9
let tsearch = tread2 + 5e-9
let large = 0.5

* first step's ceiling
* The lat driver's dead time is 10 to 40 ns over corners, so the first step holds the step through
* 48 ns after each lat edge. The drivers do the same in every run, so later runs hold it only from
* 1 ns before lat rises to 10 ns after.
let count = 50
let corners = vector(4 * count)
let k = 0
while k < count
  let corners[2 * k] = tlatch - 2e-9 + k * 1e-9
  let corners[2 * k + 1] = k % 2
  let corners[2 * (k + count)] = tlatch2 - 2e-9 + k * 1e-9
  let corners[2 * (k + count) + 1] = k % 2
  let k = k + 1
end

* binary search after each sign
* Six steps over +-0.5 mV give 0.016 mV. Every step starts from a fresh operating point in
* auto-zero, compares +large or -large, auto-zeroes for two periods and then decides the test
* input. A trip point outside the range leaves one end of it untouched and is reported as 0.5 mV
* of that sign, a miss. After -large the search first tries both ends of the final interval found
* after +large, and searches the whole range again only if the trip point is not between them.
save v(q) v(lat)
let range = 0.5e-3
let steps = 6
let wave = vector(6)
let trips = vector(2)
let outside = 0
let bad = 0
let lead = -1
let history = 0
let sign = 1
let low = -range
let high = range
let step = 0
let check = 0
let test = 0
let above = 0
while history < 2
  let test = (low + high) / 2
  if check = 1
    let test = low
  end
  if check = 2
    let test = high
  end
  alter @vceiling[pwl] = corners
  let wave[0] = 0
  let wave[1] = sign * large
  let wave[2] = tswitch
  let wave[3] = sign * large
  let wave[4] = tswitch + 100e-9
  let wave[5] = test
  alter @vdiff[pwl] = wave
  tran 50n $&tsearch 0
  let qlarge = -10
  let qs = -10
  let qv = -10
  meas tran qlarge find v(q) at=$&tvalid
  meas tran qv find v(q) at=$&tvalid2
  meas tran qs find v(q) at=$&tread2
  if (sign > 0 & qlarge < top) | (sign < 0 & (qlarge > bottom | qlarge < -1))
    let bad = bad + 1
    echo "full-scale comparison of sign $&sign decided q = $&qlarge"
  end
  let above = 0
  if qs > top & qv > top
    let above = 1
  else
    if qs < bottom & qv < bottom & qs > -1 & qv > -1
      let above = 0
    else
      let bad = bad + 1
      echo "invalid q after sign $&sign at $&test V: $&qv $&qs"
    end
  end
  if lead < 0
    let tlatrise = -1
    meas tran tlatrise when v(lat)=$&vdd_now/2 rise=1 from=$&tlatch
    if tlatrise < tlatch
      echo "lat edge not found"
      quit 1
    end
    let lead = tlatrise - tlatch
    let count = 12
    let corners = vector(4 * count)
    let k = 0
    while k < count
      let corners[2 * k] = tlatch + lead - 1e-9 + k * 1e-9
      let corners[2 * k + 1] = k % 2
      let corners[2 * (k + count)] = tlatch2 + lead - 1e-9 + k * 1e-9
      let corners[2 * (k + count) + 1] = k % 2
      let k = k + 1
    end
  end
  destroy all

  * next test
  let done = 0
  if check = 0
    if above = 1
      let high = test
    else
      let low = test
    end
    let step = step + 1
    if step = steps
      let done = 1
    end
  else
    if (check = 1 & above = 0) | (check = 2 & above = 1)
      let check = check + 1
      if check = 3
        let done = 1
      end
    else
      let check = 0
      let low = -range
      let high = range
    end
  end
  if done = 1
    let trips[history] = (low + high) / 2
    if low = -range
      let trips[history] = -range
      let outside = outside + 1
      echo "trip point below -0.5 mV after sign $&sign"
    end
    if high = range
      let trips[history] = range
      let outside = outside + 1
      echo "trip point above +0.5 mV after sign $&sign"
    end
    let history = history + 1
    let sign = -1
    let step = 0
    let check = 0
    if outside = 0
      let check = 1
    else
      let low = -range
      let high = range
    end
  end
end
let trip = (trips[0] + trips[1]) / 2

* decision time, supply current and kickback at 1 mV overdrive
* From auto-zero the first comparison sees 1 mV below the mean trip point. The input then steps to
* 1 mV above it in the middle of the second auto-zero, and the second decision is timed.
let tsample = tstart + 2 * tperiod
let thold = tsample + 55e-9
let tcycle = tsample + 2 * tperiod
let tend = tsample + 4 * tperiod
let tstop = tend + 60e-9
let tflip = tstart + 2.5 * tperiod
let wave[1] = trip - 1e-3
let wave[2] = tflip
let wave[3] = trip - 1e-3
let wave[4] = tflip + 0.2e-9
let wave[5] = trip + 1e-3
alter @vdiff[pwl] = wave
alter @vceiling[pwl] = corners
save v(q) v(lat) i(vdd) v(inp) v(srcp)
tran 50n $&tstop 0
let qfirst = 10
let qheld = 10
let tlatrise = -1
let tdec = -1
let qfinal = -1
let qlast = -1
let iavg = 1
let kickpeak = -1
meas tran qfirst find v(q) at=$&tsample
meas tran qheld find v(q) at=$&thold
meas tran tlatrise when v(lat)=$&vdd_now/2 rise=1 from=$&tlatch2
meas tran tdec when v(q)=$&top rise=1 from=$&tlatch2
meas tran qfinal find v(q) at=$&tend
let tlast = tend + 55e-9
meas tran qlast find v(q) at=$&tlast
meas tran iavg avg i(vdd) from=$&tsample to=$&tend

* The window opens 200 ns after trk rises. The charge sharing right at trk on scales with the input
* and settles through the 20 kOhm source long before the output is used.
let kick = abs(v(inp) - v(srcp))
let kickstart = tcycle + 200e-9
meas tran kickpeak max kick from=$&kickstart to=$&tend

if bad = 0 & qfirst < bottom & qfirst > -1 & qheld < bottom & qheld > -1 & tlatrise > 0 & tdec > 0 & qfinal > top & qlast > top & iavg < 0 & kickpeak >= 0
  let trip_after_positive_mv = trips[0] * 1e3
  let trip_after_negative_mv = trips[1] * 1e3
  let trip_mv = trip * 1e3
  let memory_mv = abs(trips[0] - trips[1]) / 2 * 1e3
  let offset_mv = abs(trips[0]) * 1e3
  if abs(trips[1]) > abs(trips[0])
    let offset_mv = abs(trips[1]) * 1e3
  end
  let decision_ns = (tdec - tlatrise) * 1e9
  let supply_ua = -iavg * 1e6
  let kickback_mv = kickpeak * 1e3
  echo "trip_after_positive_mv = $&trip_after_positive_mv"
  echo "trip_after_negative_mv = $&trip_after_negative_mv"
  echo "trip_mv = $&trip_mv"
  echo "outside_range = $&outside"
  echo "memory_mv = $&memory_mv"
  echo "gain_db = $gain_text"
  echo "decision_ns = $&decision_ns"
  echo "supply_ua = $&supply_ua"
  echo "kickback_mv = $&kickback_mv"
  echo "offset_mv = $&offset_mv"
  rusage time totalcputime
else
  echo "comparator bench failed: bad=$&bad qfirst=$&qfirst qheld=$&qheld tdec=$&tdec qfinal=$&qfinal qlast=$&qlast"
  quit 1
end
.endc
.end
