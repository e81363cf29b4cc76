Jalcyc switch table
===================

Jalcyc reuses one residue stage for every bit. The main OTA and the residue network form
V(k+1) = 2 V(k) - b(k) Vref, and the hold OTA supplies -V(k) through its crossed outputs so that the
residue capacitor C1 is recharged from V(k) to -V(k). Every step is one clock period of 2.273 us.
The sequencer changes state on the rising clock edge and each phase reaches its switches through a
phase driver. Drivers of top-plate switches turn off within 1 ns of the edge, drivers of
bottom-plate switches about 5 ns after it, and both turn on after a 20 ns dead time.

This page is the reference for the sequencer's decode (``rtl/sequencer.sv``), the charge model
(``model/switch_table.py``, which holds the same table as data) and the two networks
(``cells/residue_network.sp``, ``cells/hold_network.sp``).

Nodes
-----

Voltages below are differential (p side minus n side), so vcm and vcmi are zero. Each network is
drawn for the p side. The n side is its mirror, except that ``hold_x`` (the crossed hold output)
is ``hon`` on the p side and ``hop`` on the n side, and the two reference switches swap vrefp and
vrefn.

======== =================================================================
node     meaning
======== =================================================================
g        main OTA input
x        summing node of the main network, tied to g through C_me
out      main OTA output on the same side
hold     hold OTA output on the same side
hold_x   hold OTA output of the other side
gh, xh   hold OTA input, and the node tied to it through C_he
vin      converter input of the same side
ref_hi   vrefp on the p side, vrefn on the n side
ref_lo   vrefn on the p side, vrefp on the n side
======== =================================================================

Wires that never switch: C_me from g to x, C2 top plate on x, C_he from gh to xh, C3 top
plate on xh, and 0.5 pF from gh to vssa. The last keeps switch charge from kicking the hold OTA
while it has no feedback during a dead time.

The hold network also holds three tgates a side whose two terminals are both on an OTA output:
one on out driven by hpz and one by h1b, and one on hold driven by h2b. They carry no signal. At
ff_hot an on switch leaks about 1 nA through its gate, so the number of on switches on an output
is a DC load, and C_me and C_he cancel the OTA errors only if that load is the same when the error
is stored as when it is used. With these tgates out carries three on switches in S1, S2 and S4,
and hold two in every bit-cycle step.

Phases
------

``top`` phases drive switches on a capacitor top plate or summing node, ``bottom`` phases drive
bottom plates. The decision b is registered on the edge that leaves P4 or S4.

=== ====== ================== ======== ===============================================
bit phase  asserted in        driver   switch
=== ====== ================== ======== ===============================================
0   xz     P1 P2 S1 R4        top      x to vcmi
1   t1x    P3 P4 S2 S4        top      C1 top to x
2   t1z    P1 P2 S3 R4        top      C1 top to vcmi
3   b1h    S2                 bottom   C1 bottom to hold_x
4   b1z    P1 P2 S3 R4        bottom   C1 bottom to vcm
5   b1o    P3 P4 S4           bottom   C1 bottom to out
6   b2o    S2 S3              bottom   C2 bottom to out
7   b2z    all but S2 S3      bottom   C2 bottom to vcm
8   t4x    P3 S2              top      C4 top to x
9   t4z    all but P2 P3 S2   top      C4 top to vcmi
10  bin    P1                 bottom   C4 and C4_pre bottoms to vin
11  b4p    S2 with b = +1     bottom   C4 bottom to ref_hi
12  b4n    S2 with b = -1     bottom   C4 bottom to ref_lo
13  b4z    all but P1 P2 S2   bottom   C4 bottom to vcm
14  tpg    P1 S1              top      C_pre top to g
15  tpz    all but P1 S1      top      C_pre top to vcmi
16  bph    S1                 bottom   C_pre bottom to hold_x
17  bpo    P1 P4 S4           bottom   C_pre bottom to out
18  bpz    P2 P3 S2 S3 R4     bottom   C_pre bottom to vcm
19  rg     P2 S1              top      C2_pre and C4_pre tops to g
20  rz     all but P2 S1      top      C2_pre and C4_pre tops to vcmi
21  b2po   P2 S1              bottom   C2_pre bottom to out
22  b2pz   all but P2 S1      bottom   C2_pre bottom to vcm
23  b4pp   S1 with b = +1     bottom   C4_pre bottom to ref_hi
24  b4pn   S1 with b = -1     bottom   C4_pre bottom to ref_lo
25  b4pz   all but P1 S1      bottom   C4_pre bottom to vcm
26  h1t    P1 P3 S1 S2        top      C_hp top to vcmi
27  h2t    all but P3 S1 S2   top      xh to vcmi, C_hp top to gh
28  h1b    P1 P3 S1 S2        bottom   C3 bottom to hold
29  h2b    P2 P4 S3 S4 R4     bottom   C3 bottom to out, C_hp bottom to hold
30  az     P1 P2 S1 S2        top      comparator auto-zero
31  trk    P3 S3              bottom   comparator input tracks out
32  lat    P4 S4 R4           top      comparator latch
33  cm1    every other period top      CMFB phase 1
34  cm2    the other periods  top      CMFB phase 2
35  hps    P3 S2              bottom   C_hp bottom to out
36  hpz    P1 S1              bottom   C_hp bottom to vcm
37  hoz    P1                 bottom   hold outputs to vcm
38  gz     R4                 top      g to vcmi
39  oz     R4                 bottom   main outputs to vcm
=== ====== ================== ======== ===============================================

