Logic, first cut
================

The first cut of the logic ran the PI loop from preset codes. It decoded the
gated-ring TDC, scaled the stage count by a gain derived from N_REF, filtered
the phase error and drove BAND, FINE and the enables of the analog blocks.
Band search, TDC trim, lock detection and the standby hold were placeholders
with their final ports. Their outputs stayed inactive, so LOCK, CAL_FAIL and
TDC_TRIM were low.

Modules
-------

=============== ==========================================================
Module          Function
=============== ==========================================================
ishlock_logic   Top level
reset_sync      RST_N synchroniser, asynchronous assertion
reg_block       Presets and read-back on the register port
standby_ctrl    STANDBY synchroniser; a request holds the sequencer idle
sequencer       Start-up, baseline and the per-cycle strobes
gain_divider    gain = floor(2^20 / N_REF), four quotient bits a cycle
tdc_decode      Sampling, ring phase, cumulative position, scaled error
pi_filter       Integrator and proportional path
codes           BAND and FINE registers, FINE thermometer and binary map
band_search     Placeholder
tdc_trim        Placeholder
lock_detect     Placeholder
=============== ==========================================================

Later work
----------

The register map, the data path and the sequences of the calibrated logic, which replaced the
placeholders, are described in ishlock logic registers and sequences. The first cut's start-up
survives there as the manual start. The logic bench grew from 0.16 to 0.6 CPU-seconds with the
register map's checks and the calibrated path's cases.
