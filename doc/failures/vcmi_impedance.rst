vcmi moved by tens of millivolts each period
============================================

vcmi came from a resistor divider of about 1 MOhm with 4 pF on it, and the top-plate charge of
each period moved it by 30 to 45 mV at ff_hot, so the common mode of every summing node moved with
it and the first residue chain started from a drifting reference.

Fix: the divider now feeds a PMOS-input follower (0.5 uA tail) that drives vcmi with 3 pF on it.
A 50 fC pulse every period moves vcmi by 16 mV and it is back within 0.5 mV before the next edge
(a transient of the bias network alone with that load, run once at the three corners outside the benches).
