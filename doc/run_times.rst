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

Charge tolerance
----------------

Most of the remaining time points of a residue run are spent on charges far smaller than anything
the row measures: ngspice weighs each charge's truncation error against reltol times the larger of
the charge and chgtol, whose default floor of 1e-14 C makes it follow the femtofarad device
capacitances of 730 MOS. The residue deck sets ``.option chgtol=1e-12``. Runs of tt sample 1 and
ff_hot sample 22 of run F's residue row, each straight in ngspice with signoff's start-up file and
six runs at once on this machine (time points and CPU time of the tt run, error_mv of each):

================================= ========== ========== ========= =========
options added                     points     CPU (s)    tt 1      ff_hot 22
================================= ========== ========== ========= =========
none (run F's deck)               6,113      241        0.054     0.563 (F)
chgtol 1e-13                      4,689      160        0.067
chgtol 1e-13, vntol 1e-5          4,689      164        0.067     0.580
chgtol 1e-12, vntol 1e-5          4,366      139        0.069
chgtol 1e-12                                                      0.573
chgtol 1e-12, reltol 2e-3         4,965      166        0.073     0.595
method trap                       5,103      185        0.092
chgtol 1e-13, vntol 1e-5, trap    4,464      147        0.065
================================= ========== ========== ========= =========

With the present deck (start-up marks added), ``signoff sim signoff/jalcyc.toml residue --corner tt
--samples 2 -j 2`` gave 0.073 and 0.109 mV for tt samples 1 and 2, against 0.054 and 0.075 mV in run F.
vntol changed nothing, so chgtol alone makes the cut. Replacing the drivers' MOS delay capacitors by
40 fF (a diagnostic only) took 223 CPU-s, 8% less than run F's deck.

On ff_hot sample 22, the row's worst, chgtol 1e-12 moved the error by 0.010 mV, well under the
0.05 mV that would have moved the bench to reltol 1e-4.
A tmax of 200 ns instead of 50 ns stopped the run with a time step too small in the first
microsecond. The conversion, start-up and comparator decks keep the default for now: four DC
conversions at ss_cold and ff_hot (the four that had stopped with a 50 ns step ceiling, on the cells of
that time) took 11 to 16% less CPU time with chgtol 1e-12 and all finished, a small gain against a
risk to rows that are met.

Stops at ss_cold
----------------

The ss_cold runs that stop with a time step too small long after start-up (70 to 230 ns after a
clock edge, "trouble with node vrefp") do so whatever the step settings: of ss_cold samples 4 and 33,
sample 4 stopped with chgtol 1e-13 and 1e-12 and finished with the default, and sample 33 stopped
with 1e-12 and finished with 1e-13 and the default, so the step sequence only decides where a stop
lands. In sample 4 with chgtol 1e-13 (stopped at 6.99 us, 167 ns after an edge) every node was saved:
over the last five points the gate of the main OTA's NMOS cascode on the p side (``gcp``, the
output of its gain-boost amplifier) fell from 0.45 to 0.02 V and came back to 0.22 V while the
output slewed, and the fold node followed. The booster output reaching the rail during a slew is the
stiff event that the solver cannot cross. It is the same behaviour that the hold amplifier shows at
ff_hot (Residue gain short at ff_hot), and the fix belongs in the main OTA, which is drawn, so it
is left for the next change of the drawn stage.

Second round on the stops
-------------------------

The main OTA now clamps its booster outputs (Main OTA boosters on the rail during a slew) and has
a 4 uA tail (Residue gain short at ff_hot, third round). Runs below are single residue decks of
that design run straight in ngspice, two at once, with the seed of the sample set in the deck.

With the clamp alone, 6 of ss_cold samples 1 to 20 stopped, against 29 of 40 before. With the
larger tail as well, ss_cold samples 4 and 33 stopped at 18.3 and 75.1 us, and both finished once
every node had 1e13 Ohm to ground (``.option rshunt=1e13``), with 0.082 and 0.041 mV. The shunts
leave the time points and CPU time of tt sample 1 unchanged (4,964 points, 97 and 96 CPU-s) and
move its error from 0.0730 to 0.0746 mV, so the residue deck keeps them. They do not end the stops,
though: ``signoff sim signoff/jalcyc.toml residue --corner ss_cold --samples 8 -j 2`` with the
shunts stopped in samples 1, 5, 6, 7 and 8, at 4.6 to 75.1 us. The trapezoidal rule carried
samples 5 to 8 past the points where gear stopped, but a run of the same eight samples with it
stopped seven of them, so the deck stays with gear. Most stops land 60 to 105 ns after a rising
clock edge, in P3, S1 and S2. Their cause is still open.

