Measures on a differential expression
=====================================

The first residue runs printed no figures: in a ``.control`` block ``meas tran ... find v(outp,outn)``
finds no vector, so every later ``let`` failed. The deck now forms the difference with ``let``
first and measures that vector.