In the d_cosim wrapper, phases 0 to 31 form ``phase_low`` and phases 32 to 39, valid and
dout[9:0] form ``phase_high_word``. Verilator lists ``phase_low`` first in its outputs.h for these
widths, so the d_cosim node list starts with phase bit 31 (bit 0 of a vector is its MSB).

Sampling
--------

The input is sampled on C4 and its replica C4_pre, so the converter gain needs no trim.

P1
   C4 and C4_pre sample vin with their top plates on vcmi. The main OTA has C_pre in feedback,
   with x on vcmi, so it leaves whatever state the last conversion left it in and C_me already
   holds its input error when P2 starts. C_pre's charge does not matter, because it samples V(1)
   in P4. C1 and C2_pre are emptied. The hold network is reset: C_hp's top plate joins gh and
   vcmi, xh goes to vcmi and the hold outputs to vcm, which empties C3, C_hp and C_he. Nothing else
   defines the hold OTA's input common mode, and without this reset it drifted to 0.22 V at
   ff_hot.
P2
   C4 floats, both plates open, so it keeps its charge. C4_pre's bottom plate moves from vin to vcm
   with its top plate on g, and the charge goes into the empty C2_pre, so out predicts
   Vin C4_pre/C2_pre. x is still on vcmi, so C_me keeps storing the OTA's input error. C1 stays
   empty. The hold
   OTA flips the empty C_hp, so C_he stores its error, and C3 samples out.
P3
   C4's top plate joins x and its bottom plate goes to vcm. Its charge moves into the empty C1,
   now in feedback, with C_me in series: V(1) = Vin C4/C1. The comparator tracks out.
P4
   out holds V(1). C_pre and C3 sample it with top plates on vcmi. C_hp, which sampled V(1) in P3,
   is flipped around the hold OTA while C_he stores the hold OTA's error. The comparator latches.

Bit cycle
---------

At the S1 edge the decision b = b(k) is registered, and the step counter runs S1 to S4.

S1, predict
   C_pre (holding V(k)) goes from out to hold_x, that is from V(k) to -V(k), and C4_pre steps from
   vcm to ref_hi or ref_lo. Their charge goes into the empty C2_pre on g:
   out = (2 C_pre V(k) - b C4_pre Vref)/C2_pre. x is on vcmi, so C_me stores the main OTA's input
   error e1 = Vos - out/A. C1 floats, both plates open, holding V(k). The hold OTA outputs V(k)
   from C3, flipped around it with C_he in series.
S2, store
   x is released and C_me is in series: x = g - e1. C1's bottom plate goes to hold_x and C4's to
   the reference, both with top plates on x, and C2 is the feedback capacitor. The charge into C2
   is Q = 2 C1 V(k) - b C4 Vref, so out = Q/C2. C_hp samples out.
S3, hold
   C2 holds Q. C1, C4 and the replicas are emptied (top plates on vcmi, bottom plates on vcm). The
   hold OTA flips C_hp around itself and stores its own error on C_he, with xh on vcmi. The
   comparator tracks out = Q/C2, which has the sign of V(k+1).
