Wiring budget of the residue stage
==================================

The drawn residue stage carries about 5.9 pF of wiring capacitance in its extraction, spread over
3243 capacitors. Most of it sits on nets where the charge model of the switch table says it cannot
matter (summing nodes to ground, bottom plates to ground), and a few femtofarads between bottom
plates and summing nodes set most of the residue error of the extraction. A smaller part comes from
the difference between the p and n twins of a net pair, which acts through common-mode steps. Over
mismatch samples, the couplings from the main OTA's input to the replica top plates matter most,
because they let the OTA's offset through predictive CDS. This note shows how the charge model takes the extracted capacitors as terms on both sides of the stage,
how well it reproduces the residue bench, and what budget each group of wiring gets inside the
residue error allocation.

Terms in the charge model
-------------------------

``model/wiring.py`` reads the stage's extracted netlist (the ``netlists/residue_stage.spice`` of a
run folder) and classifies every net by name:

============== ==========================================================================
class          nets
============== ==========================================================================
summing        gp, gn, and the nets of x and of every top plate (xnet_x_p, xnet_t1_p,
               xnet_t4_p, xnet_tp_p, xnet_r2_p, xnet_r4_p and their n twins)
bottom plate   xnet_b1, xnet_b2, xnet_b4, xnet_bp, xnet_b2p and xnet_b4p of each side
output         outp, outn
hold output    hop, hon
CMFB           the main OTA's sense plates xota_ta_p, xota_ta_n, xota_tb_p, xota_tb_n, its
               bank plates xota_ba, xota_bb and its sink line xota_cmg
ground         vssa, vdda, vcm, vcmi, vrefp, vrefn, the bias lines, vinp and vinn
other          phase lines and the other OTA inner nodes
============== ==========================================================================

Each capacitor falls into one group by the classes of its two nets, in either order. Any capacitor
on a CMFB net goes to the CMFB group, and pairs with an "other" net or between two ground nets go
to the rest, so every capacitor is counted once and the groups add up to the netlist. A capacitor
line that does not read ``Cname net net value`` stops the reader with its file and line number.

``model/charge_model.py`` solves every state of the switch table on both sides of the stage. Each
side is a single-ended circuit of plates and nets at their real levels (vcm 0.55 V, vcmi 0.306 V,
vrefp 0.80 V, vrefn 0.30 V, vinp and vinn at vcm plus and minus half the input). The two sides are
coupled by the hold OTA's crossed output (hold_x is hon on the p side and hop on the n side), by
both OTAs and by every wiring capacitor from a p net to an n net. Every extracted capacitor enters
once, at its full value, between its own two nets, so a p-side capacitor without an n twin is
carried as it is drawn. Quiet nets are constant, so all of them stand in as one ground.

The OTAs are differential. Each obeys outp - outn = -A (gp - gn - Vos). The hold OTA's CMFB holds
hop + hon = 2 vcm. The main OTA's switched-capacitor CMFB is modelled with its two banks of
97.3 fF sense capacitors (8 um cap_cmim). In each step one bank senses the outputs onto the sink
line while the other is refreshed between vcm and vbn. The sequencer's CMFB toggle runs free from
reset and swaps the banks every clock period. The benches hold start high from reset, so every
conversion starts an even number of periods after it, bank B senses in P1, P3, S1 and S3 and bank
A in P2, P4, S2 and S4, and the model takes that order. The CMFB
loop holds the sink line where the sinks balance the sources, so the charge that the sensing bank
brings onto it sets outp + outn. With equal banks this is exactly 2 vcm.

