Miller capacitance of the preamplifier input
============================================

The gate-drain overlap multiplied by a gain of 100 made the preamplifier input about 180 fF, so
only 36% of the input step reached the gate and the gain at latch time was 24.

Fix: two half-width PMOS devices, each with its gate on one input and its drain and source on the
opposite output, cancel most of it. 63% of the input now reaches the gate and the gain at latch
time is 56.
