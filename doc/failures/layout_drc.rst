Residue stage layout: first DRC run
===================================

The first GDS of the residue stage had 299 violations of four rules in the kit's KLayout deck.

- pSD.b (73): each PMOS PCell draws its own pSD 0.18 um beyond its diffusion, so two devices
  0.5 um apart left a 0.14 um gap, under the 0.31 um minimum.
- M1.d (170): the 0.29 um square of Metal1 over each gate contact has 0.084 um2, under 0.09 um2.
- M4.d (54): a port reached from a single track got a trunk only 0.4 um long.
- M1.b (2): the pad under the via that ties each guard ring stood 0.015 um out of the ring's
  Metal1 and left a notch.

Fix: one pSD rectangle covers each PMOS row, gate pads are 0.34 um tall, trunks are at least 0.6 um
long, and the rings' Metal1 covers the whole width of their diffusion, so the tie via needs no pad.

KLayout run with ``-zz -r`` exits 0 after ``sys.exit("message")`` and prints nothing, so the layout
script raises an exception on every fault instead; ``make layout`` then fails as it should.
