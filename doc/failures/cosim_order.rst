d_cosim port order moved with a port's width
============================================

After two more phases were added, the walking-one deck put every phase 18 bits away from its node.
Verilator had listed ``phase_high_word`` before ``phase_low`` in its outputs.h while the word was
16 bits wide, and after it at 18 bits, when both are stored as 32-bit words.

Fix: the d_cosim node list follows the new outputs.h (``phase_low`` first). The walking-one deck
runs in every CI run and compares its node list with the control block's, so a later reorder fails
the tests.
