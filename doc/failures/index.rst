Design failures
===============

Each note gives what was seen, its cause and the fix.

.. toctree::

   node_names
   s1_settling
   operating_point
   hold_sampling
   switch_width
   driver_step
   ota_gain
   bias_ss_cold
   loop_bench_dc
   cmfb_offset
   control_measures
   cosim_order
   hold_common_mode
   hold_flip
   vcmi_impedance
   overrange_recovery
   preamp_gain
   latch_memory
   preamp_miller
   comparator_offset
   comparator_bench
   comparator_margin
   layout_drc
   gated_drivers
   booster_clamp
   summing_wiring
   residue_wiring_split
   loop_loads
   residue_gain
   small_input_decision
   slew_stops
   comparator_load
   cmfb_bank_coupling
   gain_sweep
   model_sndr_ff_hot
   comparator_memory
