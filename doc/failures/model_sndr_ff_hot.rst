Model SNDR short at ff_hot
==========================

The model bench gives the worst of 20 mismatch draws as 56.76 dB at tt, 57.72 dB at ss_cold and
55.81 dB at ff_hot (one ``signoff sim`` of the bench a corner at commit c303906, first layout
round), against the 56 dB of the specification. Without noise the same ff_hot draw gives 60.8 dB,
close to the 60.9 dB that 10 bits allow at -1 dBFS, so mismatch, gain and settling cost almost
nothing and noise sets the figure. The missing 0.2 dB is about 0.43 mV rms of noise referred to
the input, against the 0.32 mV of the plan's budget.

Each source alone on that draw, with the bench's ff_hot parameters:

=================================== ==========
noise source                        SNDR
=================================== ==========
all                                 55.8 dB
kT/C of every sampled node          58.6 dB
main OTA (66 uV a step, estimate)   57.1 dB
hold OTA                            60.7 dB
comparator                          60.8 dB
none                                60.8 dB
=================================== ==========

Without the extraction's wiring the draw gives 57.1 dB, so the drawn stage's wiring costs about
1.3 dB, mostly through the main OTA's noise.

Attempts
--------

1. The second layout round cut the couplings from g to the replica top plates from 28 fF to
   3.4 fF a side (Wiring budget of the residue stage, Second layout round). It brought the residue
   row well under its limit, but the model's SNDR at ff_hot moved only from 55.81 to 55.87 dB (one
   ``signoff sim`` of the model bench at ff_hot on the new stage). Taking only those couplings out
   of the first round's extraction in the model moved the worst draw from 55.76 to 55.82 dB, so
   the wiring's 1.3 dB lies in other groups. The summing nodes' capacitance to ground (1.5 pF in
   all), which raises the main OTA's noise gain, is the first group to split out.

Not tried yet: a model split of the 1.3 dB by wiring group, less summing-node capacitance in the
layout, and a lower-noise main OTA or larger C_me, which costs power and area. The row stays on
the pending list at attempt 1 of 3.
