Phase drivers with eight tgates each, dead time, turn-off, skew and supply current

* supplies, each driver on its own ammeter
vsupply vdda 0 {vdd}
vfast vdda vdda_fast 0
vlate vdda vdda_late 0
vcm cm_source 0 0.55
rcm cm_source cm 1k

* sequencer edge at 110 kHz, one bridge output resistance a driver
vseq seq 0 pulse(0 {dvdd} 1u 0.2n 0.2n 4.5452u 9.0909u)
rseq seq in 500
rseq_late seq late_in 500

* drivers under test
xfast vdda_fast 0 in ph phb phase_driver
xlate vdda_late 0 late_in late_ph late_phb phase_driver_late

* load: eight tgates and 20 fF of wire on every output
xfast_load1 cm cm ph phb vdda 0 tgate
xfast_load2 cm cm ph phb vdda 0 tgate
xfast_load3 cm cm ph phb vdda 0 tgate
xfast_load4 cm cm ph phb vdda 0 tgate
xfast_load5 cm cm ph phb vdda 0 tgate
xfast_load6 cm cm ph phb vdda 0 tgate
xfast_load7 cm cm ph phb vdda 0 tgate
xfast_load8 cm cm ph phb vdda 0 tgate
cwire_ph ph 0 20f
cwire_phb phb 0 20f

xlate_load1 cm cm late_ph late_phb vdda 0 tgate
xlate_load2 cm cm late_ph late_phb vdda 0 tgate
xlate_load3 cm cm late_ph late_phb vdda 0 tgate
xlate_load4 cm cm late_ph late_phb vdda 0 tgate
xlate_load5 cm cm late_ph late_phb vdda 0 tgate
xlate_load6 cm cm late_ph late_phb vdda 0 tgate
xlate_load7 cm cm late_ph late_phb vdda 0 tgate
xlate_load8 cm cm late_ph late_phb vdda 0 tgate
cwire_late_ph late_ph 0 20f
cwire_late_phb late_phb 0 20f

.control
set num_threads=1
save vdda in late_in ph phb late_ph late_phb vfast#branch vlate#branch
tran 1n 9.7u

* crossings at mid-supply
let mid = v(vdda)[0]/2
meas tran in_rise when v(in)=mid rise=1
meas tran in_fall when v(in)=mid fall=1
meas tran late_in_rise when v(late_in)=mid rise=1
meas tran late_in_fall when v(late_in)=mid fall=1
meas tran ph_rise when v(ph)=mid rise=1
meas tran ph_fall when v(ph)=mid fall=1
meas tran phb_fall when v(phb)=mid fall=1
meas tran phb_rise when v(phb)=mid rise=1
meas tran late_ph_rise when v(late_ph)=mid rise=1
meas tran late_ph_fall when v(late_ph)=mid fall=1
meas tran late_phb_fall when v(late_phb)=mid fall=1
meas tran late_phb_rise when v(late_phb)=mid rise=1

* one whole 110 kHz period, both edges included
meas tran fast_current avg vfast#branch from=0.5u to=9.5909u
meas tran late_current avg vlate#branch from=0.5u to=9.5909u

* a failed measure leaves its vector undefined, so these lines error out and print no figure
let dead = (ph_rise - in_rise)*1e9
let off = (ph_fall - in_fall)*1e9
let late_dead = (late_ph_rise - late_in_rise)*1e9
let late_off = (late_ph_fall - late_in_fall)*1e9
let fast_skew = max(abs(ph_rise - phb_fall), abs(ph_fall - phb_rise))
let late_skew = max(abs(late_ph_rise - late_phb_fall), abs(late_ph_fall - late_phb_rise))
let skew = max(fast_skew, late_skew)*1e9
let supply = max(abs(fast_current), abs(late_current))*1e6

echo "dead_ns = $&dead"
echo "off_ns = $&off"
echo "late_dead_ns = $&late_dead"
echo "late_off_ns = $&late_off"
echo "skew_ns = $&skew"
echo "supply_ua = $&supply"
rusage time elapsed
.endc

.end
