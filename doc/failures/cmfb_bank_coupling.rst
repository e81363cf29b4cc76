Start-up missed on the extracted stage
======================================

The start-up bench, run on the extracted stage for the first time (``signoff sim
signoff/jalcyc.toml startup`` at every corner), gave no figure at any corner. At mid-scale input
the residues sit at +-0.5 V, and the main output common mode alternated between about 0 and 18 mV
above vcm from one period to the next, so it never stayed within the row's 10 mV. On the stage's
schematic the same bench settled in 9.13 us with 3.9 mV left.

The alternation follows the two CMFB banks, which take turns every period. The layout placed the
four CMFB capacitors in two rows of two in the order A B / B A, with the four plate tracks of a row
running under both capacitors of that row. Each storage plate therefore coupled to the other
bank's sense plate: 15.2 fF from ba to tb_p and 12.6 fF from bb to ta_n, against 100 fF of sense
capacitance. A sense plate is at vcm while its bank refreshes and at the output while it senses,
so the coupling moved the charge that the other bank stores by about 15 fF times 0.25 V.

Fix: each bank has a row of its own (A A / B B), so a row's tracks carry only its own bank's plates.
The couplings fell to 3.3 and 0.2 fF. DRC and LVS pass, and the start-up bench settles in 9.13 us at
every corner, with 5.3 to 6.8 mV of common-mode error left at the end of the run.
