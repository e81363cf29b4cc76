Main OTA boosters on the rail during a slew
===========================================

In the residue bench many runs stopped with a time step too small, 29 of 40 at ss_cold and 8 of 40
at tt in the whole run of commit 52b7b82. Saving every node of a stopped ss_cold run showed the
output of the main OTA's gain-boost amplifier on the p side (gcp) falling from 0.45 to 0.02 V in one
long step while the output slewed, 60 to 230 ns after a rising clock edge. During a slew the input
pair steers the tail to one side, the fold node rises above fref, and the booster pulls the cascode
gate to ground. From there its 0.17 uA tail needs over 100 ns to bring the gate back.

Fix: a follower from vdda into each booster output (XMLP, XMLN) holds the gate near lmid, about
0.2 V below its settled level. lmid comes from two stacked NMOS diodes fed with the booster's tail
current, and the top diode matches the followers, so the clamp level follows the NMOS threshold
across corners. A clamp with its gate on vbnc was tried first and leaked 5 nA into gcp at ff_hot,
because vbnc moves the other way.

Measured on the residue deck with the seed of each sample, against the same netlist with the clamp
gates tied to vssa (so that no mismatch draw moves):

=================== ===================== =====================
run                 clamp                 clamp gates on vssa
=================== ===================== =====================
ss_cold sample 4    0.121 mV              stops at 32.1 us
tt sample 1         0.0605 mV, 98 CPU-s   0.0599 mV, 117 CPU-s
ff_hot sample 22    0.438 mV, 122 CPU-s   0.435 mV, 141 CPU-s
ff_hot sample 26    0.404 mV, 117 CPU-s   0.403 mV, 137 CPU-s
=================== ===================== =====================

The lowest gcp and gcn of ss_cold sample 4 are now 0.299 and 0.294 V instead of -0.013 and -0.010 V.
The clamp passes 0.03 to 0.16 nA when settled and costs 0.04 to 0.21 dB of mid-swing DC gain (77.7, 77.2 and
74.7 dB at ss_cold, tt and ff_hot), the loop bench's margins moved by under 0.2 degrees, and the
bias branch draws 0.17 uA. The residue runs take about 15% less CPU time.

The clamp alone did not end the stops. Of ss_cold samples 1 to 20, 6 still stopped, most of them
about 40 ns after an S2 edge, where the hold amplifier slews and its own booster output fell from
0.31 to 0.07 V in the last step. With the larger tail of the main OTA (Residue gain short at
ff_hot, third round) 5 of ss_cold samples 1 to 8 stopped, and neither 1e13 Ohm from every node to
ground nor the trapezoidal rule ended the stops (Run times), so they remain open.
