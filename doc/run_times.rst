Run times
=========

CPU time of each bench run, from one whole ``signoff run signoff/jalcyc.toml`` on a clean clone of
commit 9e4172b, on this 8-core machine, with eight runs at a time. Each run is one ngspice thread,
so the time from a run's deck being written to its log being closed is its CPU time, slightly
inflated by the machine being fully loaded. These are records, not timed tests.

============== ===== ============ ========== =============== ========
bench          runs  mean (s)     worst (s)  total (CPU min) budget
============== ===== ============ ========== =============== ========
conversion     15    218          244        54.4            5 CPU-minutes a conversion
conversion_typ 1     425          425        7.1             (four conversions)
residue        120   96           146        191.5           1 CPU-minute a run
comparator     120   24           39         48.4            1 CPU-minute a run
startup        3     151          161        7.6
loop_main      3     8            9          0.4
loop_hold      3     3            5          0.2
============== ===== ============ ========== =============== ========

The whole run took 40.5 minutes of wall time and 308 CPU-minutes (``time`` around it), against a
budget of 60 minutes on 8 cores.

One transistor conversion (two conversions are simulated, 202 us) meets its budget. A residue run
takes 1.6 CPU-minutes, over its budget of one, because it simulates 32 periods, not 20: eight
periods of warm-up after the uic start were needed at ss_cold, where the first chain otherwise
started before the bias and CMFB had settled, and each of the two chains restarts at P1 so that the
reference cycles can start from a sampled level. The comparator bench has since had its time step
limited to 1 ns (design failure note "Comparator bench stops"), which takes a run at ss_cold from
about 20 s to 35 s.

On a machine with two cores the same run would take about 2.6 hours, past CI's two-hour limit, so
the residue row's sample count or run length has to come down before CI can run there.