The step marks cost about a third of a residue run: without them tt sample 1 took 3,626 points and
72 CPU-s instead of 4,964 and 105, with 0.0769 instead of 0.0730 mV. Without them, though, ss_cold
samples 4 and 33 stopped with and without the shunts, three of the four runs 20 to 23 ns after a
clock edge, where the drivers turn on, so the marks stay.

On the conversion decks chgtol 1e-12 was tried as well. The DC conversion of +0.45 V at ss_cold
took 193 instead of 263 CPU-s (8,374 instead of 10,182 points) with the same code, 973, on the cells
before this round. Raising their step ceiling from 20 to 50 ns as well stopped that run at 0.45 us,
in the supply ramp, and with the residue deck's start-up marks added it stopped at 36.4 us, with or
without the node shunts. The ff_hot conversion of -0.45 V ran to the end in each of these cases, with
code 51. Without the step marks the ss_cold conversion took 199 CPU-s, no less, and gave 972. On
the present cells, though, the first whole run with chgtol in the conversion decks (commit 4f09768,
ended by hand after 11 minutes) lost the ss_cold conversion of +0.2 V at 0.46 us, in the supply ramp. Run
again from its deck, it stopped at 15.9 us with the node shunts added, and finished without chgtol
(285 CPU-s, code 716, 0.3 LSB), so the conversion decks keep the default charge tolerance and their
20 ns ceiling.

The two configurations now run side by side (``make signoff``): the residue stage's DRC, LVS and
extraction leave most cores idle, and its three residue runs fit in beside the converter's.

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

Run H is ``bash .ci/run`` on a clean clone of commit 52b7b82, the first with the residue deck's
chgtol, in the same way, while two single-bench simulations of other work shared the machine
throughout (ten runs on eight cores). It ended with exit code 0 after 68 minutes (4107 s), SIGNOFF
OPEN on both configurations. The residue stage's configuration took about 4 minutes. Wall time of
each run with eight at once:

============== ===== ============ ==========
bench          runs  average (s)  total (s)
============== ===== ============ ==========
residue        120   124          14,830
conversion     15    363          5,451
small_inputs   6     646          3,876
comparator     120   19           2,277
conversion_typ 1     1,398        1,398
startup        3     147          441
loop_main      3     93           279
loop_hold      3     43           128
============== ===== ============ ==========

The conversions took 35% longer per run than in run F under the extra load, while a finished
residue run took 147 s against 221 s. The 37 residue runs that stopped (Stops at ss_cold) took 70 s
each, so with all of them finished the run would have taken about 6 minutes more. The whole run is
under the 90-minute ceiling but still over the 45-minute budget. The stops, whose fix lies in the
main OTA, come first, and the conversion decks, which now hold about a third of the time, next.

Run I is ``bash .ci/run`` on a clean clone of commit b0a321c in the same way, with nothing else on
the machine. It ended with exit code 0 after 61 minutes (3639 s), SIGNOFF OPEN on both
configurations, which now run side by side. Wall time of each run with eight at once:

============== ===== ============ ==========
bench          runs  average (s)  total (s)
============== ===== ============ ==========
residue        120   109          13,137
conversion     15    338          5,075
small_inputs   6     637          3,821
comparator     120   19           2,244
conversion_typ 1     1,086        1,086
startup        3     167          502
loop_main      3     106          319
loop_hold      3     49           147
============== ===== ============ ==========

29 residue runs stopped (25 at ss_cold, 4 at tt). 21 of them stopped 54 to 93 ns after a rising
clock edge, three of the tt ones in the warm-up's third period, three 7 to 20 ns after reset falls
ahead of a chain, and five 7 to 198 ns after other edges. A finished run took 123 s and a stopped one 68 s, so with every run
finished the row would cost about 1,600 run-s more. The whole run is 7 minutes shorter than run H,
inside the 90-minute ceiling but still 16 minutes over the 45-minute budget. The residue row is
half of the run-seconds and the conversion decks 38%. The step marks and the 20 ns ceiling of the
conversion decks are where most of their time points are, and neither can go until the stops are
understood.

