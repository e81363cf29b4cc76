Hold OTA input common mode
==========================

At ff_hot the residue error was 37 to 49 mV. The hold OTA's input common mode had drifted to
0.15 to 0.22 V, against vcmi of 0.31 V, and its output held V(1) 30 mV low. Nothing ties gh to a DC
level: its common mode is restored only by sharing charge with C_hp once a cycle, a factor of 0.8,
which does not keep up with the power-up state or with junction leakage at 105 C.

Fix: the hold network is reset in P1 of every conversion (gh and xh to vcmi, hold outputs to vcm),
and P2 and P3 bring C_he back to its steady charge before C3 samples V(1) in P4.
