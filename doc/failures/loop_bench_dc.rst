Loop bench operating point
==========================

The loop benches would not converge, and the differential loop gain read exactly -1. One CMFB
capacitor bank floated on off switches with nodes that see only capacitors, and ``alter`` with two
parameters on one line applied only the first, so the injection lost its 180 degree phase.

Fix: nodes that see only capacitors are parked on vcmi through 10 MOhm and each output has 1 GOhm
back to its input, both in the bench alone. Each parameter is altered on its own line. At ff_hot the
junction leakage on the CMFB line pulled a 1 GOhm servo 0.1 V off, so the loop benches use an
inductor servo and the DC bench a gain-100 resistive one.