The banks sit in a row each, so no track of one bank runs under the other bank's plates, and the
couplings from a bank plate to the other bank's sense plates are now 3.95 fF (xota_ba to
xota_tb_p) and 0.19 fF or less. That coupling and the 2.3 fF by which xota_bb couples more to
xota_tb_n than to xota_tb_p still give the banks unequal weights, so the output common mode
follows the differential output by about 5.5 mV per volt, and a bank also remembers the outputs of
the step before. The bench shows this directly (run R13 below). At the end of S2 of the two zero
chains the output common mode is 551.5 and 556.9 mV for outputs of -0.49 and +0.49 V, and the
model gives 547.3 and 552.7 mV. In the chains from 0 V the model's common mode of x agrees with the
bench within 2 mV and that of g within 10 mV, and its output common mode runs 3.4 to 4.5 mV below
the bench, which is the offset of the sink line above vbn.

The stage starts at rest, with the OTA inputs and every plate that switches to them or to vcmi on
vcmi, the CMFB bank plates on vbn and everything else on vcm. The residue bench starts otherwise.
Its deck sets the quiet nodes to their nominal levels and runs without an operating point, and the
bias network takes the first periods to settle, so vcmi is 408 mV at the end of the first P1 at tt
and comes within 3 mV of its final level only in the second chain. The main OTA's input common mode
is never reset in the bench (only R4 does that), and the start-up leaves it at 193.8 mV at the end
of the first P1. For a run of the bench, the model can therefore start from the bench's start-up
instead: g at the bench's common mode at the end of the first P1, every other island at rest on
the first step's vcmi, and vcmi in every step at the level that the bench had 40 ns before the
step's end. These levels are read from a rerun of the residue deck that also writes vcmi, gp and gn
(R13, R16 and R17 below).

With equal twins and equal banks the two-sided stage gives exactly the differential half circuit
of the switch table, which the older interface (``Wire`` entries) still builds. Phase lines and the other OTA inner nodes are not model
nets, so capacitors on them are reported and not modelled. The designed capacitors are 0.25 pF
units of cap_cmim (247.8 fF at tt with the perimeter term, area scaled by 1.1 at ss_cold and 0.9
at ff_hot). The wiring capacitors are plain C elements, and the netlists of the runs at the three
corners are identical, so the same wiring applies at every corner. The OTA gain is set to 77 dB at
every corner, with no offset.

Groups of the drawn stage
-------------------------

From the extraction that the tt residue run simulated (run R1 below), in fF:

================================ ===== ======= ====== ====== ====== ======= =========
group                            count total   p      n      cross  p - n   modelled
================================ ===== ======= ====== ====== ====== ======= =========
bottom plates to summing nodes   168   103.28  38.72  37.85  26.70  +0.87   yes
bottom plates to outputs         24    92.68   34.17  57.13  1.38   -22.96  yes
bottom plates to hold outputs    24    30.10   0.36   0.41   29.34  -0.05   yes
bottom plates to each other      66    454.13  100.13 99.93  254.07 +0.20   yes
bottom plates to ground          121   792.71  358.56 433.20 0.95   -74.63  yes
summing nodes to each other      91    250.38  81.41  80.52  88.45  +0.89   yes
summing nodes to ground          38    1635.65 820.62 815.02 0.00   +5.60   yes
outputs to hold outputs          4     18.09   9.32   8.04   0.73   +1.28   yes
outputs to ground                22    49.51   22.89  26.42  0.20   -3.53   yes
hold outputs to ground           20    16.07   7.59   8.31   0.17   -0.72   yes
output to output                 1     0.30                  0.30           yes
hold output to hold output       1     0.36                  0.36           yes
CMFB nets                        522   329.86  109.99 113.07 12.62  -3.08   286.3 fF
rest                             2140  2140.79 92.37  88.18  23.69  +4.19   462.2 fF
all                              3243  5913.89
================================ ===== ======= ====== ====== ====== ======= =========

Summing nodes to outputs hold one capacitor of under 0.01 fF and summing nodes to hold outputs
none. Of the rest, 462.2 fF lie between two quiet nets and cannot matter, and the remainder touches
phase lines or OTA inner nodes.

Reproduction
------------

The runs, all of the nominal sample (seed 1), are:

