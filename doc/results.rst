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
     - 2.999
     - pass
     - blocks
   * - range_high
     - at least 4.25 GHz
     - 6.149
     - 5.161
     - 7.117
     - pass
     - blocks
   * - band_overlap
     - at least 2 %
     - 12.41
     - 9.587
     - 13.97
     - pass
     - blocks
   * - phase_margin
     - at least 50 deg
     - 56.43 to 59.41
     - 55.69 to 59.42
     - 56.24 to 59.42
     - pass
     - blocks
   * - bandwidth
     - at least 10 and at most 25 MHz
     - 10.43 to 22.79
     - 10.84 to 24.79
     - 10.65 to 23.29
     - pass
     - blocks
   * - jitter
     - at most 5 ps
     - 3.718 to 4.362
     - 4.172 to 4.775
     - 3.38 to 3.994
     - pass
     - blocks
   * - jitter_stretch
     - at most 4 ps (stretch)
     - 3.718 to 4.362
     - 4.172 to 4.775
     - 3.38 to 3.994
     - stretch, gates nothing
     - blocks
   * - cold_lock
     - at most 3 us
     - 0.98
     - 1.004
     - 0.992
     - pass
     - blocks
   * - relock
     - at most 250 ns
     - 204
     - 204
     - 200
     - pass
     - blocks
   * - ref_spur
     - at most -35 dBc
     - -53.68 (bench log)
     - -40.35 (bench log)
     - no value
     - fail
     - loop
   * - phase_spacing
     - at most 2.5 ps
     - 11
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
     - 8.947
     - not held
     - not held
     - pass
     - loop
   * - lock_corners
     - at most 20 ps
     - 8.947
     - 10.2
     - 7.211
     - pass
     - loop
   * - lock_count
     - at most 0
     - 0 (bench log)
     - 0 (bench log)
     - no value
     - fail
     - loop
   * - lock_sign
     - at most 0
     - 0 (bench log)
     - 0 (bench log)
     - no value
     - fail
     - loop
   * - model_agreement
     - at most 20 %
     - 2.471
     - 4.856
     - 4.479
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
     - 0.1184
     - pass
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
     - 204
     - 168.2
     - 225.9
     - pass
     - tdc

A value marked (bench log) was printed by its bench at that corner, but the sign-off records the
row at no corner because another corner gave no value.
