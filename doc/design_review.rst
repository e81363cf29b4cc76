Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working from the
specification and the plan alone. Each finding below was shown with a failing case. The table
gives the fix taken and the test or run in this project that covers it. Where the covering run is
not built yet, the finding's key in ``signoff/pending`` says what is missing.

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - Reversing the replica's charge in S2 leaves C2 with charge taken against the uncorrected
       summing node (residue error about 1 mV at 60 dB); a feedback replica with one C4 cannot
       inject Vref in both S1 and S2.
     - Replicas C2_pre and C4_pre of 1 pF a side, charged in S1 with b registered at the S1 edge.
       C2 starts S2 empty.
     - ``tests/test_charge_model.py`` (review case: 0.055 mV against 0.05 mV, a listed miss, and
       0.07 mV held); the residue bench (``residue_error``) at every corner with 40 samples.
   * - 2
     - serious
     - C_me in series in S2 only: S4 is a second full transfer on the same summing node, giving
       2.3 mV of residue error and up to 6.5 LSB of code error with 2 mV of offset.
     - C_me is stored only in S1 and stays in series from S2 through S4.
     - ``test_offset_alone_leaves_no_residue_error`` in the charge model; the residue bench;
       ``dc_codes``.
   * - 3
     - serious
     - The hold OTA auto-zeroed in unity gain while C3 sampled, so every residue carried -Vos_h,
       and its input common mode rose to 0.55 V, above 0.40 V at ss_cold.
     - C3 samples with its top plate on vcmi. No PMOS-input OTA is ever put in unity gain. C_he
       alone corrects the hold OTA, which keeps C_hp in feedback through S3 and S4.
     - The charge model with Vos_h = 5 mV; the residue bench at ss_cold with 40 samples, which also
       prints the largest hold OTA input common mode of the run (``hold_input_cm_v``).
   * - 4
     - moderate
     - The transfer of the sample from C4 to C1 had no prediction: a 0.21% gain error at 60 dB,
       1.48 LSB worst over a DC sweep.
     - vin is sampled on C4 and C4_pre in P1, predicted into C2_pre in P2 and transferred into C1
       in P3 with C_me in series.
     - ``test_worst_code_error_over_a_fine_dc_sweep`` (0.585 LSB over 401 inputs); ``dc_codes``
       at ss_cold and ff_hot.
   * - 5
     - serious
     - A 1/0.13 um switch measures 436 kOhm (NMOS) and 310 kOhm (PMOS) at ss, 1.08 V, -40 C, a
       200 ns time constant and a 29 degree phase-margin loss.
     - Every switch on a 0.30 to 0.80 V node is a 6/0.13 um CMOS pair (15.7 kOhm worst at ss_cold,
       ``benches/switch_ron.sp``). The loop benches carry the switches at the corner's operating
       point.
     - ``loop_main`` and ``loop_hold`` at ss_cold; the on-resistance sweep of
       ``benches/switch_ron.sp``, run at the three corners. The sweep at the crossings is pending
       (``crossings``).
   * - 6
     - moderate
     - Reference cycles ending at +-0.5 V read a false error where gain drops; a 0 V input keeps
       residues near +-0.5 V, and no bench checked a conversion after an overrange.
     - The reference step comes from cycles inside the swing. ``conversion_typ`` starts with a
       +0.6 V input and judges the codes after it.
     - The residue bench, whose reference cycles start from about +-0.4 V (outputs +-0.3 V);
       ``conversion_typ``.
   * - 7
     - moderate
     - The d_cosim shim corrupts ports over 32 bits, reads bit 0 as the MSB, and ignores UNKNOWN
       inputs, so a mid-rail comparator reads as the last decision.
     - Cosim ports of 32 bits or fewer in the order of the generated outputs.h. Bridges at dvdd,
       thresholds at 0.3 and 0.7 dvdd.
     - ``make walk`` (a walking one through all 51 outputs, plus the four inputs, on the
       converter's own node list); the converter benches fail when the comparator is between
       thresholds at a sampling edge.
   * - 8
     - serious
     - The noise budget counted only kT/C. With OTA noise and the noise stored on C_me and C_he,
       the input-referred noise reaches 0.45 mV and the SNR 55.5 dB.
     - C_me = C_he = 4 pF, and the noise budget is summed event by event.
     - The ``model`` bench at every corner: .noise of both OTAs and the preamplifier, kT/C of
       every sampled node, and the SNDR of the 409/4096 sine, worst of 20 draws (``model_sndr``,
       unmet at ff_hot and listed in ``signoff/pending``).
   * - 9
     - serious
     - The residue error had no allocation, and C_me and C_he hold for three periods, not 4.5 us.
     - An allocation summing to 0.5 mV, and off switches with gates at the rail.
     - The residue bench at ff_hot with 40 samples. The quarter-clock-rate run, made once outside
       CI, puts the leakage share at about 0.025 mV a period on the floating C1 (Residue gain short
       at ff_hot).
   * - 10
     - moderate
     - CI time grows past the 120-minute limit once extracted residue runs and faults are added.
     - All residue cycles in one run, residue_error held in the models configuration only.
     - The timed CI run in the CPU time record (Run times). The timed extracted residue sample is
       pending until the layout exists (``layout``).

Second round
------------

After the converter first ran on transistors, a second reading of the plan and of the project as
built brought two cases, and a further review brought the findings below, each checked here by
arithmetic or by a rerun. Finding 11 replaces the fix of finding 6.

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 11
     - serious
     - Reference cycles away from V(k) = 0 fold the multiply-by-two gain error into the reference
       step: a recharge to -0.998 V(k) gives -0.9 mV at 0.45 V, but reference cycles from
       +-0.2 V report -0.5 mV, and the cycles from +-0.4 V that the bench used reported 0.05 of it.
     - Both reference chains start from V(k) = 0, one with b = +1 and one with b = -1, and the
       step is [V'(b = -1) - V'(b = +1)]/2, each less 2V(k). The bench now runs four chains: +0.45 V
       and -0.45 V under test, then the two reference chains.
     - ``tests/test_residue_post.py`` (the -0.998 recharge reads 0.9 mV, an offset keeps its sign,
       both orders of unequal errors); ``residue_error`` at every corner with 40 samples.
   * - 12
     - serious
     - No converter run needs an accurate decision. No ideal residue of the dc_codes inputs comes
       within 0.1 V of zero, and a +-5 mV input held to 2 LSB cannot see a decision error under
       1.46 mV.
     - Conversions of +0.6 mV and -0.6 mV, each right after a full-scale conversion of the
       opposite sign, held within 0.5 LSB at every corner, which holds only if the first decision
       is right.
     - ``small_input_codes``, a row of the project's own configuration (``small_inputs`` bench);
       ``tests/test_conversion_post.py`` reads a wrong first decision as 1.114 LSB.
   * - 13
     - serious
     - CI took 6012 s at landing on 8 cores, and a loaded run went past signoff's 30-minute limit
       for the four back-to-back conversions.
     - ngspice lowers trtol to 1 wherever XSPICE devices are present; the converter benches now
       set it back to 15 (``xtrtol``), checked against trtol 1 at reltol 1e-4, and the bench
       fixture restarts the step short through the drivers' turn-on. The residue run is 36
       periods, start-up stops at 50 us, and the
       comparator search confines its 1 ns step to the latch event. A cheaper phase driver was
       tried and dropped (Shared dead time in the phase drivers).
     - The timed CI run in Run times.
   * - 14
     - serious
     - A reset test on the routed netlist needs a netlist that only the flow bench writes, so on a
       clean clone it cannot run.
     - The sequencer bench synthesises its own gate-level netlist.
     - ``sequencer_reset`` on a clean clone: the ``sequencer`` bench runs Yosys with the kit's
       cells and the reset test in Icarus, and reads nothing that another bench writes. The
       ``flow`` bench runs the flow on its own.
   * - 15
     - moderate
     - A comparator-offset fault barely moves the model's SNDR, and a slip in a drawn cell no longer
       reaches a bench that simulates the extracted stage.
     - Circuit faults sit in blocks that stay on the schematic. The loop fault lengthens the hold
       OTA's cascodes, and the layout fault wires a C2 unit to C1's plate.
     - ``tests/faults/hold_cascode_length.patch`` (``hold_phase_margin``) and
       ``tests/faults/c2_unit_on_c1.patch`` (LVS of the stage), and
       ``tests/faults/bias_diode_width.patch`` (``model_sndr``: a bias diode three units wide takes
       the SNDR at tt from 56.76 to 54.90 dB).
   * - 16
     - moderate
     - signoff's LVS fails on ideal elements, but the stage's cells held 53 wire-load capacitors,
       and every bench that holds the stage simulates its extraction once the layout key lands.
     - The residue network and the stage carry no wire loads. The main OTA's estimated loads moved
       into the benches that keep it on the schematic (``loop_main``, ``ota_dc``).
     - LVS of the stage in its own configuration.
   * - 17
     - moderate
     - The comparator offset was 0.398 mV at ff_hot against 0.4 mV.
     - The preamp's common-mode loop, found oscillating in track, is compensated, and the input
       capacitors went from 0.15 to 0.6 pF a side (Comparator offset margin).
     - ``comparator_offset`` at every corner with 40 samples.
   * - 18
     - minor
     - The loop benches loaded both main outputs with 0.1 pF in every step, and every bench ran at
       reltol 1e-3 with the effect checked on one tt sample.
     - Each loop step holds the product's networks with each phase as in that step (Loop benches
       loaded from an old switch table). The worst ff_hot residue sample was rerun at reltol 1e-4.
     - ``loop_main`` and ``loop_hold``; the comparison in Run times.

