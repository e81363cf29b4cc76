residue
* One recharging cycle from +-0.45 V on the residue stage, hold amplifier and drivers, with C2
* trimmed 1% above C1. After eight periods of warm-up, each chain samples, runs the cycle under
* test, then a reference cycle from about +-0.4 V. The sequencer's decision input is forced, and
* reset restarts each chain at P1.
.include cells/residue_stage.sp
.include cells/control.sp
.include benches/fixture.sp

* supplies and the 1 uA bench current. The run starts with no operating point (uic), since the
* switched-capacitor nodes have none, so the quiet nodes start at their nominal levels to cut the
* slow common-mode settling of the OTA inputs, which only charge sharing corrects.
Vdda vdda 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias vdda ibias 1u

.ic v(vcmi)=0.306 v(xstage.gp)=0.306 v(xstage.gn)=0.306 v(ghp)=0.306 v(ghn)=0.306
.ic v(xstage.xnet.x_p)=0.306 v(xstage.xnet.x_n)=0.306 v(xhnet.xh_p)=0.306 v(xhnet.xh_n)=0.306
.ic v(outp)=0.55 v(outn)=0.55 v(hop)=0.55 v(hon)=0.55

* input +0.45 V, then -0.45 V for the second chain, through 1 kOhm a side
Vinp inp_src 0 pwl(0 {0.55 + 0.225} 31.8178u {0.55 + 0.225} 31.9178u {0.55 - 0.225})
Rinp inp_src vinp 1k
Vinn inn_src 0 pwl(0 {0.55 - 0.225} 31.8178u {0.55 - 0.225} 31.9178u {0.55 + 0.225})
Rinn inn_src vinn 1k

* reset, start and forced decision through 1 kOhm
Vrst rst_src 0 pwl(0 0 1.1363u 0 1.1365u {dvdd} 18.1516u {dvdd} 18.1518u 0 19.3179u 0 19.3181u {dvdd} 45.4240u {dvdd} 45.4242u 0 46.5903u 0 46.5906u {dvdd})
Rrst rst_src rst_n 1k
Crst rst_n 0 20f
Vstart start_src 0 {dvdd}
Rstart start_src start 1k
Cstart start 0 20f
Vq q_src 0 pwl(0 {dvdd} 45.4540u {dvdd} 45.4542u 0)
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

* comparator input load in place of the comparator
XLOADP outp 0 cap_cmim w=8.2u l=8.2u
XLOADN outn 0 cap_cmim w=8.2u l=8.2u

* C2 one percent above C1, on both sides
XC2P xstage.xnet.x_p xstage.xnet.b2_p cap_cmim w=2.58u l=2.58u
XC2N xstage.xnet.x_n xstage.xnet.b2_n cap_cmim w=2.58u l=2.58u

.control
set num_threads=1
save v(outp) v(outn) v(ghp) v(ghn)
tran 10n 72.7164u 0 50n uic
let residue = v(outp) - v(outn)
meas tran v1_pos find residue at=27.2324u
meas tran v2_pos find residue at=36.3232u
meas tran v3_pos find residue at=45.4140u
meas tran v1_neg find residue at=54.5048u
meas tran v2_neg find residue at=63.5956u
meas tran v3_neg find residue at=72.6864u
let ref_step = ((v3_neg - 2*v2_neg) - (v3_pos - 2*v2_pos))/2
let error_pos = v2_pos - 2*v1_pos + ref_step
let error_neg = v2_neg - 2*v1_neg - ref_step
let error_pos_mv = 1000*error_pos
let error_neg_mv = 1000*error_neg
let error_mv = (abs(error_pos_mv) + abs(error_neg_mv) + abs(abs(error_pos_mv) - abs(error_neg_mv)))/2
echo "ref_step_v = $&ref_step"

* hold OTA input common mode at the end of every period of the second chain
let hold_cm = (v(ghp) + v(ghn))/2
let hold_input_cm_v = 0
let step = 21
while step <= 32
  let moment = step*2.2727e-6 - 40e-9
  let cm_now = -1
  meas tran cm_now find hold_cm at=$&moment
  if cm_now < 0
    echo "hold input common mode not found at $&moment"
    quit 1
  end
  if cm_now > hold_input_cm_v
    let hold_input_cm_v = cm_now
  end
  let step = step + 1
end
echo "hold_input_cm_v = $&hold_input_cm_v"
echo "error_pos_mv = $&error_pos_mv"
echo "error_neg_mv = $&error_neg_mv"
echo "error_mv = $&error_mv"
.endc
.end