After run I, eight of its stopped residue decks were run again straight in ngspice, eight at once,
each with one more source of step marks that drives nothing. Marks every 10 ns from 40 to 120 ns
after each rising edge carried ss_cold samples 1, 11 and 15 past their stops, but samples 1 and 11
stopped again at 59.3 us, and sample 15 finished (0.057 mV) with 6,282 time points instead of about
4,970. Marks every 20 ns through the whole warm-up let ss_cold sample 6 and tt sample 4 finish
(0.031 and 0.025 mV, 6,183 points). Marks through the 30 ns after each reset fall moved the stops
of ss_cold samples 7 and 13 from 9.1 and 45.4 us to 13.7 and 56.9 us. All three together let ss_cold
sample 5 finish (0.096 mV) with 7,620 points. So marks move the stops rather than remove them, at
25 to 50% more time points, and none was adopted.

Every node of ss_cold sample 11 of run I was saved up to its stop at 13.69 us, 57 ns after a rising
edge. The step before the stop was 16 ns long, from 41 to 57 ns after the edge, and in it the main
OTA's fold node on the p side rose from 0.23 to 0.42 V while the main and hold boosters' outputs
fell from 0.45 to 0.35 V and 0.46 to 0.34 V, and the delay nodes of the phase drivers that had just
turned on fell to -0.04 V. With the 4 uA tail the sinks (3.5 uA a side) can no longer take the whole
tail, so the fold node can rise far during a slew. A variant whose sinks took the whole tail,
before the booster clamps, still stopped on ss_cold sample 9 (Residue gain short at ff_hot, third
round), so a clamp on the fold nodes is the next thing to try on the stops.

Residue row on the extracted stage
----------------------------------

Since commit b79e24d every bench that holds the residue stage simulates its extraction, and the
residue deck holds the comparator as the stage's load. The runs that stopped were traced to a
cascode cut off in a slew (Residue runs stopped by a cascode cut off in a slew), and with both OTAs
sinking more than their tail all 16 ss_cold samples of ``signoff sim signoff/jalcyc.toml residue
--corner ss_cold --samples 16`` finished at reltol 1e-3, then all 40, then every one of the 120 runs
of run J. The row therefore stays at reltol 1e-3, and no recorded run needs 1e-4.

The two sets of step marks were tried out of the residue deck on the same 40 ss_cold samples.
Of the 35 runs that ended before the trial was stopped, 14 stopped with a time step too small,
every one 17 to 25 ns after a rising edge, where the drivers turn on, or 1.40 to 1.45 us into the
run, while the bias network starts. Both sets of marks stay. The node shunts and the charge
tolerance stay too, since no run was made without them.

Run J is ``bash .ci/run`` on a clean clone of commit b79e24d in a sibling folder, with an empty
HOME, the stock ngspice and 8 cores. For about 35 of its minutes two single-bench simulations of
the wiring budget note shared the machine (ten runs on eight cores). It ended with exit code 0
after 42.7 minutes (2561 s), with 287 CPU-minutes (17,238 s user and 46 s system), SIGNOFF OPEN
on the converter's configuration and SIGNOFF PASS on the stage's. signoff's spec check took
2503 s. A residue run took 5,000 time points on average and a DC conversion 10,422.

One run of each bench, each ``signoff sim signoff/jalcyc.toml BENCH --corner tt`` with one input
or two samples, two at a time on the otherwise idle machine (``/usr/bin/time``, commit b79e24d with
the model files of the wiring note, which no bench reads):

============== ============== ========== ==========
bench          run            wall (s)   CPU (s)
============== ============== ========== ==========
conversion_typ four inputs     630        629
small_inputs   +0.6 mV         315        315
conversion     +0.2 V          166        166
residue        sample 1 of 2   77         77
startup                        71         71
loop_main                      37         37
loop_hold                      18         19
comparator     sample 1 of 2   9          9
============== ============== ========== ==========

The residue and comparator figures are half of a run of two samples one after the other, since
``signoff sim`` takes no single sample. Every run but conversion_typ stays under 10 minutes alone,
and conversion_typ keeps its four conversions in one run with signoff's ``minutes`` key.

Run K is ``bash .ci/run`` on a clean clone of commit 76dd980 in the same way, with nothing else
on the machine. It ended with exit code 0 after 37.8 minutes (2266 s), with 280 CPU-minutes
(16,784 s user and 41 s system), SIGNOFF OPEN on the converter's configuration and SIGNOFF PASS on
the stage's, and every figure of signoff's report equal to run J's. signoff's spec check took
2218 s. That leaves 37 minutes of the 75 recorded for this stage of the work, and the model's runs
have 52 minutes to the 90-minute ceiling.

