Shared dead time in the phase drivers
=====================================

A residue run spends most of its time in the 40 phase drivers, which hold 440 of its 730 MOS.
With the drivers replaced by ideal sources, one run of 32 periods took 10,625 Newton iterations
instead of 24,857, so we tried a cheaper driver: one timing block per converter that makes the
20 ns dead time and the 5 ns late-off window from the clock, and in each driver a latching OAI gate
(8 MOS, 10 for bottom plates) that turns on when the shared enable rises and holds through the
dead time.

The driver bench gave 20.2 to 22.4 ns of dead time and 4.3 to 5.8 ns between top-plate and
bottom-plate turn-off at the three corners, but the converter runs did not get faster: the residue
deck took 35,152 iterations for 33 periods, because 20 or more gates now switch at the same instant.
The bottom-plate gates also stopped ngspice with a time step too small at the end of the late-off
window, at tt and ss_cold, until the node between their series PMOS pair was tied to the supply and
given 5 fF; even then the deck stopped once more at 75 us.

Fix: the drivers stay as they were, and the run time is cut in the simulator settings and the run
length instead (see Run times). The gated cells are not kept.