.. list-table::
   :header-rows: 1

   * - run
     - command
     - stage
   * - R1
     - ``signoff sim signoff/jalcyc.toml residue --corner tt --samples 0 -j 1 --out build/wiring_runs/residue_tt_ext``
     - extracted
   * - R2
     - the same with ``--schematic``, out ``build/wiring_runs/residue_tt_sch``
     - schematic
   * - R3
     - as R1 at ``--corner ss_cold``, out ``build/wiring_runs/residue_ss_cold_ext``
     - extracted
   * - R4
     - as R2 at ss_cold, out ``build/wiring_runs/residue_ss_cold_sch``
     - schematic
   * - R5
     - as R1 at ``--corner ff_hot``, out ``build/wiring_runs/residue_ff_hot_ext``
     - extracted
   * - R6
     - as R2 at ff_hot, out ``build/wiring_runs/residue_ff_hot_sch``
     - schematic
   * - R7
     - ``signoff sim signoff/jalcyc.toml conversion --corner tt --at vin=0.45 -j 1 --out build/wiring_runs/conv_tt``
     - extracted
   * - R8
     - the same with ``--schematic``, out ``build/wiring_runs/conv_tt_sch``
     - schematic
   * - R9
     - R1's deck with every p/n pair of the stage set to its mean, written by ``--symmetric`` (below) to ``build/wiring_runs/symmetric_tt`` and run there with ``ngspice -b run.sp``
     - extracted, symmetric
   * - R10
     - as R9 for the groups of summing nodes, bottom plates to each other and the rest only (``build/wiring_runs/symmetric_summing_tt``)
     - extracted, part symmetric
   * - R11
     - as R9 for the groups on outputs, hold outputs and CMFB nets only (``build/wiring_runs/symmetric_outputs_tt``)
     - extracted, part symmetric
   * - R12
     - as R9 for summing nodes to ground only (``build/wiring_runs/symmetric_summing_ground_tt``)
     - extracted, part symmetric
   * - R13
     - R1's deck, also writing outp, outn, hop, hon, gp, gn, x_p, x_n, vcmi, vcm, vrefp and vrefn (``build/wiring_runs/probe_tt``)
     - extracted
   * - R14
     - R1's deck with ``warm`` raised from 4 to 20 periods and the run 16 periods longer, so four bit cycles with b = +1 follow the warm-up's P4 (``build/wiring_runs/warm16_tt_ext``)
     - extracted
   * - R15
     - R2's deck changed as R14 (``build/wiring_runs/warm16_tt_sch``)
     - schematic
   * - R16
     - R3's deck, writing the same as R13 (``build/wiring_runs/probe_ss_cold``)
     - extracted
   * - R17
     - R5's deck, writing the same as R13 (``build/wiring_runs/probe_ff_hot``)
     - extracted

The model's figure is the change that the wiring read from the run's own netlist makes to the
model's residue bench, which runs the bench's sequence (warm-up, then +0.45 V with b = +1,
-0.45 V with b = -1 and two chains from 0 V that give the reference step). The bench's figure is
the extracted run less the schematic run. Both in mV, with the model started at rest and from the
bench's start-up:

======= ========= ================ ======= ======= ======= ============= =======
corner  runs      figure           bench   at rest gap     from start-up gap
======= ========= ================ ======= ======= ======= ============= =======
tt      R1, R2    error at +0.45 V +0.2452 +0.3307 +0.0856 +0.2753       +0.0302
tt      R1, R2    error at -0.45 V -0.3496 -0.3299 +0.0198 -0.3526       -0.0030
tt      R1, R2    reference step   -0.3623 -0.3716 -0.0093 -0.3690       -0.0067
ss_cold R3, R4    error at +0.45 V +0.2407 +0.2995 +0.0588 +0.2513       +0.0106
ss_cold R3, R4    error at -0.45 V -0.3117 -0.2987 +0.0130 -0.3191       -0.0073
ss_cold R3, R4    reference step   -0.3325 -0.3378 -0.0052 -0.3355       -0.0029
ff_hot  R5, R6    error at +0.45 V +0.2316 +0.3692 +0.1377 +0.2952       +0.0637
ff_hot  R5, R6    error at -0.45 V -0.4102 -0.3682 +0.0420 -0.3964       +0.0138
ff_hot  R5, R6    reference step   -0.3889 -0.4130 -0.0241 -0.4098       -0.0208
tt      R14, R15  error at +0.45 V +0.3014 +0.3300 +0.0286
tt      R14, R15  error at -0.45 V -0.3218 -0.3301 -0.0083
tt      R14, R15  reference step   -0.3656 -0.3716 -0.0060
======= ========= ================ ======= ======= ======= ============= =======

