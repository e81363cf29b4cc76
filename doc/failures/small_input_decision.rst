Small-input decision
====================

The small-input deck converts a full-scale input of the opposite sign and then vin = +-0.6 mV. At
tt, -0.6 mV after +0.5 V gave code 512 against 510.886 (1.114 LSB): the first decision of the
second conversion was 1. The +0.6 mV run stopped at 193.2 us with a time step too small at vrefp,
in the tenth cycle of the second conversion, but its first decision had already been made, and it
was 0, also wrong. Both decisions repeated the sign of the conversion before.

Where the error is
------------------

We reran the deck of the -0.6 mV case to the end of the second conversion's P4 (111.8 us) and
saved the comparator's nodes. Figures are at the end of P3 or P4, 10 ns before the clock edge.

========================================== ============= ============
node                                       reltol=1e-3   reltol=1e-4
========================================== ============= ============
main output V(1), end of P4                -0.6002 mV    -0.6002 mV
comparator input lp - ln, end of P3        -0.6002 mV    -0.6002 mV
preamp gate gp - gn, end of P3             -0.543 mV     -0.543 mV
preamp output, end of P3                   -20.4 mV      -20.4 mV
latch decision in P4                       1             0
========================================== ============= ============

The stage's sampled offset is 0.2 uV, and the main outputs move by at most 18 uV differentially
at the P3 to P4 edge while trk is still on, so neither the stage nor kickback is the cause. The
preamp output has the right sign and 34 times the input when lat rises, and the latch decides the
wrong way with 20 mV on its inputs.

At reltol=1e-3 the simulator took one step of 0.56 ns, from 22.13 to 22.69 ns after the P4 edge,
across the whole lat edge. In that step the StrongARM went from reset to o1 at 0.55 V and o2 at
1.0 V, so its state after the step was set by the Newton iteration and not by the 20 mV input. At
reltol=1e-4 the same edge took about 60 steps of 15 to 30 ps and the latch decided right. The
shortened deck took 4.5 minutes at reltol=1e-3 and 9.0 minutes at reltol=1e-4.

Memory
------

A deck of the comparator alone (``build/small_helper/memory``) drives it with the converter's
phase pattern from the bench's drivers: two S3 phases tracking a residue of +-0.64 V, then R4, P1
and P2, and P3 tracking a small input through 1 kOhm and 1 pF a side. At reltol=1e-4 the trip
point after nine steps of binary search was +0.004 mV after +0.64 V and -0.004 mV after -0.64 V,
so the comparator keeps no memory of the residues through its auto-zero. At reltol=1e-3 the same
search gave +1.09 and +0.55 mV, and the decisions were not even monotonic in the input:

===================== ====== ====== ====== ======= ======= ====== ====== ======
input, mV             -1.2   -0.6   -0.3   -0.15   +0.15   +0.3   +0.6   +1.2
===================== ====== ====== ====== ======= ======= ====== ====== ======
after +0.64 V         0      0      1      1       1       1      0      1
after -0.64 V         1      1      0      0       0       0      1      1
===================== ====== ====== ====== ======= ======= ====== ====== ======

The comparator bench could not see this, because it runs at reltol=1e-4 and holds the time step to
1 ns through the latch event.

Fix
---

The latch's tail device goes from 2 um / 0.13 um to 0.3 um / 2 um. The tail current is then
limited, the input pair integrates for about 4 ns before the cross-coupled pairs regenerate, and
the time-step control follows that integration at reltol=1e-3 too. The latch does not draw
current once it has decided, so the supply current is unchanged, and the decision time, about 4 ns,
is far inside the period.

With the new tail the comparator alone at reltol=1e-3 decided every input of the table above
right, after either residue.

Results
-------

The small-input runs after the fix used the work tree as it stood then, in which the residue stage
is simulated from its extraction and the hold network had been changed for the residue gain. So
that the latch is compared on one netlist, the same decks were also run with the old tail, cut at
111.8 us.

============================== ============ ============ ============ ============
small-input deck, tt           -0.6 mV,     -0.6 mV,     +0.6 mV,     +0.6 mV,
                               old tail     new tail     old tail     new tail
============================== ============ ============ ============ ============
V(1), end of P4                -0.6039 mV   -0.6034 mV   +0.5606 mV   +0.5613 mV
first decision                 1, wrong     0            1            1
code (ideal)                   not run      511 (510.9)  not run      512 (512.1)
code error                                  0.114 LSB                 0.114 LSB
============================== ============ ============ ============ ============

The +0.6 mV case with the old tail decided right on this netlist, which fits a decision that is set
by the solver and not by the input. The new runs took 8.5 minutes each, and the +0.6 mV run ran to
the end this time.

Comparator bench, worst of 40 samples, on the same netlist except the tail. The old-tail figures
at ss_cold and ff_hot are those of the note Comparator offset margin.

======================== ============= ============= ============= =============
figure                   tt, old tail  tt, new tail  ss_cold, new  ff_hot, new
======================== ============= ============= ============= =============
offset, worst            0.211 mV      0.133 mV      0.227 mV      0.117 mV
decision time            0.71-0.76 ns  3.68-4.10 ns  4.29-5.00 ns  3.98-4.38 ns
supply current           1.76-2.38 uA  1.76-2.38 uA  1.22-1.70 uA  2.25-2.81 uA
CPU time a run, mean     19.8 s        14.6 s
======================== ============= ============= ============= =============

The offset row was 0.258 mV at ss_cold and 0.211 mV at ff_hot with the old tail. The bench still
cannot see the failure of this note; a case at the converter's reltol, without the step ceiling,
would be needed for that.

Commands
--------

The small-input runs were made with
``signoff sim signoff/jalcyc.toml small_inputs --corner tt -j 2 --out build/small_helper/small_fix``
and the comparator rows with
``signoff sim signoff/jalcyc.toml comparator --corner tt -j 2 --out build/small_helper/tt`` (and
``--corner ss_cold,ff_hot --out build/small_helper/corners``). The
shortened converter decks and the comparator-alone decks are under ``build/small_helper`` and were
run with ``ngspice -b DECK``, with signoff's start-up file and ``set xtrtol=7``.
