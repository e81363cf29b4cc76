Run times
=========

The machine's development sessions run a faster build of ngspice 45 than CI does. The stock build
that CI runs took 4 to 5 times as long for the same deck (a residue run at tt: 67 s against more
than 300 s), so the benches were cut down before the first CI run: the simulator runs at
reltol=1e-3 (set in signoff/jalcyc.toml), the conversion bench simulates one conversion, the
comparator's search covers +-1 mV in seven steps, and the residue deck's time step may grow to
50 ns. The comparator deck alone keeps reltol=1e-4, because at 1e-3 one of 120 samples stopped with
a time step too small while its latch sat near metastability. On one residue sample at reltol=1e-3 the residue error moved by 5 uV (0.073 to 0.068 mV).

CPU time of one run of each bench with the stock build, each measured once with ``time`` on this
8-core machine while other runs were going, after those cuts:

============== ===== ============= ============== =========================
bench          runs  one run (s)   total (CPU min) budget
============== ===== ============= ============== =========================
conversion     15    264           66             5 CPU-minutes a conversion
conversion_typ 1     about 1000    17             (four conversions)
residue        120   187           374            1 CPU-minute a run
comparator     120   94            188            1 CPU-minute a run
startup        3     about 400     20
loop_main      3     under 10      under 1
loop_hold      3     under 10      under 1
============== ===== ============= ============== =========================

The figures marked "about" are scaled from runs of the faster build by the measured ratio. The
whole CI run of commit 48287ae with the faster build took 23 minutes of wall time and 175
CPU-minutes (98 in residue runs, 52 in comparator runs, 16 in conversions). Scaled by the measured
ratios of 3.6 to 4.1, a whole run with the stock build needs about 690 CPU-minutes, about 90 minutes
on 8 cores, against CI's two hours and the plan's budget of 60 minutes. The whole run before the
cuts (commit 9e4172b, faster build) took 40.5 minutes and 308 CPU-minutes, and the last CI run
(commit 26d7679, faster build, comparator at reltol=1e-4) took 23.3 minutes and 177 CPU-minutes.

A residue run is over its budget of one CPU-minute because it simulates 32 periods, not 20: eight
periods of warm-up after the uic start were needed at ss_cold (without them two samples gave 0.34
mV instead of 0.09 mV), and each chain restarts at P1 so that the reference cycle starts from a
sampled level. On a machine with two cores the whole run would take about 5.5 hours, so the
residue row's run length has to come down before CI can run there.
