Switch width taken from 1 um data
=================================

Scaling the 1/0.13 um on-resistance at ss, 1.08 V, -40 C predicted 16.7 kOhm for an 11 um pair, but
the switch bench measured 6.6 kOhm. Narrow devices have a higher threshold in this kit, so 1 um
figures overstate the width needed by nearly two.

Fix: the width was swept at ss_cold. A 6/0.13 um pair gives 15.7 kOhm worst over 0.30 to 0.80 V
and half the charge and driver load of an 11 um pair.
