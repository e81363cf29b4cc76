Comparator offset from switch charge
====================================

After auto-zero the offset sigma was about 0.17 mV at tt, set by the mismatch of the switch charge
on the storage capacitors. With 0.1 pF input capacitors ff_hot gave 0.586 mV worst of 40 samples.

Fix: minimum track and reference switches, 0.3 um auto-zero switches, 1 pF of output load switched
in during auto-zero only, a larger latch, and 0.15 pF input capacitors a side. In the whole
sign-off run of commit 9e4172b the worst of 40 samples was 0.180 mV at tt, 0.211 mV at ss_cold and
0.398 mV at ff_hot, which meets 0.4 mV with almost no margin. The run after the comparator deck moved to
reltol=1e-4 gave 0.180, 0.227 and 0.398 mV.

A later bench on the converter's own phase timing showed that the preamplifier's common-mode loop
oscillated in track and that the latch offset, not the switch charge, set the figure. The note
Comparator offset margin gives that cause and the fix that replaced this one.
