residue
* One recharging cycle from +-0.45 V on the residue stage, hold amplifier and drivers, with the
* comparator as the stage's load and C2 trimmed 1% above C1. After four periods of warm-up, four
* chains each sample an input and run one bit cycle with a forced decision: +0.45 V with b = +1 and
* -0.45 V with b = -1 under test, then 0 V with b = +1 and with b = -1, which give the stage's own
* reference step. Reset restarts each chain at P1. benches/residue_post.py takes the figures from
* residue.txt.
.include cells/residue_stage.sp
.include benches/fixture.sp

* the stage's neighbours, simulated from their schematics
.include cells/bias_gen.sp
.include cells/ota_hold.sp
.include cells/hold_network.sp
.include cells/comparator.sp
.include cells/preamp.sp
.include cells/latch.sp
.include cells/control.sp
.include cells/phase_driver.sp
.include cells/phase_driver_late.sp
.include cells/tgate.sp
.include cells/nswitch.sp

* supplies and the 1 uA bench current. The run starts with no operating point (uic), since the
* switched-capacitor nodes have none, so the quiet nodes start at their nominal levels to cut the
* slow common-mode settling of the OTA inputs, which only charge sharing corrects.
Vdda vdda 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias vdda ibias 1u

.ic v(vcmi)=0.306 v(xstage.gp)=0.306 v(xstage.gn)=0.306 v(ghp)=0.306 v(ghn)=0.306
.ic v(xstage.xnet.x_p)=0.306 v(xstage.xnet.x_n)=0.306 v(xhnet.xh_p)=0.306 v(xhnet.xh_n)=0.306
.ic v(outp)=0.55 v(outn)=0.55

* charge tolerance
* The floor of the charge that the step control weighs is raised from 1e-14 to 1e-12 C, which cut a
* run's time points by 29% and its CPU time by 42%, and moved the worst ff_hot sample's error from
* 0.563 to 0.573 mV (Run times).
.option chgtol=1e-12

* node shunts
* Every node gets 1e13 Ohm to ground, for the plates that float between switches that are off. Two
* ss_cold samples that stopped with a time step too small finished with the shunts, though five of
* samples 1 to 8 still stop. They leak 0.5 uV a period from a 0.25 pF plate at 0.5 V, and moved tt
* sample 1 by 0.002 mV at no cost in time (Run times).
.option rshunt=1e13

* start-up step marks
* This source drives nothing. Its corners every 20 ns hold the time step short while the bias
* network starts, during the first 3 us. Without them, 11 of 120 runs of a whole sign-off run
* stopped there with a time step too small, ten of them at ss_cold.
Vwake wake 0 pwl(0n 0 20n 1 40n 0 60n 1 80n 0 100n 1 120n 0 140n 1 160n 0 180n 1 200n 0 220n 1
+ 240n 0 260n 1 280n 0 300n 1 320n 0 340n 1 360n 0 380n 1 400n 0 420n 1 440n 0 460n 1
+ 480n 0 500n 1 520n 0 540n 1 560n 0 580n 1 600n 0 620n 1 640n 0 660n 1 680n 0 700n 1
+ 720n 0 740n 1 760n 0 780n 1 800n 0 820n 1 840n 0 860n 1 880n 0 900n 1 920n 0 940n 1
+ 960n 0 980n 1 1000n 0 1020n 1 1040n 0 1060n 1 1080n 0 1100n 1 1120n 0 1140n 1 1160n 0 1180n 1
+ 1200n 0 1220n 1 1240n 0 1260n 1 1280n 0 1300n 1 1320n 0 1340n 1 1360n 0 1380n 1 1400n 0 1420n 1
+ 1440n 0 1460n 1 1480n 0 1500n 1 1520n 0 1540n 1 1560n 0 1580n 1 1600n 0 1620n 1 1640n 0 1660n 1
+ 1680n 0 1700n 1 1720n 0 1740n 1 1760n 0 1780n 1 1800n 0 1820n 1 1840n 0 1860n 1 1880n 0 1900n 1
+ 1920n 0 1940n 1 1960n 0 1980n 1 2000n 0 2020n 1 2040n 0 2060n 1 2080n 0 2100n 1 2120n 0 2140n 1
+ 2160n 0 2180n 1 2200n 0 2220n 1 2240n 0 2260n 1 2280n 0 2300n 1 2320n 0 2340n 1 2360n 0 2380n 1
+ 2400n 0 2420n 1 2440n 0 2460n 1 2480n 0 2500n 1 2520n 0 2540n 1 2560n 0 2580n 1 2600n 0 2620n 1
+ 2640n 0 2660n 1 2680n 0 2700n 1 2720n 0 2740n 1 2760n 0 2780n 1 2800n 0 2820n 1 2840n 0 2860n 1
+ 2880n 0 2900n 1 2920n 0 2940n 1 2960n 0 2980n 1 3000n 0)
Rwake wake 0 1meg

* chain timing
* Each chain is eight periods, P1 to P4 and S1 to S4, and the first starts after the warm-up's P1
* to P4. Reset falls 30 ns before a chain's first edge and rises half a period later. The input and
* the forced decision change half a period into a step in which nothing samples them.
.param chain={8*period}
.param warm={4*period}
.param early=30e-9

