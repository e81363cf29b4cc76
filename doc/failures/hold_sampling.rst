Hold amplifier carrying the prediction error
============================================

In the charge model the first switch table gave 0.083 mV of residue error at 60 dB and 5 mV of
offset. The hold OTA flipped C_hp in P3, after C_hp had sampled the P2 prediction, which is off by
about six times the main OTA offset. The hold OTA stored its own error at that output, 28 mV from
V(1), and the difference over its gain went into the first recharge.

Fix: in sampling C_hp samples through P3 and is flipped in P4 only. The model then gives 0.055 mV.
