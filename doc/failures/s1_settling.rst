Residue error from S1 settling
==============================

The first residue runs at tt gave 0.51 to 0.72 mV against 0.5 mV (two mismatch samples). In S1 the
main OTA settles through a feedback factor of about 1/7, because C_me (4 pF) hangs from its input
to vcmi while C2_pre is the only feedback capacitor, so its unity-gain frequency was 0.43 MHz.
The output was still about 1 mV from its final value after 2.2 us, and the input error that drives
it (about 1/7 of that) was stored on C_me and multiplied by about three into V(k+1).

C_hp, which sampled the main output in S1 and S2, was half of the load. It now samples in S2 only
(phase ``hps``) and idles on vcm in S1 (phase ``hpz``). The residue error at tt fell to 0.016 to
0.040 mV for the same two samples, with no change of current.
