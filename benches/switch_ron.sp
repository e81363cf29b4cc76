On-resistance of tgate over the residue swing and of nswitch near vcmi

vsupply vdda 0 {vdd}

* both switches held on through a phase driver
vseq seq 0 {dvdd}
rseq seq in 500
xdriver vdda 0 in ph phb phase_driver

* 1 mV across each switch
vnode node 0 0.55
vprobe node_probe node 1m
xtgate node node_probe ph phb vdda 0 tgate
cwire_ph ph 0 20f
cwire_phb phb 0 20f

vsum sum 0 0.3
vsum_probe sum_probe sum 1m
xnswitch sum sum_probe ph 0 nswitch

.control
set num_threads=1
save vprobe#branch vsum_probe#branch

dc vnode 0.30 0.80 0.005
let tgate_ron = 1m/abs(vprobe#branch)
meas dc tgate_worst max tgate_ron
let ron_max = tgate_worst/1k
echo "ron_max_kohm = $&ron_max"

dc vsum 0.25 0.35 0.005
let nswitch_ron = 1m/abs(vsum_probe#branch)
meas dc nswitch_worst max nswitch_ron
let ron_vcmi = nswitch_worst/1k
echo "ron_vcmi_kohm = $&ron_vcmi"
rusage time elapsed
.endc

.end
