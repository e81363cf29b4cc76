Residue gain short at ff_hot
============================

With the corrected residue bench (reference cycles from V(k) = 0), ff_hot failed the 0.5 mV row.
error_pos was negative and error_neg positive in every sample, so the multiply-by-two was short:
V(k+1) = (2 + e) V(k) - b g Vref with e near -1e-3, against about -1.4e-4 at tt. DC gain at ff_hot
is 74.9 dB (main) and 76.6 dB (hold), so plain finite gain could not explain it.

Runs
----

Every run below is one residue deck run straight in ngspice, one thread, from the deck and cells of
ff_hot sample 32 of a signoff residue run, with more nodes saved:
``ngspice -b run.sp`` with signoff's start-up file and ``set xtrtol=15``. "Nominal" swaps the
kit's mismatch libraries for the plain ff ones. Unless a row says otherwise, the options are those
of signoff/jalcyc.toml (reltol=1e-3, gear, xtrtol=15). Figures are in mV.

=============================================================== ========= ========= ========
run                                                             error_pos error_neg ref_step
=============================================================== ========= ========= ========
nominal                                                         -0.472    0.479     0.49980
nominal, reltol=1e-4 and xtrtol=1                               -0.442    0.454     0.49981
nominal, a quarter of the clock rate (period 9.09 us)           -0.416    0.402     0.49979
nominal, tgate PMOS without junction area (diagnostic)          -0.469    0.471     0.49980
nominal, tgate devices without gate current (diagnostic)        -0.280    0.287     0.49991
sample 32, xtrtol=40 (the signoff run first reported)           -0.753    0.846     0.49989
sample 32                                                       -0.553    0.582     0.50003
sample 32, reltol=1e-4 and xtrtol=1                             -0.523    0.560     0.50004
=============================================================== ========= ========= ========

Sample 32 reads 0.846 mV only with xtrtol=40, the setting of the run that first reported it. The
present setting (15) is within 0.03 mV of reltol=1e-4 with xtrtol=1 on both the nominal run and
sample 32, so the rest of this note uses it. With it, the worst of the 40 ff_hot samples is sample
22 at 0.717 mV, and sample 32 is 0.582 mV.

Each step
---------

Figures of the +0.45 V chain, nominal, at the end of each step (40 ns before the edge):

============================================== ========= ============ ==========
quantity                                       full rate quarter rate with fix
============================================== ========= ============ ==========
hold output less V(k), S1                      -0.054    -0.052       -0.032
hold output less V(k), S2                      -0.078    -0.077       -0.053
hold OTA input, P4 (stored on C_he)            -0.114    -0.115       -0.135
hold OTA input, S2                             -0.136    -0.136       -0.142
C1 voltage change while it floats in S1        -0.031    0.043        -0.030
C2 after S2, less the charge C1 and C4 gave    -0.058    0.009        -0.031
C2 change from S2 to S3                        -0.034    -0.038       -0.032
main OTA input, S1 (stored on C_me)            -0.118    -0.108       -0.153
main OTA input, S2                             -0.127    -0.124       -0.148
main OTA input, S4                             -0.143    -0.143       -0.152
V(k+1)                                         400.131   399.575      400.261
error_pos                                      -0.472    -0.416       -0.286
============================================== ========= ============ ==========

The charge that C2 is short of after S2 is the only item that the slower clock removes, and it is
S2 settling (the output still moved 0.28 mV in the last quarter of S2). Nothing grows with the
longer period except the drift of the floating C1, which loses about 0.025 mV a period (2.27 us)
at 0.45 V and takes as much off V(k+1). That is the leakage share asked for by design review
finding 9, half of its 0.05 mV allocation.

What stands out is that the OTA inputs, which the CDS capacitors are meant to cancel, differ from
step to step at the same output: the main OTA input is -0.118 mV in S1, where C_me stores it, and
-0.143 mV in S4, where it is used, and the hold OTA input is -0.114 mV in P4, where C_he stores it,
and -0.136 mV in S2. These differences are proportional to the output, so they are a gain error
that CDS leaves in full.

Cause
-----

