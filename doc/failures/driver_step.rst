Driver bench run time
=====================

The first driver bench took 58 s, because ngspice limits the time step to the ``tran`` step and
20 ps forced about 500,000 steps. With a 1 ns step the figures moved by under 5 ps and the run
takes 1.4 s.
