OTA gain short of 60 dB
=======================

The plain folded cascode gave 52 to 54 dB, and 41 dB at the edges of the swing at ff_hot. The
sg13_lv NMOS has an intrinsic gain of only 20 to 48 even at 8 um length, and the unit current sinks
sat close to saturation.

Fix: each NMOS cascode has a small PMOS-input booster (about 0.17 uA), referenced to a follower
from vbnc inside the cell. Gain is now 75 to 80 dB at mid-swing at every corner (the deck read no other point, see OTA gain
read at mid-swing only), and the main OTA
draws about 0.5 uA more than its 6 uA budget.
