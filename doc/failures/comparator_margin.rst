Comparator offset margin
========================

The comparator offset row had almost no margin at ff_hot (0.398 mV against 0.4 mV, worst of 40
samples). We aimed for 0.32 mV at every corner.

Common-mode oscillation in track
--------------------------------

After the comparator bench was moved to the converter's own phase timing (trk through the late
driver, every phase input switching on the clock edge), the unchanged circuit gave 0.305 mV worst
at ff_hot, with decision times spread from 0.74 to 2.99 ns. The preamplifier outputs were found to
swing together by 0.4 to 0.5 V peak to peak, with a period of about 200 ns, through the whole
track phase at tt and ff_hot. The common-mode loop (outputs, sense pairs, ncm, loads) has its
output pole near 120 kHz, a second pole at ncm near 3 MHz and 41 dB of gain. With only the latch on
the outputs it crossed over at 14 to 17 MHz with a margin of -31 to -43 degrees. The switched 1 pF
of auto-zero compensation kept it stable in auto-zero only. The trip point then depended on where
the oscillation stood when lat rose, and a transient with coarse steps reproduced it poorly.

Fix: 0.4 pF stays on each preamp output in every phase (XCOP, XCON), and the switched auto-zero
compensation drops to 0.5 pF, so auto-zero still sees 0.9 pF. The common-mode margin in track is
55 to 60 degrees at the three corners, the oscillation is gone and the decision time is 0.6 to
1.1 ns.

Cause of the offset
-------------------

With the loop stable, we ran scratch decks at ff_hot in which only one group of devices draws
mismatch (the kit's mismatch subcircuits under another name, 10 seeds each). The trip point rms
was 0.141 mV for the latch, 0.048 mV for all switches and 0.043 mV for the preamplifier. The
offset left after auto-zero was therefore the latch offset divided by the gain from the input to
the latch, not the switch charge. That gain was 24: 68% of the input reached the preamp gate
through the 0.15 pF input capacitors, and the preamp integrates onto its output capacitance during
track. Making the latch input pair and its NMOS regenerating pair four times larger in area only
brought the latch share to 0.113 mV, so the latch was left as it was.

Attempt 1
---------

Attempt 1 keeps the common-mode fix and takes the input capacitors from 0.15 to 0.6 pF a side (four
0.15 pF units). In track each one is in series with the preamp gate, about 70 fF, so the load on the
main OTA rises only from about 38 to 46 fF a side (small signal at 1 MHz, within 3 fF at every
corner). 90% of the input now reaches the gate, the gain from the input to the latch is 37 at
ff_hot, and the switch charge is spread over four times the capacitance. Supply current is
unchanged.

Worst of 40 samples after attempt 1:

========== ======== ======== ========
corner     tt       ss_cold  ff_hot
========== ======== ======== ========
offset, mV 0.211    0.258    0.211
========== ======== ======== ========

made with ``signoff sim signoff/jalcyc.toml comparator --corner X -j 3`` for each corner. The row's
margin is now at least 35% at every corner, so no second attempt was needed.
