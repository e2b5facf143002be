Results of the last sign-off run
================================

This page is written by ``doc/results.py`` from the report and values of one ``signoff run`` of
``signoff/ishlock.toml`` (verdict: OPEN). Each row's figure comes from the bench named beside it,
and each bench's output says whether it comes from the model or from schematic transistors. A row
with a range has several printed values at that corner (each N and loop-gain case, for example).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Status
     - Bench
   * - range_low
     - at most 3.5 GHz
     - 2.288
     - 1.753
     - 2.998
     - pass
     - blocks
   * - range_high
     - at least 4.25 GHz
     - 6.149
     - 5.163
     - 7.114
     - pass
     - blocks
   * - band_overlap
     - at least 2 %
     - 12.41
     - 9.606
     - 13.97
     - pass
     - blocks
   * - phase_margin
     - at least 50 deg
     - 56.43 to 59.41
     - 55.63 to 59.42
     - 56.51 to 59.4
     - pass
     - blocks
   * - bandwidth
     - at least 10 and at most 25 MHz
     - 10.51 to 22.78
     - 10.86 to 24.92
     - 10.65 to 22.57
     - pass
     - blocks
   * - jitter
     - at most 5 ps
     - 3.743 to 4.452
     - 4.195 to 4.929
     - 3.451 to 4.108
     - pass
     - blocks
   * - jitter_stretch
     - at most 4 ps (stretch)
     - 3.743 to 4.452
     - 4.195 to 4.929
     - 3.451 to 4.108
     - stretch, gates nothing
     - blocks
   * - cold_lock
     - at most 3 us
     - 0.976
     - 1
     - 0.992
     - pass
     - blocks
   * - relock
     - at most 250 ns
     - 168 to 204
     - 164 to 204
     - 168 to 200
     - pass
     - blocks
   * - ref_spur
     - at most -35 dBc
     - -61.39
     - -62.15
     - -56.98
     - pass
     - loop
   * - phase_spacing
     - at most 2.5 ps
     - 11.4
     - not held
     - not held
     - fail
     - mismatch
   * - active_power
     - at most 30 mW
     - no value
     - not held
     - not held
     - fail
     - loop
   * - standby_power
     - at most 0.3 mW
     - no value
     - not held
     - not held
     - fail
     - standby
   * - lock_typical
     - at most 20 ps
     - 9.295
     - not held
     - not held
     - pass
     - loop
   * - lock_corners
     - at most 20 ps
     - 9.295
     - 9.024
     - 8.145
     - pass
     - loop
   * - lock_count
     - at most 0
     - 0
     - 0
     - 0
     - pass
     - loop
   * - lock_sign
     - at most 0
     - 0
     - 0
     - 0
     - pass
     - loop
   * - model_agreement
     - at most 20 %
     - 3.176
     - 4.539
     - 4.38
     - pass
     - loop
   * - logic_bench
     - at most 0
     - 0
     - not held
     - not held
     - pass
     - logic
   * - logic_reset
     - at most 0
     - 0
     - not held
     - not held
     - pass
     - logic
   * - route_violations
     - at most 0
     - no value
     - not held
     - not held
     - fail
     - flow
   * - setup_slack_slow
     - at least 0 ns
     - no value
     - not held
     - not held
     - fail
     - flow
   * - hold_slack_slow
     - at least 0 ns
     - no value
     - not held
     - not held
     - fail
     - flow
   * - setup_slack_fast
     - at least 0 ns
     - no value
     - not held
     - not held
     - fail
     - flow
   * - hold_slack_fast
     - at least 0 ns
     - no value
     - not held
     - not held
     - fail
     - flow
   * - tdc_sweep
     - at most 1 LSB
     - 0
     - 0
     - 1
     - pass
     - tdc
   * - tdc_parked
     - at most 1 LSB
     - 0.764
     - 0.6293
     - 1.118
     - fail
     - tdc
   * - tdc_shaping
     - at most 1 stages
     - 0.562
     - 0.5613
     - 0.5118
     - pass
     - tdc
   * - tdc_tap_margin
     - at least 0 mV
     - 194.2
     - 185
     - 221.9
     - pass
     - tdc
   * - divider_count
     - at most 0 periods
     - 0
     - 0
     - 0
     - pass
     - blocks
   * - ph_gate_shift
     - at least -0.2 and at most 0.2 %
     - -0
     - -0
     - -0.0004
     - pass
     - phase_gate
   * - ip_gate_shift
     - at least -0.2 and at most 0.2 %
     - 0.07569
     - 0.01696
     - -0.03717
     - pass
     - loop
   * - ph_release_pulse
     - at least 0.9 of a steady pulse
     - 0.9322
     - 0.9309
     - 0.9899
     - pass
     - phase_gate
   * - ph_hold_pulse
     - at least 0.9 of a steady pulse
     - 0.9976
     - 0.9871
     - 1
     - pass
     - phase_gate
   * - ph_held_level
     - at most 0.1 V
     - 0.0207
     - 0.0162
     - 0.0258
     - pass
     - phase_gate
   * - ph_standby_level
     - at most 0.1 V
     - 0
     - 0.0001
     - 0
     - pass
     - phase_gate
   * - noise_jitter
     - at most 5 ps
     - 3.743 to 4.452
     - 4.195 to 4.929
     - 3.451 to 4.108
     - pass
     - noise

A value marked (bench log) was printed by its bench at that corner, but the sign-off records the
row at no corner because another corner gave no value.
