Latch memory
============

The trip point moved by 0.15 mV with the previous decision. The NAND set-reset latch loaded the two
StrongARM outputs unequally depending on the state it held.

Fix: equal inverters buffer both outputs into a NOR set-reset latch. The nominal trip point is now
0.008 mV.
