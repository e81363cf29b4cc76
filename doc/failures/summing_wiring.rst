Coupling into the summing nodes of the drawn stage
==================================================

The first extracted residue stage gave a residue error of 81 mV at tt, against 0.5 mV. Its tracks
were packed at the least Metal3 spacing, and the tracks of all top plates of a capacitor row lay side
by side, so gp carried 554 fF of which about 90 fF each went to tp_n, r2_n, x_n and t1_n of the other
side. In the transistor channels gp lay next to the phase line oz_b (8.7 fF) and gn next to cm2b
(15 fF), so every phase edge kicked the two inputs unequally.

Fix: every summing node (gp, gn and the top plates of C1, C2, C4 and the replicas, with x on both
sides of C_me) runs between vssa tracks in every channel and capacitor row. With that alone the error
was 24.8 mV. Runs of that extracted netlist with its wiring capacitors removed, and with only those
to vssa and vdda kept, gave 0.016 and 0.19 mV, so coupling, not the load to ground, was the cause.
These four figures come from the residue bench as it was before its warm-up was shortened.
The rest of it came from the C_me bottom plates (x), whose tracks still lay among the bottom-plate
tracks of the replicas, and from phase and bottom-plate tracks that crossed the summing nodes'
trunks.

Now every track of a summing node is shielded, whichever plate it reaches, and the summing trunks lie
between ground columns, left of all other trunks, so that no other track crosses them. C_me is drawn
in 2 x 2 blocks of joined units with one connection each, which cut the length of gp by about four.
The coupling from each summing node to any net that moves is under 7 fF, and that to the same
capacitor's other plate, which only adds to the capacitor, is the largest part of it. The capacitance
to ground is 260 to 430 fF a node. The residue error at tt is 0.78 mV (+0.45 V) and 0.05 mV
(-0.45 V), against 0.02 mV for the schematic, still above 0.5 mV.

Of what is left, the ground capacitance alone gives 0.43 mV, of opposite sign at +-0.45 V, and the
coupling between the bottom-plate, output and hold-output tracks, which lie side by side at the
least spacing in the capacitor rows and the channels, gives a gain error of the other sign. An empty
track on each side of the summing nodes in the channels and their trunks cut their ground
capacitance by about 15% but raised the error to 1.09 mV, so it was not kept: the two parts have to
be reduced together, by shorter tracks rather than by more shields.
