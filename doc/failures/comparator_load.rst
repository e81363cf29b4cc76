Comparator as the residue bench's load
======================================

The residue bench used to load the main outputs with a 0.1 pF capacitor a side in place of the
comparator. The comparator's input is 0.6 pF a side behind its track switches, which close in P3
and S3, and it kicks back when it latches at the start of P4 and S4. On the extracted stage, a
conversion's first cycle from +0.45 V lay 1.1 mV above the line of its later cycles, while the bench
read 0.23 to 0.40 mV for the same cycle.

The bench now holds the comparator itself, driven by the sequencer's az, trk and lat phases
through the phase drivers, with its decision left unused, since the bench forces each chain's
decision. The residue deck includes the comparator's cells as fixture, as it does the hold OTA and
the drivers.

Check
-----

The bench's error at +0.45 V was compared with the first cycle of a tt conversion of +0.45 V on
the extraction, read at the same moments (V(1) 40 ns before the end of P4, V(2) 40 ns before the
end of the first S4, ``benches/first_cycle.py``) and taken against the bench's own reference step.
All runs are the nominal sample at tt on the extracted stage, with the OTA and CMFB layout before
the last reorder of the CMFB capacitors.

===================================================================== ==========
run                                                                   error (mV)
===================================================================== ==========
residue bench, ``signoff sim signoff/residue_stage.toml residue``     0.251
conversion deck as committed, first conversion                        0.440
conversion deck with the residue deck's step settings, first one      0.444
the same deck, two conversions back to back, the second               0.322
===================================================================== ==========

The step settings (a 50 ns step ceiling, charge tolerance 1e-12 and node shunts against the
conversion deck's 20 ns and defaults) move the first cycle by 0.004 mV. The first conversion after
power-up is the only one whose CDS capacitors and CMFB banks do not start from a previous
conversion, and its first cycle reads 0.19 mV above the bench. The bench's chains always follow a
warm-up conversion, like the second conversion of a run, and there the two agree within 0.071 mV.
The converter's later cycles lie on a reference step of 499.35 to 499.63 mV, close to the bench's
499.66 mV.
