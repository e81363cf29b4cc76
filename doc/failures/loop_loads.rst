Loop benches loaded from an old switch table
============================================

The loop benches passed, but each step carried loads that no longer matched the switch table. Both
main outputs had 0.1 pF for the comparator in every step, although it tracks only in P3 and S3. S1
still had C_hp on the main output, which idles on vcm since the S1 settling fix. The hold steps
lacked the 0.5 pF from each gh to vssa. Every switch was a 10/0.13 um pair, where the networks use
6 um tgates on bottom plates and single 0.5 um NMOS devices on top plates. P1 and P2 of the main
OTA and P3 of the hold OTA had no step at all.

P3 matters most. The hold OTA flips C3 there with no main-network capacitor on its outputs, so it
crosses over at 5.9 MHz instead of 2.1 MHz and has the least margin of the hold steps. A planted
slip in the hold cascodes (``tests/faults/hold_cascode_length.patch``) leaves S1, S2 and S3 above
70 deg and shows only in P3, at 49 deg.

Fix: every step now holds the product's residue network and hold network cells, and the
comparator while it tracks, with each phase tied to the rail that its driver holds in that step. The
loads then follow the cells and the switch table. P4 has the phases of S4, and S4, P2 and P4 load
the hold OTA exactly as S3 does. R4 holds the main outputs, and P1 the hold outputs, on vcm with no
feedback, so those states have no step of their own.

============================ ============= ============= =============
least margin (deg)           tt            ss_cold       ff_hot
============================ ============= ============= =============
main, differential, before   88.9 (S3)     90.5 (S1)     88.5 (S3)
main, differential, after    91.0 (P3)     95.9 (P2)     90.1 (S3)
main, common mode, before    87.5 (S3)     76.0 (S3)     87.7 (S3)
main, common mode, after     90.8 (S2)     92.9 (S3)     89.5 (S1)
hold, differential, before   89.1 (S1-S2)  90.7 (S3-S4)  88.8 (S1-S2)
hold, differential, after    87.3 (P3)     88.4 (P3)     87.0 (P3)
hold, common mode, before    87.1 (S3-S4)  75.8 (S3-S4)  87.1 (S3-S4)
hold, common mode, after     84.9 (P3)     72.9 (P3)     85.0 (P3)
============================ ============= ============= =============

Every figure clears the 60 and 45 deg rows by more than 20%.

The larger loop_main then failed to find its operating point at ss, 1.08 V, -40 C with bcs passives
(a crossing). Gmin and source stepping failed, and the transient op that ngspice falls back on left
every output 126 mV below vcm, so the deck printed no margins. Without the comparator it converged.
The deck now sets ``rshunt=1e12``, which converges there and moves the output common mode by a few
microvolts. Output nodesets converged too but tripled the run time.

Run as CI runs them, on this machine while other runs loaded it, loop_main takes 75 CPU-s and loop_hold
35 to 45 CPU-s at tt, against 25 s and 8 s for the old decks under the same load.
