Run times
=========

CI runs ``bash .ci/run`` with the ngspice on PATH, the stock build, in a plain environment. Every
figure below was measured that way on this 8-core machine, with ``/usr/bin/time`` or from
signoff's report, and says how loaded the machine was, because CPU time under load runs up to
twice the figure of the same run alone.

Where the time goes
-------------------

A converter bench spends nearly all of its time evaluating transistors: in one residue run at tt,
277 of 309 s went to loading the matrix. The 40 phase drivers hold 440 of the run's 730 MOS, and
with ideal stand-ins for them (a diagnostic only) the same run took 10,625 Newton iterations instead
of 24,857. The cost is per period, so we cut time points per period and kept every device.

ngspice lowers trtol from 7 to 1 in any deck that holds XSPICE devices (the bridges and the
sequencer), which makes the truncation-error control seven times stricter there than in a plain
deck. ``set xtrtol=N`` in the start-up file overrides it. One residue sample of the previous
residue deck, 32 periods, at tt:

========== ========== ============ ========= ================ =====================
trtol      iterations time points  CPU (s)   error +/- (mV)   note
========== ========== ============ ========= ================ =====================
1          42,577     9,784        310       -0.023 / 0.070   two runs at once
7          24,857     5,209        197       -0.046 / 0.076   two runs at once
15         16,480     4,011        163       -0.041 / 0.064   machine loaded
40         11,661     3,166        110       -0.045 / 0.067   machine loaded
100        9,263      2,898        87        -0.040 / 0.071   machine loaded
========== ========== ============ ========= ================ =====================

At trtol 40 one ff_hot sample of the present deck read 0.846 mV instead of 0.560 mV, and two runs
in 41 stopped with a time step too small, so 40 is not used. The converter benches run at 15
(``[spice] init`` in both configurations). On the worst ff_hot sample of the residue row (sample
32, schematic stage):

================================ ==========
settings                         error (mV)
================================ ==========
reltol 1e-4, trtol 1             0.5596
reltol 1e-4, trtol 15            0.5620
reltol 1e-3, trtol 15            0.5818
reltol 1e-3, trtol 40            0.8458
================================ ==========

reltol 1e-3 and 1e-4 differ by 0.020 mV at trtol 15, under the 0.05 mV that would have moved the
bench to 1e-4.

At trtol 15 two runs in 42 still stopped with a time step too small, each 16 to 24 ns after a rising
clock edge, where the phase drivers turn on: a long step had carried the drivers' output stages
halfway through their transition. The bench fixture now holds a source that drives nothing and
whose corners restart the time step short from 14 to 24 ns after each edge. Both failing runs then
finished. The same marks settle the comparator's latch event, which comes at the same moment: the
small-input run of +0.6 mV gave code 511 at trtol 7 without them and 512, the ideal code, at 15 with
them.

The conversion decks keep their 20 ns step ceiling: with 50 ns, four of 15 DC conversions of a
clean-clone run stopped with a time step too small, at ss_cold and ff_hot, and all four finished
with 20 ns. Other cuts: the residue deck runs 36 periods (four of warm-up and four chains of
eight), start-up stops at 50 us, and the
comparator search confines its 1 ns step to the latch event (about 20 CPU-s a run instead of 94 to
236). Simulating the residue stage from its extraction costs about a third more than from its
schematic.

The residue deck starts from no operating point with the supply already up, and at trtol 15 the
bias network's start-up, in the first period, stopped 11 of the 120 residue runs of run F (the README's
record) with a time step too small, ten of them at ss_cold. Seven more ss_cold runs stopped later,
70 to 230 ns after a clock edge. A second source of marks, every 20 ns for the first 3 us, was added
to the residue deck after run F. The four samples that had stopped first (ss_cold 1, 4 and 5, tt 21)
then ran to the end, with 0.048, 0.031, 0.084 and 0.070 mV, and so did three of the seven that had
stopped later (ss_cold 9, 33 and 40: 0.138, 0.120 and 0.010 mV), although the marks end long before.
No whole run was made with the marks.

Whole run
---------

Run F is ``bash .ci/run`` on a clean clone of commit 4cae599 in a sibling folder, with an empty
HOME, the stock ngspice and 8 cores. The residue stage's configuration ended SIGNOFF OPEN after
about 4 minutes. The converter's configuration then took, per run, 268 s on average for a DC
conversion, 1045 s for the four back-to-back conversions and 196 s for a residue run (wall time of
each run with eight at once; for seven to twelve minutes of it, up to seven other runs of this
page's checks shared the machine). The whole run ended with exit code 0 after 87 minutes, SIGNOFF OPEN on
both configurations: within CI's two hours and under the 90-minute ceiling, but far over the
45-minute budget. The residue row, 120 runs of 36 periods, is most of it, and is where the next cut
must come from.