The start-up levels come from R13 at tt, R16 at ss_cold and R17 at ff_hot, which repeat R1, R3 and
R5 to the last digit. Started from the bench's start-up, the model reproduces the bench within
0.031 mV at tt and 0.011 mV at ss_cold at both inputs, and within 0.007 mV in the reference step.
At ff_hot it misses +0.45 V by 0.064 mV and the reference step by 0.021 mV, and the OTA gain there
was not measured. Started at rest it gets -0.45 V within 0.020 mV and the reference step within
0.010 mV at tt and ss_cold, and -0.45 V within 0.042 mV at ff_hot, but it misses +0.45 V by 0.06
to 0.14 mV. The reference step moves by +0.008 mV with the imbalance in the model and by
+0.013 mV in the bench (R1 against R9).

The +0.45 V chain is the first after the four-period warm-up, so it carries most of the start-up.
In the bench (R13) g falls by 27 mV at that chain's P1, where the model at rest keeps it within
1 mV, and x sits 4.5 to 9.6 mV above the model from P3 to S3, and through the -0.45 V chain g still
runs 10 to 29 mV below the model at rest. The p/n difference of the summing nodes' load to ground
turns these steps into a differential error. With four more bit cycles of warm-up (R14 against
R15) the bench's change at +0.45 V rises by 0.056 mV while the schematic run moves by 0.002 mV, and
the model at rest is then within 0.029 mV at +0.45 V and 0.008 mV at -0.45 V.

