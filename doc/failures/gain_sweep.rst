OTA gain read at mid-swing only
===============================

The gain deck ``benches/ota_dc.sp`` is meant to give each OTA's least DC gain over +-0.5 V of
differential output. It marked the points outside the swing with
``let outside = abs(v(target)) > 0.5001``. In a control block ngspice reads ``>`` as an output
redirect, so the line wrote a file named ``0.5001`` and set ``outside`` to abs(v(target)). The least
of gain + 1e9 outside was then the gain at zero output, the highest point of the curve. The fault
showed when the same lines went into the conversion bench's gain run, which left that file in its
run folder.

Fix: the comparison is written ``gt`` in both decks. The least gain over the swing, from
``ota_dc`` with ``signoff sim`` at each corner on the schematic, is:

========== ============ ============
corner     main OTA     hold OTA
========== ============ ============
tt         72.9 dB      72.8 dB
ss_cold    69.4 dB      69.4 dB
ff_hot     66.3 dB      64.5 dB
========== ============ ============

Every figure is above the 60 dB that the plan asks for over the swing. The gain figures of the
notes OTA gain short of 60 dB, Booster clamp and Residue runs stopped by a cascode cut off in a
slew came from the old deck, and each now says that they are mid-swing figures.