Third round
-----------

After the residue stage was drawn, the project was read again with the stage's layout and
extraction, a conversion's residues cycle by cycle on the extraction, and the run-time and failure
notes, and a further review of the plan and the next pieces of work brought findings 21 to 25.
Each was checked against the project's files before it was taken.

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 19
     - serious
     - 29 of the 120 residue runs stopped with a time step too small, 25 of them at ss_cold, so the
       row had no figure for them. Reltol 1e-4 carried schematic runs through but not every
       extracted one.
     - The stops came from a cascode cut off in a slew: both OTAs had fewer sinks than tail, and
       the hold OTA's booster had no clamp (Residue runs stopped by a cascode cut off in a slew).
       Both OTAs now sink more than their tail, and the hold OTA has the main OTA's clamps. The
       runs stay at reltol 1e-3, and the step marks, which still carry runs through the drivers'
       turn-on and the bias start-up, stay.
     - ``residue_error`` with a figure from each of its 120 runs in the whole run.
   * - 20
     - serious
     - The 40-sample row ran on the schematic, the extracted stage ran once a corner, and the
       stage's configuration listed the bench's other blocks as cells, so signoff held its row open.
     - The stage has its layout key in the converter's configuration, so ``residue_error`` and
       every bench that holds the stage run on its extraction. The stage's own configuration lists
       only the stage, and the residue deck includes the other blocks as its fixture.
     - ``residue_error`` on the extraction; ``stage_residue_error`` and the stage configuration's
       verdict.
   * - 21
     - serious
     - The residue bench loaded the main outputs with 0.1 pF in place of the comparator, whose
       input is 0.6 pF a side behind its track switches. On the extraction a conversion's first
       cycle lay 1.1 mV above its later cycles' line while the bench read 0.23 to 0.40 mV.
     - The bench loads the stage with the comparator itself (Comparator as the residue bench's
       load).
     - ``residue_error``; the comparison of the bench with a conversion's first cycle in that note.
   * - 22
     - serious
     - Rows already met could lose their figures on the extraction, and one stopped residue run
       fails CI once the row leaves the pending list.
     - The ss_cold conversions, start-up and residue samples ran on the extraction before the
       whole run. Start-up failed there, because the CMFB capacitor tracks coupled one bank's
       storage plate to the other bank's sense plate, and the banks now sit in a row each.
     - ``dc_codes``, ``back_to_back_codes``, ``power``, the four loop margins,
       ``comparator_offset``, ``startup`` and ``small_input_codes`` in the whole run.
   * - 23
     - serious
     - The residue row on the extraction and the conversions on the extraction add about 100
       CPU-minutes, and ``conversion_typ`` comes close to signoff's 30 minutes for one run when
       loaded.
     - ``conversion_typ`` has signoff's ``minutes`` key with its reason. The residue row stays at
       reltol 1e-3, which every run now finishes at.
     - The whole run's wall and CPU time in Run times.
   * - 24
     - serious
     - The residue allocation summed to 0.50 mV with no wiring line, and an unsigned wiring
       budget would let a negative share pass.
     - A signed allocation per corner with a wiring line, aimed at 0.4 mV worst of 40 samples,
       and an own stretch row at 0.4 mV on the same runs.
     - ``residue_error_margin`` (stretch) in the converter's configuration; the wiring budget
       note.
   * - 25
     - moderate
     - The wiring terms of the first draft left out plates to outputs, plates to ground and the
       CMFB capacitor plates, and the converter model read no wiring at all.
     - The charge model reads every capacitor of the extracted netlist that signoff simulates,
       grouped by the nets it joins.
     - The wiring budget note's reproduction of the change that the extraction makes to the
       residue error and to g Vref, and ``tests/test_wiring.py``. The conversion bench's
       ``model_delta_lsb`` runs the charge model with the wiring of the run's own netlist
       (``model_agreement``), and so does the ``model`` bench.
   * - 26
     - serious
     - At ss_cold the comparator kept 7 mV of its last comparison, and +-2.75 mV converted back to
       back read 3.3 LSB off.
     - Wider reference, track and auto-zero switches (Comparator memory at ss_cold).
     - ``comparator_offset``, ``comparator_memory``, ``small_dc_codes``.