* input: +0.45 V for the warm-up and the first chain, then -0.45 V, then 0 V, through 1 kOhm a side
Vinp inp_src 0 pwl(0 0.775 {warm+chain-3.5*period} 0.775 {warm+chain-3.5*period+100e-9} 0.325
+ {warm+2*chain-3.5*period} 0.325 {warm+2*chain-3.5*period+100e-9} 0.55)
Rinp inp_src vinp 1k
Vinn inn_src 0 pwl(0 0.325 {warm+chain-3.5*period} 0.325 {warm+chain-3.5*period+100e-9} 0.775
+ {warm+2*chain-3.5*period} 0.775 {warm+2*chain-3.5*period+100e-9} 0.55)
Rinn inn_src vinn 1k

* reset, start and forced decision through 1 kOhm
Vrst rst_src 0 pwl(0 0 {0.5*period} 0 {0.5*period+200e-12} {dvdd}
+ {warm-early} {dvdd} {warm-early+200e-12} 0 {warm+0.5*period} 0 {warm+0.5*period+200e-12} {dvdd}
+ {warm+chain-early} {dvdd} {warm+chain-early+200e-12} 0 {warm+chain+0.5*period} 0 {warm+chain+0.5*period+200e-12} {dvdd}
+ {warm+2*chain-early} {dvdd} {warm+2*chain-early+200e-12} 0 {warm+2*chain+0.5*period} 0 {warm+2*chain+0.5*period+200e-12} {dvdd}
+ {warm+3*chain-early} {dvdd} {warm+3*chain-early+200e-12} 0 {warm+3*chain+0.5*period} 0 {warm+3*chain+0.5*period+200e-12} {dvdd})
Rrst rst_src rst_n 1k
Crst rst_n 0 20f
Vstart start_src 0 {dvdd}
Rstart start_src start 1k
Cstart start 0 20f
Vq q_src 0 pwl(0 {dvdd} {warm+chain+0.5*period} {dvdd} {warm+chain+0.5*period+200e-12} 0
+ {warm+2*chain+0.5*period} 0 {warm+2*chain+0.5*period+200e-12} {dvdd}
+ {warm+3*chain+0.5*period} {dvdd} {warm+3*chain+0.5*period+200e-12} 0)
Rq q_src q 1k
Cq q 0 20f

XBIAS vdda 0 ibias vbp vbpc vbn vbnc vbcmp vcmi bias_gen
XSTAGE vdda 0 outp outn hop hon vinp vinn vrefp vrefn vcm vcmi
+ vbp vbpc vbn vbnc cm1 cm1_b cm2 cm2_b
+ xz t1x t1z b1h b1h_b b1z b1z_b b1o b1o_b b2o b2o_b b2z b2z_b
+ t4x t4z bin bin_b b4p b4p_b b4n b4n_b b4z b4z_b
+ tpg tpz bph bph_b bpo bpo_b bpz bpz_b
+ rg rz b2po b2po_b b2pz b2pz_b b4pp b4pp_b b4pn b4pn_b b4pz b4pz_b gz oz oz_b residue_stage
XHOLD vdda 0 ghp ghn hop hon vcm vbp vbpc vbn vbnc cm1 cm1_b cm2 cm2_b ota_hold
XHNET vdda 0 ghp ghn hop hon outp outn vcm vcmi h1t h2t h1b h1b_b h2b h2b_b hps hps_b hpz hpz_b hoz hoz_b hold_network
XCTRL vdda 0 clk rst_n start q dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid
+ xz xz_b t1x t1x_b t1z t1z_b b1h b1h_b b1z b1z_b b1o b1o_b b2o b2o_b
+ b2z b2z_b t4x t4x_b t4z t4z_b bin bin_b b4p b4p_b b4n b4n_b b4z b4z_b
+ tpg tpg_b tpz tpz_b bph bph_b bpo bpo_b bpz bpz_b rg rg_b rz rz_b
+ b2po b2po_b b2pz b2pz_b b4pp b4pp_b b4pn b4pn_b b4pz b4pz_b h1t h1t_b h2t h2t_b
+ h1b h1b_b h2b h2b_b az az_b trk trk_b lat lat_b cm1 cm1_b cm2 cm2_b hps hps_b hpz hpz_b hoz hoz_b gz gz_b oz oz_b control

* wiring at the hold outputs and inputs, as in the converter
Cw_hop hop 0 30f
Cw_hon hon 0 30f
Cw_ghp ghp 0 10f
Cw_ghn ghn 0 10f

* the comparator, the stage's load, with its decision left unused
XCMP vdda 0 outp outn vcm vbcmp az az_b trk trk_b lat lat_b q_unused comparator
Cq_unused q_unused 0 10f

* C2 one percent above C1, on both sides
XC2P xstage.xnet.x_p xstage.xnet.b2_p cap_cmim w=2.58u l=2.58u
XC2N xstage.xnet.x_n xstage.xnet.b2_n cap_cmim w=2.58u l=2.58u

.control
set num_threads=1
save v(outp) v(outn) v(ghp) v(ghn)
tran 10n 81.8172u 0 50n uic
let residue = v(outp) - v(outn)
let hold_cm = (v(ghp) + v(ghn))/2
set wr_vecnames
set wr_singlescale
wrdata residue.txt residue hold_cm
.endc
.end
