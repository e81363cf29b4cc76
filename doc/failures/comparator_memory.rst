Comparator memory at ss_cold
============================

At ss_cold a small DC input converted back to back came out 2.3 to 3.3 LSB off. The steady
small-input deck (``small_dc``) gave codes 515, 514 and 511 for +2.75 mV (ideal 514.32) and 509,
509 and 512 for -2.75 mV (ideal 508.68). In both cases the first decision of the third conversion
was wrong and had the sign of the last decision of the second (514 ends in 0, 509 in 1).

The comparator bench could not see this, because every step of its search started from an
operating point in auto-zero, where the input plates lp and ln sit exactly on vcm. The bench now
runs the converter's phase pattern: a comparison of +0.5 V or -0.5 V, two periods of auto-zero,
then the test comparison, and it searches the trip point after each sign. On nominal devices at
ss_cold the old comparator tripped at +7.05 mV after +0.5 V and at -7.07 mV after -0.5 V (a
scratch search over +-16 mV). At tt and ff_hot both trip points lay within one search step of
zero.

Causes
------

There were three, each found on scratch copies of the bench's ss_cold decks.

1. The reference switches (0.15/0.13 um) barely conduct at 0.55 V at ss, 1.08 V, -40 C, so after
   two periods lp and ln still held part of the last tracked input. At 1 um the memory on
   nominal devices fell to 0.04 mV.
2. With the plates now held on vcm, the auto-zero loop drives the 0.6 pF input capacitors through
   its feedback switch, and at ss_cold that pole lies far below the preamp's crossover. After a
   full-scale comparison the loop rang (preamp output 368, -134, +14, +7 and -1.2 mV at 0.05, 1,
   2, 3 and 4.5 us of auto-zero on sample 25) and ended with up to 1 mV on the gates. In such an
   underdamped loop the ringing dies at a rate set by the switch's resistance and the capacitors
   alone, so the 0.3 um feedback switches went to 0.6 um.
3. The wider reference switches drop more charge on lp and ln when they open at the start of
   track. The 0.15 um track switches cleared it only slowly at ss_cold, and the preamp, whose
   output settles in microseconds there, integrated it into an offset that followed the sample and
   not the last input (sample 8: about -0.9 mV after either sign, against -0.21 mV on the old
   bench). The track switches went to 0.5 um. Their own charge lands about 20 ns before the
   latch, too late for the preamp to amplify.

Trip points after +0.5 V and -0.5 V on scratch copies of four ss_cold samples (mV, search over
+-1 mV):

====================================== ============= ============= ============= =============
reference / track / auto-zero switch   sample 1      sample 8      sample 10     sample 25
====================================== ============= ============= ============= =============
1 / 0.15 / 0.3 um                      0.71, >1      -0.98, -0.85  0.74, 0.84    <-1, >1
0.5 / 0.15 / 0.3 um                    0.48, 0.37    -0.41, -0.26  0.24, 0.30    0.27, -0.02
0.5 / 0.5 / 0.3 um                     0.13, 0.05    -0.10, 0.04   -0.02, 0.04   0.21, -0.09
1 / 0.3 / 0.6 um                       0.30, 0.30    -0.38, -0.38  0.24, 0.24    0.10, 0.10
1 / 0.5 / 0.6 um (kept)                0.12, 0.12    -0.20, -0.20  0.07, 0.07    0.07, 0.07
====================================== ============= ============= ============= =============

Fix
---

Reference switches 1/0.13 um, track switches 0.5/0.13 um and auto-zero feedback switches
0.6/0.13 um, both devices of each pair. The order of the phases holds at ss_cold on nominal
devices: az opens 0.9 ns after the phase edge, the late copy for the reference switches 2.6 ns
after it and track closes after 23 ns. The wider track switches raise the kickback that the bench reads on its 20 kOhm
source from about 0.07 to 0.25 mV. It comes at the end of track, where the main OTA takes up the
charge in feedback.

Results
-------

Run O is ``signoff sim signoff/jalcyc.toml BENCH --corner tt,ss_cold,ff_hot`` of the comparator,
small_dc and small_inputs benches on commit 8a15dc7, residue stage extracted.

============================================ ============= ============= =============
figure                                       tt            ss_cold       ff_hot
============================================ ============= ============= =============
comparator offset, worst of 40 samples       0.133 mV      0.195 mV      0.133 mV
memory, worst of 40 samples                  0             0             0
decision time at 1 mV                        3.67-4.09 ns  4.37-4.94 ns  3.98-4.38 ns
supply current                               1.77-2.38 uA  1.22-1.70 uA  2.25-2.81 uA
+2.75 mV, three conversions                  515 514 514   515 514 514   515 514 514
-2.75 mV, three conversions                  509 509 509   509 509 509   509 509 509
+-0.6 mV after full scale, code error        0.114 LSB     0.114 LSB     0.114 LSB
============================================ ============= ============= =============

The old bench, from an operating point in auto-zero, gave 0.133, 0.227 and 0.117 mV for the
offset. The first conversion of +2.75 mV follows power-up and is not held to the limit. On nominal
devices at the four crossings of ``crossings/crossings.toml`` (``signoff sim`` of the comparator
bench, ``--samples 0``) both trip points lay within one search step of zero and the memory was 0.