Run L is the same on commit 36aef08, which moved the reading of a conversion's residues into
``model/measure.py`` (since moved to ``benches/measure.py``), with nothing else on the machine. It ended with exit code 0 after 40.9
minutes (2453 s), with 306 CPU-minutes (18,344 s user and 47 s system), the same verdicts, and
every figure equal to runs J and K. The 3-minute difference from run K came from the machine, as
no bench changed.

New benches of the model, logic and flow
----------------------------------------

Each was run alone with ``signoff sim`` at tt, under ``env -i`` with an empty HOME as CI runs it,
before it joined CI, and timed with ``/usr/bin/time``. The machine was shared with one or two other
simulations.

============== ===================================== ========== ==========
bench          run                                   wall (s)   CPU (s)
============== ===================================== ========== ==========
model          one corner (62 to 69 CPU-s over the   53 to 61   63 to 70
               three), decks two at a time
flow           RTL to GDS on two cores, KLayout DRC  94 to 99   113 to 119
sequencer      RTL bench, synthesis, reset test      19         20
ota_dc         one corner                            15         15
============== ===================================== ========== ==========

The conversion bench's post script now adds a DC gain run of the drawn stage and the charge
model's conversion, about 3.5 CPU-s a run. The model fault reruns the model at every corner (about
200 CPU-s) and the logic fault the sequencer bench (about 20 CPU-s). The new runs come to about
10 CPU-minutes in all, against the 306 of run L.

Clocked comparator bench and steady small inputs
------------------------------------------------

The comparator bench now runs the converter's phase pattern (Comparator memory at ss_cold). Each
run of its search simulates a full-scale comparison, two periods of auto-zero and the test
comparison, about 5.2 periods, where the old search ran two periods from an operating point. Of the
908 time points of one such run at ss_cold, 49% fall within 2 ns of a clock edge or 20 to 30 ns
after it, where the drivers turn off and on, and a 500 ns step ceiling in place of 50 ns left the
CPU time unchanged. The search after -0.5 V first tries both ends of the interval found after
+0.5 V, which takes 8 runs instead of 12 whenever the two trip points agree, with the same figures
(six ss_cold samples of commit 8a15dc7 run again). On that commit a sample took 35 CPU-s
(``signoff sim ... comparator --corner tt --samples 2 -j 1`` under ``env -i``, 70 CPU-s, with two
other simulations on the machine), and the shorter search takes about 23 CPU-s, against 9 before.

The steady small-input bench (``small_dc``) converts three times in one run of 302.5 us. One run
of +2.75 mV at tt took 691 CPU-s under ``env -i`` with one to seven other runs on the machine, and
the six runs of run O took 843 to 919 s each with eight to ten runs at once. The bench has
signoff's ``minutes`` key at 40.

The model bench runs the clocked comparator deck beside its stage deck and took 96 CPU-s (62 s
wall) at tt under ``env -i``, against 63 CPU-s before.

Together these add about 1,700 CPU-s alone for the comparator's 120 runs, about 4,100 for the six
small_dc runs and about 200 for the model and its fault, about 100 CPU-minutes alone and up to
twice that with eight runs at once.

Run P is ``bash .ci/run`` on a clean clone of commit 950690a in a sibling folder, with an empty
HOME, the stock ngspice and 8 cores, with nothing else on the machine. It ended with exit code 0
after 79.0 minutes (4742 s), with 571 CPU-minutes (34,278 s user and 110 s system), SIGNOFF OPEN
on the converter's configuration and SIGNOFF PASS on the stage's. signoff's spec check took
4555 s. Wall time of each run, with eight at once:

============== ===== ============ ==========
bench          runs  average (s)  total (s)
============== ===== ============ ==========
residue        120   129          15,526
conversion     15    331          4,960
small_dc       6     752          4,509
comparator     120   28           3,407
small_inputs   6     540          3,242
conversion_typ 1     1,101        1,101
startup        3     133          400
loop_main      3     57           171
loop_hold      3     29           87
============== ===== ============ ==========

The last four small_dc runs started 64 minutes into the run, after the comparator's, and at 70
minutes they were the only simulations on the machine. The run is under the 90-minute ceiling.
