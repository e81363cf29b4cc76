Comparator bench stops
======================

Three runs of the comparator bench stopped in ngspice. The operating point failed while the
auto-zero gates floated, a tt sample stopped with "timestep too small" at vcm, and an ss_cold
sample stopped the same way at az, 22 ns after lat rose, with the input within about 0.05 mV of the
trip point.

Fix: the bench starts in auto-zero, and vcm has 2 pF of decoupling, as the converter's bench
reference has. The ss_cold stop came back in the whole sign-off run (sample 33, at node az, with the
search 0.05 mV from the trip point). Limiting the time step to 1 ns in both transients removed it:
samples 1 to 34 at ss_cold then all gave figures, worst 0.227 mV. When the converter's benches
moved to reltol=1e-3 to save CI time, tt sample 17 stopped the same way at vcm. The comparator deck
now sets reltol=1e-4 for itself, and that sample then ran to the end (offset 0.023 mV).
