Residue runs stopped by a cascode cut off in a slew
===================================================

In run I, 29 of the 120 residue runs stopped with "timestep too small; trouble with node vrefp",
25 of them at ss_cold, so the residue row had no figure for those samples. On the extracted stage
loaded by the comparator the same happened: ``signoff sim signoff/jalcyc.toml residue --corner
ss_cold --samples 16`` stopped samples 7 and 12, at 4.681 and 13.706 us, 136 and 70 ns into a P3.

What the solver saw
-------------------

The deck of ss_cold sample 7 was run again straight in ngspice from its run folder with every node
saved and the same stop time, so the step sequence did not change, and it stopped at the same
point. The drivers of P3 turn on 25 ns after the edge at 4.545 us. C3 is then flipped around the
hold OTA, which slews its outputs by about 0.45 V differential (hop from 0.42 to 0.81 V). Its input
pair steers the whole 2.5 uA tail into one fold node, while that node's sinks take only 2.25 uA, so
the NMOS cascode on that side cut off. The fold node rose from 0.14 to 0.38 V, and the booster,
which has no clamp in the hold OTA, pulled the cascode gate from 0.55 V to -0.001 V. The main OTA
did the same on a smaller step: its fold node rose from 0.13 to 0.56 V, because its 3.5 uA of sinks
cannot take its 4 uA tail either.

Through this the time step grew from 1.4 to 50 ns, the ceiling of the deck. The last accepted step,
50 ns long, carried the hold booster off the rail (gcp from -0.001 to 0.196 V) and its fold node from
0.27 to 0.026 V, with the sinks pushed into triode. Newton's method did not converge in the next
step at any step size, down to 6e-20 s.

The node that ngspice names is the first unknown, in netlist order, whose update misses its
tolerance. The reference network comes first in every converter deck, so when the whole solution
fails to converge the message names vrefp (once vcm), whatever the cause.

Fix
---

Both OTAs now sink more than their tail, so a slew can never cut a cascode off:

================= ============== ============== =============== ======================
OTA               tail           sinks a side   top a side      cascodes (NMOS, PMOS)
================= ============== ============== =============== ======================
main, before      4 uA           3.5 uA         1.5 uA          4 um, 3 um
main, now         4 uA           4.5 uA         2.5 uA          6.5 um, 5 um
hold, before      2.5 uA         2.25 uA        1 uA            3 um, 2 um
hold, now         2.5 uA         3 uA           1.75 uA         5 um, 3.5 um
================= ============== ============== =============== ======================

The cascodes grew with their current, so they run at the density they had. The hold OTA also got
the main OTA's booster clamps (XMLP, XMLN and their lmid reference). The main OTA is drawn, and the
layout script placed the new devices from the cell. Two tracks that landed beside their trunk then
left a Metal3 piece under the least area, and such pieces are now drawn 0.6 um long. DRC and LVS
pass (273 devices, 336.5 by 340.5 um).

The cost is 3.6 uA at tt: ``ota_dc`` (``signoff sim`` with that deck at tt) gives 9.58 uA for the
main OTA and 6.63 uA for the hold OTA, against 7.63 and 4.97 uA before, and the DC gain at
mid-swing falls from 78.5 to 75.2 dB (main) and from 79.2 to 75.3 dB (hold) at tt. It is 72.98 dB at
ff_hot, the lowest corner. The deck read the gain at mid-swing only (OTA gain read at mid-swing
only), and the least gain over +-0.5 V is lower, 64.5 dB at ff_hot.

Checks
------

With the fix, the same command ran ss_cold samples 1 to 16 to the end, and then all 40 ss_cold
samples. In run J (the README's Results) every one of the 120 residue runs finished at reltol
1e-3, with about 5,000 time points each. The added devices change every later mismatch draw, so
the samples are the same seeds but other draws.

The step marks were then tried out of the residue deck (the fixture's marks through the drivers'
turn-on and the start-up marks) on the 40 ss_cold samples. Of the 35 runs that ended before the
trial was stopped, 14 stopped, every one 17 to 25 ns after a rising edge, where the drivers turn
on, or 1.40 to 1.45 us into the run, while the bias network starts. These are the stops that the
two sets of marks were added for, and they are not slew stops, so both sets stay. The node shunts
and the charge tolerance stay as well, because no run was made without them.
