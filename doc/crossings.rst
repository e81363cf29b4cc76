Crossings
=========

The sign-off corners pair slow devices with cold, low supply and slow passives, and fast devices
with hot, high supply and fast passives. The specification's ranges also allow the crossings below,
so each block's shortest bench was run once at each of them, outside CI, with
``make crossings`` (``crossings/run.sh``). All figures are from the schematic.

=========== ======= ========= ====== ======================= ===============================
corner      process supply    temp   passives (res cap hbt)  crossing
=========== ======= ========= ====== ======================= ===============================
ff_hot_low  ff      1.08 V    105 C  bcs                     fast and hot at low supply
ss_hot_low  ss      1.08 V    105 C  wcs                     slow and hot at low supply
ss_cold_bcs ss      1.08 V    -40 C  bcs                     slow devices, fast passives
ff_hot_wcs  ff      1.32 V    105 C  wcs                     fast devices, slow passives
=========== ======= ========= ====== ======================= ===============================

The corners are written in ``crossings/crossings.toml`` in the form of the locked corners. That
file includes ``signoff/jalcyc.toml``, so the benches and rows are the project's own, and adds the
switch on-resistance bench with a 20 kOhm row. It sits outside ``signoff/`` because CI runs every
configuration there. ``signoff sim`` takes it as it takes the project's configuration. The
switch sweep runs at the ss_cold corner itself (ss, 1.08 V, -40 C), where the switches conduct
least.

Each run is one command, for example::

   signoff sim crossings/crossings.toml loop_main --corner ss_cold_bcs --out build/crossings/loop_main_ss_cold_bcs

``make crossings CROSSINGS_JOBS=2`` runs all of them two at a time and leaves each run's log, CPU
time and status in ``build/crossings``. It exits non-zero if any run fails. The figures below are
from one such run, with the loop, comparator and failed startup runs repeated by the same
commands after the fixes described under Failures.

Results
-------

Loop margins are the least over the steps of each bench (deg). The rows ask for 60 deg
(differential) and 45 deg (common mode).

================================== ============ ============ ============ ============
figure                             ff_hot_low   ss_hot_low   ss_cold_bcs  ff_hot_wcs
================================== ============ ============ ============ ============
main OTA phase margin              91.1         91.9         95.6         90.7
main OTA common-mode margin        90.2         92.2         90.9         90.1
hold OTA phase margin              87.0         87.7         87.4         87.5
hold OTA common-mode margin        84.9         84.7         72.1         85.3
start-up to 10 mV (us)             9.13         9.13         9.13         9.13
comparator preamp gain (dB)        39.5         40.5         41.3         39.7
comparator decision time (ns)      4.26         6.10         4.54         4.21
comparator supply (uA)             2.30         1.74         1.42         2.49
comparator kickback (mV)           0.313        0.266        0.260        0.412
comparator offset, nominal (mV)    0.008        0.008        0.008        0.008
comparator memory, nominal (mV)    0            0            0            0
================================== ============ ============ ============ ============

The switch sweep at ss, 1.08 V, -40 C gave 15.7 kOhm worst for the tgate over 0.30 to 0.80 V, and
11.7 kOhm worst for the NMOS switch over 0.25 to 0.35 V. Both are under the 20 kOhm budget.

The comparator ran at its nominal sample only (``--samples 0``), so its offset is the search step
(7.8 uV) and says only that the trip point is found, after a full-scale comparison of either sign.
Its figures are from the clocked bench on commit 8a15dc7, run again after the switches of the note
"Comparator memory at ss_cold" changed. The preamp gain is 0.3 to 0.5 dB under the 40 dB
budget at both fast crossings. That budget is not a row, and the comparator is another block, so
it is listed here and not mended.

Failures
--------

loop_main at ss_cold_bcs first printed no margins, because its operating point failed to converge.
The deck was mended (design failure note "Loop benches loaded from an old switch table"), and the
figures above are from the mended deck.

The first startup runs stopped with "timestep too small" at node vrefp at ss_hot_low (18.2 us),
ss_cold_bcs (20.5 us) and ff_hot_wcs (45.5 us). The same bench started up at ss_hot_low on the
committed converter (commit 77188b3), and at all three on the work tree an hour later. In between,
the control block held for a while the gated phase drivers of the note "Shared dead time in the
phase drivers", which stop ngspice with the same message, so the failing runs probably caught that
version. The cause was not confirmed. The figures above come from the later runs. The
worst output common-mode error at the end of a run was 7 mV, at ss_cold_bcs.

Later changes
-------------

The hold network got its leakage-balancing tgates after these runs (note "Residue gain short at
ff_hot"). The loop figures above predate it, and the loop benches were not run again.

Not run
-------

The residue, conversion, conversion_typ and small_inputs benches are too long for one run at each
of four more corners, and were left out. The phase driver bench (``benches/driver.sp``) is not a
bench of the configuration and was not run. The comparator's 40-sample offset search was not run
at the crossings.

CPU time
--------

Each run was timed with ``/usr/bin/time`` under ``env -i``, as CI runs it, two at a time, on this
8-core machine while other runs kept its load near 14, so the figures are high. The startup rerun
at ss_hot_low was timed outside ``env -i``.

============ ============ ============ ============ ============
bench (s)    ff_hot_low   ss_hot_low   ss_cold_bcs  ff_hot_wcs
============ ============ ============ ============ ============
loop_main    60           43           84           49
loop_hold    41           36           65           93
startup      316          84           81           72
comparator   33           41           36           33
============ ============ ============ ============ ============

switch_ron took 2 CPU-s at ss_cold. The comparator row is from the clocked bench on commit
8a15dc7, one run at a time under ``env -i`` with one or two other simulations on the machine.