The OTAs carry a DC load that changes with the switch state. An on tgate at ff, 1.32 V, 105 C
draws about 0.3 nA at 0.55 V, from 0.8 nA at 0.30 V to 0.06 nA at 0.80 V (DC run of one
6/0.13 um pair with both terminals at one voltage). Most of it is gate tunnelling of the NMOS,
whose gate sits at 1.32 V over a 2.2 nm oxide; the rest is the PMOS gate and its well junctions.
Around vcm that is a conductance of about 1.2 nS to an AC ground, against 0.1 nS at tt. The OTA
supplies it through its input, so each on switch on an output adds an input error of about
1.2 nS/gm times the output. An off switch draws only its junction current, 0.19 nS a terminal,
and removing all tgate PMOS junctions moved the error by 0.003 mV.

The number of on switches on each output is not the same in the step that stores the error and the
steps that use it:

============ ==================================================== ==================
output       on switches (before the fix)                         store, use
============ ==================================================== ==================
main, outp   S1: b2po; S2: b2o, hps; S4: b1o, bpo, h2b            S1 1; S2 2, S4 3
hold, hop    P4, S3, S4: h2b; S1: h1b, bph; S2: h1b, b1h          S3, S4 1; S1, S2 2
============ ==================================================== ==================

Run without the tgates' gate current, the nominal error falls from 0.479 to 0.287 mV, the main OTA
input is within 0.003 mV from S1 to S4 and the hold output shortfall in S2 falls from 0.078 to
0.050 mV. Junction leakage, on the floating capacitors or on the outputs, is not the cause.

Fix
---

The hold network gets three tgates a side whose two terminals are both on an OTA output, so they
add an on switch's leakage and nothing else: on outp, one on ``hpz`` (P1, S1) and one on ``h1b``
(P1, P3, S1, S2); on hop, one on ``h2b`` (P2, P4, S3, S4, R4). outp then has three on switches in
S1, S2 and S4 and hop has two in every bit-cycle step. They add no bias current (their own leakage
is a few pA at tt); the three bottom-plate drivers each drive two more tgates. The cell stays on
the schematic. With the fix, ``signoff sim signoff/jalcyc.toml loop_hold loop_main --corner X``
gives these least margins, in degrees:

======================== ====== ======= ======
margin                   tt     ss_cold ff_hot
======================== ====== ======= ======
main OTA, phase          91.0   95.9    90.1
main OTA, common mode    90.8   92.9    89.5
hold OTA, phase          87.3   88.4    87.0
hold OTA, common mode    84.9   72.9    85.0
======================== ====== ======= ======

========================================================= ========= =========
run, with the fix                                         error_pos error_neg
========================================================= ========= =========
nominal                                                   -0.286    0.305
sample 32                                                 -0.364    0.376
sample 32, reltol=1e-4 and xtrtol=1                       -0.332    0.347
tt, nominal (before: -0.026 and 0.045)                    -0.028    0.046
========================================================= ========= =========

Eight samples at ff_hot, ``signoff sim signoff/jalcyc.toml residue --corner ff_hot --samples 8
-j 1``, error_mv of each sample (before: the same samples from a signoff run of the unchanged
cells with the same options):

====== ======== ======== ========= =========
sample before   after    after pos after neg
====== ======== ======== ========= =========
1      0.507    0.291    -0.154    0.291
2      0.575    0.314    -0.191    0.314
3      0.593    0.340    -0.079    0.340
4      0.521    0.355    -0.355    0.299
5      0.659    0.413    -0.211    0.413
6      0.561    0.332    -0.270    0.332
7      0.531    0.338    -0.338    0.248
8      0.492    0.326    -0.326    0.249
worst  0.659    0.413
====== ======== ======== ========= =========

The added instances shift the kit's mismatch draws of the devices netlisted after them, so a
sample number before and after is the same seed but not quite the same draw.

What is left
------------

Of the remaining 0.29 mV at nominal ff_hot, the largest items are in the residue network:

- The main OTA error that C_me holds through sampling is stored in P2 with two on switches on outp
  and read in P4 with three, so out at P4 differs from C1's charge by 0.07 to 0.1 mV at 0.45 V.
  The bench takes V(k) from out at P4, so this counts in full; in a conversion only S4 of the bit
  cycle feeds the next residue. A further leakage load on outp in P2 alone would need a residue
  network phase (for example ``xz``), which the hold network does not have.
