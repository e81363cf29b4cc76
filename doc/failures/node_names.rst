Residue network nodes joined to phase lines
===========================================

The first converter run held V(1) near zero although every phase arrived. The inner node of C4's
bottom plate on the p side had been named ``b4p`` (plate name plus side), which is also the name of
the phase port that selects vrefp in S2, and C4_pre's bottom plate ``b4pp`` met the phase port of the
same name. Both capacitors were wired to gate lines.

Fix: inner nodes of both networks end in ``_p`` or ``_n`` (``b4_p``, ``b4p_p``), a form that no phase
name takes.
