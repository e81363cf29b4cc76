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

Gain read through the servo's resistor
--------------------------------------

The model bench and the conversion bench's gain run first took each OTA's gain as the output
against the servo's own source (mvid, hvid), which reaches the summing nodes through 1 Gohm. In the
feedback networks the off switches and the network's leakage load those nodes, so part of the
servo's voltage dropped across the resistor and the gain read low: the hold OTA in its S3 network
gave 62.8 dB at tt and 56.7 dB at ff_hot. Fix: both decks take the gain and the offset from the
OTA's own input nodes (gp, gn and ghp, ghn). The model bench at commit c303906 then gave 72.7 and
72.4 dB at tt (main and hold) and 65.7 and 62.9 dB at ff_hot, close to the schematic's ``ota_dc``.
The model's SNDR moved by under 0.01 dB at both corners, because predictive CDS removes nearly all
of a finite-gain error.
