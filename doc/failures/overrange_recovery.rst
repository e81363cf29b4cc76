Clipped OTA in the next conversion
==================================

The back-to-back bench gave 1023 for +0.45 V right after the +0.6 V overrange conversion (50.7 LSB
of error), while the same input later in the run gave 973. In P1 the main OTA kept C1 in feedback
with the last residue, which after an overrange is clipped at the rails, so the OTA sat saturated
for the whole period. In P2 it had not recovered: the prediction stayed at 1.0 V with 33 mV across
its input, C_me stored that, and V(1) came out 0.555 V for a 0.45 V input.

A first fix put the empty C2_pre in feedback in P1 with x on vcmi. The output still sat at 0.72 V
at the end of P1, because C_me carried about 180 mV from the clipped cycles, and x on vcmi pushed
that charge into C2_pre.

Fix: the tenth cycle's S4, whose result would only give b11, becomes R4: g and x go to vcmi, the
outputs to vcm, and the residue network is emptied, so C_me starts the next conversion empty. In P1
the loop is closed through C_pre, which is overwritten in P4, so that C2_pre starts P2 empty and C_me
holds the input error before the prediction.
