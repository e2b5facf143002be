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
     - 2.272
     - 1.746
     - 2.987
     - pass
     - blocks
   * - range_high
     - at least 4.25 GHz
     - 5.838
     - 4.842
     - 6.875
     - pass
     - blocks
   * - band_overlap
     - at least 2 %
     - 13.76
     - 10.96
     - 15.33
     - pass
     - blocks
   * - phase_margin
     - at least 50 deg
     - 55.9 to 59.42
     - 56.25 to 59.42
     - 56.52 to 59.4
     - pass
     - blocks
   * - bandwidth
     - at least 10 and at most 25 MHz
     - 10.52 to 24.22
     - 10.04 to 23.28
     - 10.86 to 22.54
     - pass
     - blocks
   * - jitter
     - at most 5 ps
     - 3.29 to 3.862
     - 4.055 to 4.755
     - 2.994 to 3.504
     - pass
     - blocks
   * - jitter_stretch
     - at most 4 ps (stretch)
     - 3.29 to 3.862
     - 4.055 to 4.755
     - 2.994 to 3.504
     - stretch, gates nothing
     - blocks
   * - cold_lock
     - at most 3 us
     - 0.996
     - 0.964
     - 0.924
     - pass
     - blocks
   * - relock
     - at most 250 ns
     - 172 to 204
     - 168 to 196
     - 172 to 200
     - pass
     - blocks
   * - ref_spur
     - at most -35 dBc
     - below -57.11
     - below -51.72
     - below -53.5
     - pass
     - loop
   * - phase_spacing
     - at most 2.5 ps
     - 11.91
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
     - 10.55
     - not held
     - not held
     - pass
     - loop
   * - lock_corners
     - at most 20 ps
     - 10.55
     - 10
     - 6.474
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
     - 5.078
     - 14.23
     - 4.451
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
     - 1.118
     - 0.7367
     - 27.38
     - fail
     - tdc
   * - tdc_shaping
     - at most 1 stages
     - 0.6442
     - 0.543
     - 0.5805
     - pass
     - tdc
   * - tdc_tap_margin
     - at least 0 mV
     - 214.2
     - 201.7
     - 233.7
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
     - 0
     - -0
     - 0.0001
     - pass
     - phase_gate
   * - ip_gate_shift
     - at least -0.2 and at most 0.2 %
     - 0.09609
     - -0.01156
     - -0.04865
     - pass
     - loop
   * - ph_release_pulse
     - at least 0.9 of a steady pulse
     - 0.9998
     - 0.999
     - 0.9913
     - pass
     - phase_gate
   * - ph_hold_pulse
     - at least 0.9 of a steady pulse
     - 1
     - 1.001
     - 1
     - pass
     - phase_gate
   * - ph_held_level
     - at most 0.1 V
     - 0.0172
     - 0.037
     - 0.0212
     - pass
     - phase_gate
   * - ph_standby_level
     - at most 0.1 V
     - 0.0001
     - 0.0003
     - 0.0001
     - pass
     - phase_gate
   * - noise_jitter
     - at most 5 ps
     - 3.327 to 3.911
     - 4.055 to 4.757
     - 2.996 to 3.506
     - pass
     - noise

A value marked (bench log) was printed by its bench at that corner, but the sign-off records the
row at no corner because another corner gave no value.