- C2 loses 0.034 mV at +0.4 V (and gains 0.050 mV at -0.5 V) within 6 ns of the S3 edge, when t1x
  and t4x open. The gate-current diagnostic leaves it unchanged, so it is top-plate charge
  injection that depends on the output level.
- The hold output is still 0.05 mV short in S2. Run with the fix and without gate current in the
  hold OTA's input pair only (diagnostic), it is within 0.005 mV of V(k) and the nominal error is
  -0.229 and 0.258 mV. The loss does not grow at the slower clock: it comes while the hold OTA
  slews at the start of S1 and S2, when its booster output reaches ground, the fold node rises by
  0.4 V and gh dips to 0.10 V, and the input gates leak onto the floating gh.
  Halving the length of the hold OTA's input pair (0.5 to 0.25 um, same width) left the nominal
  error at -0.289 and 0.307 mV, so the leak does not follow the channel area (the gate overlap,
  which scales with width only, is the likely path), and the change was not kept. Keeping the
  cascode on through the slew, so that the fold node cannot rise, is the next thing to try.
- S2 settling leaves about 0.04 mV.

Second round on the hold side
-----------------------------

With the fix above, ``signoff sim signoff/jalcyc.toml residue --corner ff_hot --samples 8 -j 2``
gives 0.29 to 0.42 mV, and ff_hot sample 22 is still the worst of the 40 at 0.563 mV. We split each
sample's error into an odd part, (error_pos - error_neg)/2, which is the gain error of the
recharge, and an even part, (error_pos + error_neg)/2. The bench removes the reference step of the
two chains from V(k) = 0 but not their common offset, so the even part is mostly the stage's own
offset per cycle (the mean of the two zero chains' V(k+1) - 2 V(k)).

====== ========= ========= ====== ====== ===========
sample error_pos error_neg odd    even   zero chains
====== ========= ========= ====== ====== ===========
1      -0.158    0.291     -0.225 0.067  0.042
2      -0.198    0.324     -0.261 0.063  0.027
3      -0.093    0.342     -0.217 0.124  0.093
4      -0.359    0.302     -0.331 -0.029 -0.056
5      -0.210    0.416     -0.313 0.103  0.067
6      -0.337    0.387     -0.362 0.025  -0.001
7      -0.335    0.247     -0.291 -0.044 -0.067
8      -0.324    0.245     -0.284 -0.040 -0.051
22     -0.172    0.563     -0.368 0.195  0.159
====== ========= ========= ====== ====== ===========

Sample 22 has an ordinary gain error. It fails because the stage adds 0.16 mV of offset in every
recharge, nearly twice as much as any other sample above.

Every run below is the residue deck of ff_hot sample 1 of that signoff run with the seed set to 22
and more nodes saved, run straight in ngspice with the signoff start-up file, so it gives the same
0.563 mV as the signoff run. A change is added at the end of its subcircuit, so the other devices
keep their mismatch draws. Figures are in mV.

=============================================================== ========= ========= ====== =====
run, ff_hot sample 22                                           error_pos error_neg odd    even
=============================================================== ========= ========= ====== =====
as signed off                                                   -0.172    0.563     -0.368 0.195
hold OTA, one more PMOS source and NMOS sink unit a side (1 uA) -0.180    0.586     -0.383 0.203
hold network, gh to vssa 1 pF instead of 0.5 pF                 -0.122    0.521     -0.321 0.199
hold network, gh to vssa 1.5 pF                                 -0.130    0.519     -0.325 0.194
hold OTA without mismatch (diagnostic)                          -0.147    0.566     -0.356 0.209
=============================================================== ========= ========= ====== =====

The extra source and sink units make the sinks (5.5 units) larger than the whole tail (5 units),
so the fold node can no longer rise when the input pair steers the tail to one side. They do what
was asked of them: the fold node peaks at 0.33 V instead of 0.62 V, and the booster output stays
above 0.25 V through S2. The hold output at the end of S2 moves by 0.01 mV and the error grows by
0.02 mV, so the fold node is not where the hold output loses its 0.05 mV.

A larger capacitance from gh to vssa cuts the dip of gh during the slew from 0.20 to 0.13 V, and
sample 22 gains 0.045 mV. The hold output at the end of S2 does not change, though, and the gain
does not hold up over other samples. Run the same way from the decks of ff_hot samples 3 and 5,
the error went from 0.342 to 0.378 mV and from 0.416 to 0.385 mV. Drawn in the cell, so the
mismatch draws of the later devices shift, ``signoff sim signoff/jalcyc.toml residue --corner
ff_hot --samples 8 -j 2`` gave 0.307, 0.383, 0.425, 0.334, 0.433, 0.336, 0.356 and 0.348 mV for
samples 1 to 8, worse in the mean and in the worst sample. Neither change was kept.

Without mismatch in the hold OTA, sample 22 keeps its 0.17 mV offset, so the offset does not come
from the hold OTA. Its source is still to be found in the residue network, the main OTA or the
drivers.

What is left
------------

None of the hold-side changes takes sample 22 under 0.4 mV, and even a perfect hold output in S2
(0.03 to 0.07 mV short at 0.45 V in sample 22) would leave it near 0.5 mV. The items that remain
are in the residue network:

- the stage offset of 0.16 mV in sample 22, which is the difference between it and the other
  samples;
- the main OTA error stored on C_me in P2 with two on switches on outp and read in P4 with three,
  0.07 to 0.1 mV. The hold network cannot balance it, since every hold phase is in the same state
  in P2 and P4. A tgate with both terminals on out driven by a phase asserted in P2 and not in P4,
  S1, S2 or S4 would balance it, and no present phase fits, so it needs a new sequencer phase;
- C2 top-plate injection at the S3 edge, about 0.03 mV;
- S2 settling, about 0.04 mV.

Third round: sampling settling
------------------------------

To find where the odd part comes from, the residue deck of ff_hot sample 26 (0.575 mV, the worst of
the 40) was run with more nodes saved, and each chain's error was split by step. The bench sets
V(k) to out at the end of P4, and V(k+1) is C1's charge after S4, which C1 takes from its own
charge at the end of S1 plus the hold output in S2. So the error is the sum of three terms: A, C1's
voltage in S1 less out at P4; B, the hold output in S2 less out at P4; and R, what the S2 to S4
transfer adds beyond the reference step of the two zero chains. Odd parts in mV:

====================================================== ====== ====== ====== ======
run, ff_hot sample 26                                  A      B      R      odd
====================================================== ====== ====== ====== ======
as signed off                                          -0.094 -0.072 -0.191 -0.360
no gate current in any MOS (diagnostic)                -0.108 -0.020 -0.069 -0.200
no gate current in the tgates and nswitches only       --     --     --     -0.306
====================================================== ====== ====== ====== ======

A is the largest term that gate current does not explain. It is out at P4 less C1's voltage,
0.14 mV at 0.45 V, less the 0.046 mV that C1 gains while it floats in S1. C_me stores the main OTA's
input error at the end of P2 and P3 and P4 use it, and the input differs by 0.16 mV (odd) between
the two. P2 has not settled. At the P2 edge the empty C2_pre closes the loop, out falls to near
zero, and the OTA then climbs back to Vin C4_pre/C2_pre through a feedback factor of about 1/6
(C_me loads g). The input falls from -68 mV to the end value with a time constant of about 355 ns,
so after one period of 2.27 us it is still 0.13 mV from its settled value. In the bit cycle S1
makes only a small step from V(k) to the prediction, and there the input at S2 and S4 is within
0.01 mV of the one stored in S1. The input pair runs in weak inversion from a fixed bias current,
so its gm falls as the temperature rises, which is why the tail is longest at ff_hot.

Two more tail units and one more sink unit a side, added at the top level of the same deck so that
no mismatch draw moved (diagnostic), took the stored error to within 0.012 mV of the P4 input and
A to +0.042 mV (C1's drift alone). Sample 26 went from -0.144 and 0.575 mV to -0.049 and 0.474 mV,
and sample 22 from 0.573 to 0.458 mV. R grew by 0.044 mV in the same run, which we have not
traced.

Fix
~~~

The main OTA's tail has eight units (4 uA) instead of six, and each fold node one more sink unit,
so the cascodes keep their 1.5 uA. At ff_hot the loop bench now gives 609 kHz of unity-gain
frequency in P2, a time constant of 260 ns. The added units shift the mismatch draws of every
device netlisted after them, so a sample before and after is the same seed but another draw.

Samples 1 to 4 below are from ``signoff sim signoff/jalcyc.toml residue --corner ff_hot --samples 4
-j 2`` (1 and 2 before, from the same command on the unchanged cells), the others from its deck run
with the seed changed. Figures in mV:

====== ========= ========= ======== ========= ========= ========
sample before pos before neg before   after pos after neg after
====== ========= ========= ======== ========= ========= ========
1      -0.236    0.351     0.351    -0.158    0.290     0.290
2      -0.264    0.357     0.357    -0.248    0.251     0.251
3      -0.189    0.481     0.481    -0.269    0.255     0.269
4      -0.374    0.323     0.374    -0.257    0.279     0.279
5      -0.247    0.405     0.405    -0.240    0.294     0.294
6      -0.368    0.343     0.368    -0.366    0.186     0.366
7                                   -0.355    0.146     0.355
22     -0.163    0.573     0.573    -0.288    0.259     0.288
26     -0.144    0.575     0.575    -0.349    0.176     0.349
====== ========= ========= ======== ========= ========= ========

At tt, samples 1 and 2 read -0.034 and 0.073 mV and -0.042 and 0.109 mV on the unchanged cells.
With the fix, sample 2 reads -0.044 and 0.031 mV. Sample 1 stopped at 25.2 us with a time step too
small, 20 ns after the S4 edge, while ``gcp`` was at ground and the p fold node at 0.69 V, the stop
described in Run times, Stops at ss_cold. At ss_cold, samples 1, 2, 9 and 40 stop with the fix
(sample 9 at 57.2 us with ``gcn`` at ground, and also with chgtol at its default). On the unchanged
cells samples 1 and 2 stop too, and sample 9 reads -0.068 and 0.111 mV. So we have no ss_cold
figure with the fix.

The back-to-back conversion at tt gives 0.3 LSB (0.7 before) and 22.3 uW (21.1 before).
``signoff sim signoff/jalcyc.toml loop_main --corner X`` gives these least margins, in degrees:

======================== ====== ======= ======
margin                   tt     ss_cold ff_hot
======================== ====== ======= ======
main OTA, phase          90.8   97.4    89.3
main OTA, common mode    90.7   90.5    89.0
======================== ====== ======= ======

A variant with the sinks matched to the whole tail (eight units a side) and a fourth PMOS source
unit a side, 2 uA more in all, gave 0.386 mV on ff_hot sample 26 instead of 0.349 mV. ``gcp`` still
reached ground during the slews at tt, and ss_cold sample 9 still stopped, so it was not kept.

What is left
~~~~~~~~~~~~

The odd part is still -0.22 to -0.28 mV in every ff_hot sample above, and the worst sample is now
0.366 mV. In sample 26 with the diagnostic
units, A is +0.042 mV, B -0.069 mV (the hold output's loss in S2, which gate current causes) and R
-0.235 mV. On the unchanged cells gate current made about 0.12 mV of R. Where that current lands
between S2 and S4 is not yet known.

The fix leaves the sinks (3.5 uA a side) below the whole tail (4 uA), so the fold node rises further
during a slew than before. The clamp on the booster outputs has to cover that, and ss_cold needs a
residue run once both are in.

In the whole run of commit b0a321c (run I), with the booster clamps as well (Main OTA boosters on
the rail during a slew), all 40 ff_hot samples ran and the worst was sample 15 at 0.403 mV, under
the 0.5 mV limit but just short of 0.4 mV. At tt and ss_cold every sample that ran gave at most
0.105 mV, but 4 tt and 25 ss_cold runs stopped with a time step too small (Run times), so the row is
still not met as a whole. This was the third attempt on the row.