The symmetric decks show what the model carries (tt, bench less R2, and the model at rest and from
the bench's start-up, mV):

======== ======================= ===================== ===================== =====================
run      pairs set to their mean +0.45 V               -0.45 V               reference step
                                 bench, rest, start-up bench, rest, start-up bench, rest, start-up
======== ======================= ===================== ===================== =====================
R9       all                     +0.317 +0.322 +0.322  -0.311 -0.322 -0.322  -0.376 -0.380 -0.380
R10      summing, plates, rest   +0.316 +0.321 +0.321  -0.310 -0.321 -0.321  -0.376 -0.380 -0.380
R11      outputs and CMFB        +0.236 +0.322 +0.267  -0.346 -0.322 -0.345  -0.370 -0.379 -0.377
R12      summing nodes to ground +0.275 +0.325 +0.288  -0.334 -0.324 -0.338  -0.371 -0.378 -0.377
======== ======================= ===================== ===================== =====================

With every pair at its mean the model is within 0.012 mV of the bench, whatever its start. R11
balances the CMFB, which removes the whole imbalance term of the model at rest, yet the bench keeps
an even part of -0.055 mV (an error of the same sign at both inputs). Started from the bench's
start-up the model gives it too, within 0.016 mV. So the imbalance acts through two kinds of
common-mode step on the summing nodes, those that the CMFB's unequal banks bring in every cycle and
those of the bench's start-up, and the summing nodes' unequal load to ground turns both into a
differential error. The model's V(1) moves by only a quarter as much as the bench's (+0.086 against
+0.351 mV in R7 against R8, below), so part of the sampling is not modelled, but it cancels from the
residue error.

In the tt conversion of +0.45 V on the extraction (R7), every residue after the first lies on
2 V(k) - b g Vref, with g Vref taken from each cycle as b (2 V(k) - V(k+1)), and read 40 ns before
the edges that end P4 and each S4. The model converts +0.45 V from a stage at rest, as after
start-up, with C2 = C1 as in the converter:

======================= ======= =============================================== ======== =======
source                  V(1)    g Vref of cycles 2 to 9                          mean     shift
======================= ======= =============================================== ======== =======
bench, extracted (R7)   450.365 499.338 499.438 499.585 499.398 499.607         499.473  -0.527
                                499.344 499.500 499.574
bench, schematic (R8)   450.014 500.002 500.013 500.041 500.017 500.042         500.024  +0.024
                                500.017 500.042 500.017
model with the wiring   450.086 499.376 499.444 499.580 499.402 499.598         499.475  -0.525
                                499.365 499.524 499.512
======================= ======= =============================================== ======== =======

The model gives a g Vref shift of -0.525 mV against -0.527 mV in R7 (-0.551 mV against the
schematic run R8), so it matches within 0.03 mV, and it follows the bench from cycle to cycle
within 0.06 mV.

Sensitivities
-------------

Each group is scaled by 5% as drawn in the model, on the stage with every pair at its mean. The
signed sensitivity of the residue error, in uV per fF of the group's total, at +0.45 V and -0.45 V:

================================ ============== ============== ==============
group                            tt             ss_cold        ff_hot
================================ ============== ============== ==============
bottom plates to summing nodes   +2.843/-2.843  +2.578/-2.577  +3.169/-3.169
bottom plates to outputs         +0.304/-0.306  +0.278/-0.280  +0.335/-0.337
bottom plates to hold outputs    -0.025/+0.025  -0.023/+0.023  -0.028/+0.028
bottom plates to each other      -0.014/+0.015  -0.013/+0.013  -0.016/+0.016
bottom plates to ground          -0.009/+0.009  -0.008/+0.008  -0.009/+0.009
summing nodes to each other      +0.099/-0.099  +0.090/-0.090  +0.109/-0.109
summing nodes to ground          -0.000/+0.000  -0.001/+0.001  +0.001/-0.001
================================ ============== ============== ==============

The other groups join two driven nets or nets that the model does not hold and have no
sensitivity at their mean. They load the OTAs, which is the business of the settling line. Inside
the first group, a crossed pair acts exactly against its same-side twin, and the pairs that move
a bottom plate while a summing island floats reach several hundred uV per fF (C_pre bottom to x,
crossed, 2.80 fF at +679 uV/fF; C_pre bottom to g, crossed, 0.88 fF at +1151 uV/fF, and its
same-side twin, 0.65 fF, at -1150 uV/fF). The first group's +294 uV is what is left of several mV
of opposite shares, so the layout must balance each same-side coupling against its crossed twin
rather than cut the group's total.

The p/n imbalance is a sensitivity per twin pair, in uV per fF of difference between the p twin
and the n twin, taken on the drawn stage. The largest by their share at tt:

======================== ======= ======= ============== ============== ============== ==========
twin pair (p side)       p fF    n fF    tt             ss_cold        ff_hot         share, tt
======================== ======= ======= ============== ============== ============== ==========
xota_ba to xota_tb_p     3.95    0.12    +3.98/-3.99    +3.36/-3.37    +4.79/-4.81    +15.3
xota_cmg to xota_ta_p    1.43    0.21    -4.01/+4.33    -3.39/+3.66    -4.82/+5.20    -4.9
gp to quiet nets         131.46  126.94  +0.88/-0.91    +0.75/-0.77    +1.06/-1.10    +4.0
x_p to vssa              201.31  197.79  +0.37/-0.38    +0.31/-0.32    +0.45/-0.46    +1.3
C1 bottom to xota_ba     0.12    0.04    -15.29/+15.35  -13.07/+13.13  -18.11/+18.19  -1.2
C2 bottom to xota_ba     0.10    0.03    +15.10/-15.17  +12.92/-12.98  +17.89/-17.97  +1.0
xota_ba to xota_ta_p     14.79   14.56   -4.23/+4.34    -3.57/+3.67    -5.08/+5.22    -0.9
======================== ======= ======= ============== ============== ============== ==========

The share is the sensitivity times p - n, in uV at +0.45 V. Set one group's pairs to their mean
and the error changes by the group's whole share:

================================ ============== ============== ==============
group                            tt             ss_cold        ff_hot
================================ ============== ============== ==============
bottom plates to summing nodes   +1.7/-1.8      +1.5/-1.5      +2.1/-2.1
bottom plates to outputs         -0.8/+0.8      -0.7/+0.7      -0.8/+0.8
summing nodes to each other      +1.6/-0.6      +1.4/-0.5      +2.0/-0.7
summing nodes to ground          +6.0/-6.2      +5.1/-5.2      +7.3/-7.5
CMFB nets                        +9.1/-8.2      +7.6/-6.9      +10.9/-9.9
all groups                       +8.7/-7.8      +7.3/-6.5      +10.5/-9.5
================================ ============== ============== ==============

The two large shares are one product. The CMFB's unequal banks make the output common mode follow
the differential output, the bottom plates carry it onto the summing nodes, and the unequal load of
the summing nodes to ground turns it into a differential error. Setting either side of the product
to its mean removes most of it (-0.4 uV left with the CMFB balanced, +2.7 uV with the summing
nodes' ground load balanced), and the first-order sum over all 150 pairs (+17.6 uV at +0.45 V)
counts it about twice.

Budget
------

The residue error allocation gives, at +0.45 V, CDS residual 0.05, settling of S1, S2 and S4 0.10
short, hold OTA 0.10 (short at ff_hot), charge injection 0.07, leakage 0.05 short and mismatch
spread 0.06 mV. Taking the short lines as negative and the others at either sign, the worst sample
stays within 0.4 mV when the wiring line lies between +0.03 and +0.27 mV at tt and ss_cold, and
between +0.03 and +0.47 mV at ff_hot, with the mirror window at -0.45 V. The wiring line is the
extraction's change of the residue error, the groups at their mean plus the p/n imbalance.

We give the imbalance +-0.03 mV. The groups at their mean are then scaled together, which keeps the
drawn balance, to the factor that leaves the most margin over the three corners and both inputs,
and the margin left is split over the groups in proportion to their shares. This gives every group
0.475 of its present share, within +-43%. In uV at +0.45 V (the share at -0.45 V is the negative):

================================ ======== ======== ============== ============== ============== ==============
group                            now (fF) now, tt  budget, tt     ss_cold        ff_hot         fF as drawn
================================ ======== ======== ============== ============== ============== ==============
bottom plates to summing nodes   103.3    +293.6   +79.2 to +199  +71.8 to +181  +88.2 to +222  27.8 to 70.2
bottom plates to outputs         92.7     +28.2    +7.6 to +19.1  +6.9 to +17.5  +8.4 to +21.1  25.0 to 63.0
summing nodes to each other      250.4    +24.7    +6.7 to +16.8  +6.1 to +15.3  +7.4 to +18.5  67.5 to 170.1
bottom plates to ground          792.7    -6.8     -4.6 to -1.8   -4.2 to -1.7   -5.1 to -2.0   214 to 539
bottom plates to each other      454.1    -6.4     -4.4 to -1.7   -4.0 to -1.6   -4.9 to -1.9   122 to 309
bottom plates to hold outputs    30.1     -0.8     -0.5 to -0.2   -0.5 to -0.2   -0.6 to -0.2   8.1 to 20.5
p/n imbalance, modelled                   +8.7     -30 to +30     -30 to +30     -30 to +30
sum of groups at their mean               +332     +82 to +236    +74 to +214    +91 to +250
================================ ======== ======== ============== ============== ============== ==============

Summing nodes to ground and the modelled CMFB nets add under 1 uV at their mean and get no
budget. The model run with every group at the centre gives +0.150, +0.137 and +0.167 mV at tt,
ss_cold and ff_hot, and with every group at the end of its tolerance that raises or lowers the
error, +0.082 to +0.236 mV at tt, +0.074 to +0.214 mV at ss_cold and +0.091 to +0.250 mV at ff_hot,
inside the windows less the imbalance share.

An imbalance budget is expressed per twin pair, as the largest difference p - n in fF of either
sign, from the pair's sensitivity in uV per fF of difference. The imbalance line is the modelled
share of the whole stage (the drawn stage less the same with every pair at its mean), which must
stay within +-0.03 mV at every corner and both inputs. Because the largest terms form a product, the pairs
cannot be budgeted one by one against a share each. Balancing the CMFB's cross-bank couplings
(xota_ba to xota_tb_p against xota_tb_n, xota_bb to xota_ta_n against xota_ta_p) to within 1 fF
would leave at most 3.5 uV of modelled imbalance at tt and 4.2 uV at ff_hot with the summing nodes
as drawn, and balancing every coupling of the sense plates to the bank plates and the sink line to
within 1 fF would leave 2.5 and 3.0 uV.

The present stage is over budget in one place. Its groups at their mean make the recharge about
0.07% high, twice the 0.15 mV centre. Its modelled imbalance gives +0.009 and -0.008 mV at tt and
+0.011 and -0.010 mV at ff_hot, inside the 0.03 mV. The residue bench adds the start-up term of
its first chains (R11 and R12 against the model from the start-up), which a converter in steady
operation does not have and which this budget does not bound. The fF ranges hold only for the
drawn mix of pairs. A new extraction is judged by its shares, which the command below prints.

Offset through the summing-node couplings
-----------------------------------------

The nominal sample shows only part of the extraction's error. Over the 40 mismatch samples of the
whole run J (the README's Results), the odd part of the error, (error_pos - error_neg)/2, stays
within 0.006 to 0.017 mV of its mean (0.278, 0.270 and 0.095 mV at tt, ss_cold and ff_hot), while
the even part, (error_pos + error_neg)/2, spreads with a sigma of 0.125, 0.113 and 0.158 mV. The
even part is what takes the worst sample over 0.5 mV at every corner. On the schematic the worst
of the same row was 0.105 mV at tt (run I).

The charge model gives the cause. With the extracted wiring of run J at tt, a main OTA offset of
+3 mV moves the error at both inputs by +0.141 mV, 47 uV per mV, against 1.5 uV per mV without
wiring, and a hold OTA offset of +3 mV moves it by 0.0006 mV. Taking out the summing-node to
summing-node group alone brings the main OTA's figure to 0.6 uV per mV, and no other group moves
it by more than 0.009 mV. Within that group, the couplings from the OTA input to the replica top
plates (r2, r4 and tp) carry all of it. They are 28.1 fF on the p side and 27.3 fF on the n side,
and taking them out brings the figure to 0.4 uV per mV. Taken out one at a time, per 3 mV:

========================= ======= =====================
pair                      fF      change when taken out
========================= ======= =====================
gp to xnet_r4_p           9.73    -0.028 mV
gp to xnet_tp_p           8.14    -0.027 mV
gp to xnet_r2_p           8.17    -0.023 mV
gn to xnet_r4_n           9.49    -0.027 mV
gp to xnet_x_p            32.54   +0.000 mV
========================= ======= =====================

The replica top plates sit on g in S1, so a coupling between them and g is shorted while C_me
stores the OTA's error, and it loads g from vcmi in S2 and S4, when the plates are emptied. The
summing node then has another capacitance in the transfer than in the prediction, and predictive
CDS no longer cancels the offset. A coupling from g to x, which sits across C_me in every step,
does nothing.

For the mismatch line of the allocation (0.06 mV as 2.25 sigma over 40 samples) the even part must
come to a sigma of 0.027 mV. With the main OTA's offset spread that the run implies (about 2.7 mV
sigma at tt, the even sigma over 47 uV per mV), the offset sensitivity must fall to 10 uV per mV,
so the couplings from g to the replica top plates must stay under about 6 fF a side in all
(1.7 uV per mV for each fF), against 28 fF now. This is the largest single item for the next
layout round.

Second layout round
-------------------

In the second layout round the NMOS switches' summing tracks moved to a shielded band of their own
just over the switches, each C_me block takes its top plate from its outer column, and ground
shields on TopMetal1 separate the C_me units from the replica units beside and above them. Two
column gaps grew by 1.2 um for the shields and the row gaps by 3 um, and the stage measures 337.7 x
331.4 um. With ``signoff extract`` and ``python3 -m model.wiring`` on the new extraction, the
couplings from g to the replica top plates are 3.40 fF on the p side and 2.57 fF on the n side
(28.1 and 27.3 before), and the charge model passes the main OTA's offset at 5.5 uV per mV at tt
(47 before). The groups at their mean give +0.146, +0.133 and +0.163 mV at +0.45 V at tt, ss_cold
and ff_hot, at the budget's centre. Bottom plates to summing nodes fell from 103.3 to 97.9 fF and
its share from +294 to +180 uV, inside its budget. Two groups (bottom plates to outputs, summing
nodes to each other) changed sign with the new mix of pairs and now sit outside their own windows,
although their sum is inside. The p/n imbalance is +11.3 uV at tt. Eight residue samples at tt
(``signoff sim`` with ``--samples 8``) gave 0.109 to 0.194 mV, against 0.289 to 0.615 mV for the
same samples of the first round. The tables above describe the first round's extraction.

Use
---

.. code-block:: text

   python3 -m model.wiring RUN/netlists/residue_stage.spice \
       --corner ss_cold=RUN_SS/netlists/residue_stage.spice --corner ff_hot=RUN_FF/netlists/residue_stage.spice
   python3 -m model.wiring NETLIST --residue EXTRACTED_RUN SCHEMATIC_RUN [--warm-cycles 4] [--start-up PROBE_RUN]
   python3 -m model.wiring NETLIST --conversion EXTRACTED_RUN [SCHEMATIC_RUN]
   python3 -m model.wiring NETLIST --symmetric RUN/spec/residue/tt NEW_FOLDER [GROUP ...]

The first prints the groups, both kinds of sensitivity, the largest pairs, the imbalance shares
and the budget (about 15 s). Where no ``--corner`` netlist is given, the tt netlist stands in. The
second and third print the reproduction tables above from the run folders. ``--warm-cycles``
reads a rerun of the residue deck with a longer warm-up, such as R14 and R15, and ``--start-up``
adds the model started from the bench's start-up, read from a rerun such as R13. The last writes a
copy of a residue run's deck with the p/n pairs of the given groups (all when none is given) set
to their mean. Copy the run's ``spice/.spiceinit`` into the new folder and run ``ngspice -b run.sp``
there, then ``--residue NEW_FOLDER SCHEMATIC_RUN`` with ``NEW_FOLDER/residue_stage.spice`` as the
netlist reads its ``residue.txt``.

Not done
--------

The model reproduces the bench within 0.05 mV only when it is started from the bench's start-up,
and at ff_hot not even then at +0.45 V. The sensitivities and the budget are those of the model at
rest, that is of a converter in steady operation, and they do not bound the start-up term of the
residue bench. The symmetric decks and the longer warm-up were run at tt only. The sensitivities
are those of the nominal sample at 77 dB of gain at every corner, since the OTA gain at ss_cold and
ff_hot was not measured here. No mismatch sample and no conversion at ss_cold or ff_hot was run.
