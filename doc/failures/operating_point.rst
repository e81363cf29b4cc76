No operating point for the converter
====================================

ngspice could not find an operating point for the whole converter: every node came out as nan
after gmin and source stepping. The OTA inputs g and gh and most capacitor plates connect to
nothing but capacitors and off switches, so they have no DC solution.

The converter benches start from zero charge (``uic``). The supplies ramp in 1 us in the
conversion and start-up benches, and the residue bench starts the quiet nodes at their nominal
levels with ``.ic`` instead. Note that the common mode of g and gh is restored only by charge
sharing with capacitors parked on vcmi, a factor of about 0.6 to 0.8 each cycle, so after power-up
it takes about 60 us to come within 10 mV of vcmi. The start-up bench shows the OTA outputs
settle well before that.
