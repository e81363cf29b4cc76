Hold OTA kicked while open loop
===============================

With the common mode fixed, the residue error at ff_hot was still 1.2 to 3.3 mV, and the hold
output fell about 2 mV during S1 and S2. At the S4 to S1 edge the hold OTA has no feedback for the
20 ns dead time: C_hp has left gh and C3 has not yet reached the hold output. gh and xh then float
together on a few femtofarads, and the charge of C3's bottom-plate switch kicked them by 20 mV
differential. The OTA slewed, and when C3 reached its output xh was driven below ground, where
the switch junctions conduct.

Fix: each gh has 0.5 pF to vssa (two cap_cmim units). The same kick is now a fraction of a
millivolt, and the residue error at ff_hot fell to 0.18 to 0.20 mV (two mismatch samples).
