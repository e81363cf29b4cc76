Bias currents low at ss_cold
============================

The unit currents came out 13 to 20% low at ss_cold. The vbp mirror unit sat under a cascode at a
different drain voltage from the input diode, and the NMOS output conductance turned that into a
current error. Taking the cascode gate from vbnc would have created a zero-current state at
power-up.

Fix: the 1 uA input is two stacked diodes, so the mirror unit and the input unit see the same
drain voltage.
