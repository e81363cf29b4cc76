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