S4, get
   C2's bottom plate goes to vcm and its charge returns to C1, which is back in feedback:
   V(k+1) = Q/C1 = 2 V(k) - b Vref C4/C1. C_pre and C3 sample V(k+1). The comparator latches and
   the decision is registered on the next edge.

R4, the tenth cycle's S4
   The tenth cycle would only give V(11) and b11, which are not in the word. Its S4 resets the main
   OTA instead: g and x go to vcmi, the outputs to vcm, and every capacitor of the residue network
   is emptied. After an overrange input the residues clip at the rails, and C_me then stores an
   "error" of a hundred millivolts that the next conversion's P1 and P2 inherit.

The multiply-by-two needs no capacitor ratio because C1 gives its own charge twice and gets it back.
C4/C1 only scales the reference, and the input was sampled on C4, so the ratio drops out of the
code.

Charge equations
----------------

With e_s = Vos - out_s/A the main OTA's input error in step s, C_me makes x_s = e_s - e1 in S2 to
S4. Charge conservation on x gives, to first order,

.. code-block:: text

   S2:  out2 = [2 C1 V(k) - b C4 Vref + (C1 + C2 + C4) x2 - C1 x4']/C2
   S4:  out4 = (C2/C1) out2 + (C1 + C2)/C1 x4 - (C2/C1) x2

where x4' is the previous cycle's S4 error. Since out1 differs from out2 by the prediction error
(mostly the offset scaled by the replica network, about 3 Vos), x2 and x4 are of the order of
3 Vos/A. The hold OTA is corrected the same way: with C3 flipped, hold = V(k) + e_h1 - e_h4,
where C_he stored e_h4 at a hold output of Q/C2, within 1% of V(k+1).

Charge model results
--------------------

``model/charge_model.py`` solves every state of this table as a charge problem on the differential
half circuit. With 60 dB of gain and 5 mV of offset on each OTA and C2 = 1.01 C1
(``python3 -m model.table_check``, each case run after one warm-up conversion):

====================================================== ==========
case                                                   result
====================================================== ==========
residue error at +0.45 V                               0.055 mV
residue error at -0.45 V                               0.055 mV
worst code error, 401 points from -0.4995 to +0.4995 V 0.585 LSB
====================================================== ==========

The code error meets 0.6 LSB. The residue error misses the 0.05 mV asked of the table by 10%, and
the test case stays in as a listed miss. It comes from the prediction error of S1, which holds
about three times the main OTA offset because the replica top plates are emptied on vcmi, not on
the OTA's own input level. The same table with C2 = C1 gives 0.045 and 0.064 mV at +0.45 and
-0.45 V.

Changes from the plan
---------------------

- C4 floats in P2 instead of moving its bottom plate to vcm. A top plate left floating at
  vcmi + vcm - vin could sit at 0.55 V, where an NMOS top-plate switch barely conducts at ss_cold.
- C1 floats in S1, both plates open, so the injection of its bottom-plate switch cannot change
  its charge.
- The hold OTA keeps C_hp in feedback through S4 instead of having its outputs held at vcm. It
  stays in a closed loop near V(k+1), so S1 starts from a small step, and C_he keeps sampling
  until the end of S4.
- In sampling, C_hp samples out in P3 and is flipped only in P4. Flipping it in P3 carried the P2
  prediction error (about six times the offset) into the hold OTA's stored error. P2 and P3 bring
  C_he from the P1 reset to the charge it holds in steady operation: flipping an emptied C_hp in
  P4 straight after the reset put five times the hold offset on the hold output.
- P1 closes the main OTA's loop through C_pre with x on vcmi instead of holding the last residue on
  C1, and the tenth cycle's S4 becomes R4, a reset of the main OTA. After an overrange conversion
  the next code was wrong (design failure note "Clipped OTA in the next conversion").
- The hold network is reset in P1: ``h1t`` and ``h2t`` are both asserted, so C_hp's top plate ties
  gh to vcmi, and ``hoz`` holds the hold outputs on vcm. The hold OTA is not put in unity gain by it:
  it has no feedback in P1.
- C_hp samples out in S2 only and idles on vcm in S1. In S1 the main OTA settles through a feedback
  factor of 1/7, and C_hp was half of its load (design failure note "Residue error from S1 settling").
