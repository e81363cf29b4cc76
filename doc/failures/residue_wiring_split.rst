Residue error of the drawn stage, split by wiring
=================================================

The drawn residue stage still misses stage_residue_error (0.5 mV). A run of the present layout at tt
gave +1.279 mV at +0.45 V and -0.367 mV at -0.45 V, against about 0.05 mV for the schematic
(``signoff sim signoff/residue_stage.toml residue --corner tt -j 1``). The layout was not changed in
this round, because the runs below show that no local change to the present floorplan can bring both
parts of the error down together.

To split the error, the extracted netlist of that run was simulated again with some of its wiring
capacitors removed. Every run uses the same deck, corner and seed, and only the capacitors of the
residue stage change.

.. list-table::
   :header-rows: 1

   * - Wiring capacitors removed
     - Removed (fF)
     - Error at +0.45 V (mV)
     - Error at -0.45 V (mV)
   * - none
     - 0
     - 1.279
     - -0.367
   * - every coupling between two moving nets
     - 2582
     - -1.530
     - 1.819
   * - every capacitor on a summing node
     - 4942
     - 1.768
     - -1.455
   * - bottom plate to bottom plate only
     - 1362
     - -0.736
     - 1.184

Each part alone gives about 1.6 mV, of opposite sign, and the two do not simply add. The present
figure is what is left of that cancellation, so it will shift with any change to one part only, as the
empty tracks of the first round did.

The summing nodes carry 264 to 429 fF to ground on 720 to 1030 um of track each, about 0.37 fF/um.
Most of it is sidewall capacitance to the ground shields at the least Metal3 spacing: Magic's rule
gives 37.7 aF/um over (s - 0.045 um), which is 175 aF/um a side at 0.26 um and 51 aF/um at 0.78 um.
About three quarters of the length lies in the capacitor rows, where every top plate track runs from
its unit to the trunk bus left of the array.

The bottom plates couple to each other by 1362 fF in all, most of it in the capacitor rows, where
their tracks lie side by side over the whole width of the array. The largest pairs cross the sides:
b1_p to b2_n is 121 fF and b1_n to b2_p is 111 fF, and b2 to b4 is 77 fF a side. The outputs couple
to each other by 66 fF.

Both parts must therefore be cut by several times, not traded. The floorplan we plan for the next
round does that with shorter and wider spaced tracks:

- the summing trunks go on a spine in a gap at the middle of the array, and every top plate track runs
  only from its unit to the spine, which halves the track length in the rows;
- the transistor rows end at the spine, with the summing switches and the input pair at that end, so
  that no other track crosses the spine;
- the rows of units move apart so that the bottom plate tracks run in the gaps between them, with a
  ground track between every two, and the top plate tracks under the units get a wider pitch;
- the output, hold output and bottom plate trunks get a ground column on each side.

Second floorplan
----------------

The stage is now drawn to that plan. The summing trunks run in a spine in a gap at the middle of
the array, p side mirrored by n side, with a ground column between every two. Each top plate track
runs only from its unit to the spine, on a 1 um pitch between ground tracks, and the right half of
the array is the mirror image of the left, with its stacks on the spine side of the units. The
transistor rows end at the spine, with the input pair and the switches on summing nodes at that end,
so that only summing tracks reach it. The rows of units are spread apart, and the bottom plates of
each row run on Metal2 in the gap below it, to a bus just left of the array.

The first version of that floorplan had a ground track beside every bottom plate track, ground
columns beside the plate and output trunks, and its bus left of the transistor rows. It gave
3.84 mV at +0.45 V and -3.41 mV at -0.45 V. Its bottom plates carried 334 to 375 fF, 271 to
291 fF of it to ground, and the plates of the CMFB capacitors, whose trunks ran the full height of
the array, 227 to 324 fF. Removing the bottom plates' capacitance to ground from the extracted
netlist brought the error down to 1.57 mV, and removing everything on the CMFB capacitor plates to
1.17 mV, so the shields were dropped and the following changes made:

- the bus lies next to the array, with the plate and output trunks on a 1.3 um pitch nearest it;
- the bottom plate tracks run on a 1.04 um pitch with no shields;
- the CMFB capacitors sit in two rows of two under the far end of the transistor rows;
- in the drain channels the plate and output tracks have a free track on each side and lie nearest
  the rows, so that the two stubs of a switch run side by side only a short way, and they go p side
  first and n side in reverse, so that the two sides meet mirror images of each other.

All runs are at tt with ``signoff sim signoff/residue_stage.toml residue --corner tt``.

.. list-table::
   :header-rows: 1

   * - Layout
     - Error at +0.45 V (mV)
     - Error at -0.45 V (mV)
   * - first round
     - 1.279
     - -0.367
   * - spine, shielded bottom plate tracks, bus left of the rows
     - 3.840
     - -3.406
   * - bus next to the array, no shields on the bottom plate tracks
     - 0.853
     - -0.679
   * - CMFB capacitors under the rows, free tracks around the plates in the channels
     - 0.529
     - -0.479
   * - plate and output tracks nearest the rows, in mirror order (kept)
     - 0.336
     - -0.396

In the kept layout the summing nodes carry 72 to 201 fF to ground (264 to 429 fF before) and 112
to 296 fF in all, and the bottom plates 144 to 192 fF in all (267 to 327 fF). The bottom plates
couple to each other by 456 fF in all (1362 fF), b1_p to b2_n by 26 fF (121 fF), and the outputs
to each other by 0.2 fF (66 fF). The CMFB capacitor plates carry 53 to 65 fF (187 to 282 fF). DRC
and LVS are clean; the stage is 305 by 336 um, against 234 by 288 um before.

What is left
------------

The stage's row runs each corner once, without mismatch. Two mismatch samples at tt, outside the
row, gave 0.39 and 0.51 mV, so the margin does not carry over to mismatch.

The figure no longer follows the totals. Two changes that cut the couplings further each raised it,
and neither was kept: a 1.56 um pitch for the bottom plate tracks and the plate trunks (bottom
plate to bottom plate 474 to 353 fF) gave 0.86 mV, and Metal4 ground plates under the units,
between the summing tracks and the bottom plates (summing nodes to the bottom plates of other
capacitors 43 to 26 fF), gave 1.24 mV, against 0.55 mV for the same layout without them. Both
together gave 1.54 mV. What remains is therefore a balance of several small terms, not one part.
In the layout before the last step, removing the couplings between the bottom plates and the
outputs and hold outputs (185 fF) from the extracted netlist took 0.2 mV off, and removing those
between the summing nodes and the bottom plates (104 fF) took 0.3 mV off.

The two sides are not yet equal in the channels: outn carries 123 fF against 86 fF for outp, and
b4_n 185 fF against 160 fF for b4_p, because the n side's tracks lie farther from the rows in the
mirror order, so their stubs are longer.

The main OTA then gained booster clamps and two tail units (Main OTA boosters on the rail during a
slew; Residue gain short at ff_hot), which the script places from the cells like every other
device. In the whole run of commit b0a321c (run I) the extracted stage gave 0.384, 0.353 and
0.213 mV at tt, ss_cold and ff_hot, so the stage meets its row at every corner, with 23% margin at
tt. The stage is 323.7 by 340.0 um with 265 devices.
