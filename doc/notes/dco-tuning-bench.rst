DCO tuning bench
================

The tuning bench measures the DCO with its phase path and the 32 lane inputs, as the loop sees it.
The deck is ``benches/dco_tune.sp``. ``benches/dco.py`` writes a run deck with the corner's header,
the cell netlists, a few ``.param`` lines and the integration options, and includes the tuning
deck after them, so a run deck left in a run folder can be opened and run as it is.

One transient holds up to 32 slots. Each slot sets a band and a FINE code through PWL sources,
1 kΩ and 1 fF of wire into the DCO's bit buffers, with 20 ps edges at the slot's start. The slot is
measured after it settles: 0.3 ns after a step to the next band, 0.8 ns after a FINE step, a jump
of more than one band or the start of the run. The frequency is a least-squares fit to the zero
crossings of r0p − r0n in the rest of the slot, rising and falling crossings together with an
offset for the duty cycle. A window of 1.5 periods holds at least three crossings, and the first
and third of them span exactly one period whatever the duty cycle. Where a window holds six
crossings or more, the drift from its first half to its second is kept with the point.

Run parameters
--------------

==================  ==============================================================================
Parameter           Meaning
==================  ==============================================================================
stop                end of the transient
maxstep             largest step (5 ps)
at2 to at32         start of slots 2 to 32; slots past the last one repeat it after stop
band1 to band32     BAND of each slot
fine1 to fine32     FINE of each slot
==================  ==============================================================================

The run deck sets ``.option method=trap chgtol=1e-16`` and the analysis, ``.tran {maxstep}
{stop}``, or the same with ``uic`` where the operating point fails (see the note on the DCO bench
start). The corner's header sets vdd, rscale, cscale, wire and the models, and the deck writes the
crossing nodes, the starving device's current, vtop, vbp, vr and vdump to ``dco_tune.dat``.

Band table
----------

``measure_bands(corner, folder, workers)`` runs in three steps.

1. Bands 0 and 31 at FINE 0 in one run, with windows long enough for 2.5 GHz at band 0 (the
   band's frequency taken to fall as 1/(1 + 0.041 band)), which covers every corner. Where this
   run's operating point fails, every later run starts with ``uic`` at once.
2. Both ends (FINE 0 and 511) of every band, ordered by code and band, in runs of up to 32 slots
   shared among the workers, so two runs without a FINE step in either. Each window is 1.5 periods
   of 90 % of the frequency that bands 0 and 31 predict for the band, and at FINE 511 of 1.1 times
   that. FINE 511 lies 14 to 20 % above FINE 0 at every corner, and because 0.9 × 1.1 is under
   one the window holds 1.5 periods whatever the DAC's range. Band 31 of the first run follows a
   step across the whole range, so it is measured again here.
3. FINE 256 of the band nearest 3.5, 3.75, 4.0 and 4.25 GHz, in one run.

It returns dco_low_ghz, dco_high_ghz, band_overlap_pct, fine_margin_pct, kdco_hz_per_lsb (one per
band: the slope at FINE 256 where that was measured, else the chord), the table freq_hz (32 rows
of FINE 0, 256 and 511, NaN where FINE 256 was not run) and cpu_seconds (the ngspice processes'
own CPU time). The band overlap and the range use both ends of every band. ``tuning_points`` runs
any list of points the same way, with the long windows of step 1.

Levers of the first cut
-----------------------

Each lever was kept only where a run showed the frequency unchanged within 0.2 %. All are at tt,
band 9.

===========================================  =========================================  ===========
Lever                                        Known answer                               Change
===========================================  =========================================  ===========
Own bit buffers in place of kit BUFx2 cells  Supply-ramp run, 1 ps step, FINE 256       −0.02 %
Operating point with the ring held by .ic,   Supply-ramp run of 3.5 ns against the      +0.02 %
several codes in one transient               second of three slots, both at 1 ps
Truncation error sets the step               Three slots at a 1 ps cap                  −0.07 %
(trap, chgtol 1e-16, 10 ps cap)
===========================================  =========================================  ===========

On the final netlists band 10 at FINE 0 read 3,700.5 MHz as the first slot of a three-slot run
and 3,699.4 MHz as the eleventh slot of a band-table run with its shorter window (0.03 %).

The kit buffers were removed from the phase path by its own design at the same time, so the first
row compares the two netlists as they stood before and after both changes (equations 5,451 and
1,506). A 5 ps cap with the default charge tolerance read 0.20 to 0.26 % low and was not kept. The
10 ps cap failed at tt in one run of the band table (see the note on the tuning time step), so the
bench runs with a 5 ps cap and chgtol 1e-16, which took 3,446 to 3,688 accepted steps a run of
eleven slots, near the 375 a nanosecond of the 10 ps cap.

Second cut of the band table
----------------------------

The band table was cut from eight runs of up to twelve slots to four runs of up to 32, so the ends
run as two transients without a FINE step, and the windows from two periods of 85 % of the
estimate to 1.5 periods of 90 %. At ff_cold the runs after a failed probe start with ``uic`` at
once instead of failing their own operating point first. The known answer at tt is the band table
of the previous bench (two-period windows, 68 points). Each change was kept only where it read
within 0.1 % of that table.

===============================================  ========================  =========================
Change                                           Points                    Against the known answer
===============================================  ========================  =========================
1.5-period windows, 0.2 ns after a band step     64 ends, 4 middles        up to −0.18 % (band 16,
                                                                           FINE 0), not kept
The same, 0.3 ns after a step to the next band   32 bands at FINE 0        within 0.057 %, kept
chgtol 3e-16                                     32 bands at FINE 0        up to −0.103 %, not kept
chgtol 1e-15                                     32 bands at FINE 0        up to −0.23 %, not kept
chgtol 2e-16                                     32 bands at FINE 0        within 0.091 %, but see
                                                                           below, not kept
The band table as it stands                      64 ends, 4 middles        ends within 0.096 %
===============================================  ========================  =========================

A period that starts within 0.3 ns of a step to the next band still reads up to 0.24 % long,
while those starting later are within 0.06 %. A jump of several bands, as the middles take,
moves the bias as much as a FINE step, so it settles for 0.8 ns. Against the old table the middle
of band 16 then read 0.32 % high. A run that held band 16 at FINE 256 for 1.4 ns after the same
jump read 3,463.6 MHz, within 0.04 % from 0.6 ns on, against 3,452 MHz in the old table, whose
mid run had measured it 0.2 ns after the jump. The old figure is the unsettled one.

chgtol 2e-16 cut the steps of a run by 27 % and read within 0.1 % at tt, but at ff_cold one of the
two end runs of the band table and two of five seeded runs stopped on "timestep too small", after
up to five CPU minutes each, so the bench stays at 1e-16.

Cost
----

All costs are CPU seconds of one ngspice thread on a machine shared with other simulations. The
same run varied by up to 60 % between repeats, and a step cost 34 to 65 ms, so the accepted steps
are the steadier measure.

==========================================================  ============  ===============
Run                                                         CPU           Steps
==========================================================  ============  ===============
One point, first bench (kit buffers, supply ramp, 1 ps)     111.5 s       3,516
One point, own bit buffers, supply ramp, 1 ps               80 to 97 s    3,516
Three slots from the operating point, 1 ps                  100 to 126 s  3,382 to 4,220
Three slots, truncation-bounded, 10 ps cap                  71 s          1,262
Band table, windows from a 3.5 GHz floor (64 ends, 4 mid)    1,242 s       22,277
Band table, first cut (probe, 64 ends, 4 mid, 8 runs), tt   1,314 s       26,952
The same at ss_hot (7 runs)                                 999 s         19,757
The same at ff_cold (8 runs, 20 fF in the amplifier)        2,108 s       37,474
Band table, second cut (4 runs), tt                         920 s         23,006
The same at ff_cold                                         1,329 s       31,775
Standby run, 20 ns                                          28 s          —
==========================================================  ============  ===============

The second cut was run with one worker. Two workers run its two end runs side by side at the
same CPU. At ff_cold its four points from 1 ps runs from a supply ramp (band 0 at FINE 511, band
31 at FINE 0, band 20 at both ends) lay 0.02 to 0.08 % above the table's values.

The first bench ran every band at three codes, one point a run (96 runs), about 178 CPU-minutes at
the cost measured here. The band table now takes about 15 CPU-minutes at tt and 22 at ff_cold,
against the 10 that the blocks bench's budget leaves it, with 15 % fewer steps than the first cut
at both corners. The accepted steps of a run stay near 95 a period of the ring at 4 to 5 Newton
iterations each, because every period carries the sharp edges of the eight phase outputs, the
divider clock and the lane inputs. A slot is now 0.3 ns of settling and 1.5 periods of measuring,
and the settling is set by the bias after the band step, so shorter windows gain little more.
The lever left is the step. With chgtol 2e-16 the same table took 548 s and 16,161 steps at tt,
but the runs were not reliable (see above). The windows from a fixed 3.5 GHz floor (the fifth row, on the
32-fin slvt ring stage then in the tree) were too short at ss_hot, where band 31 showed three
crossings, so the floor is now 2.5 GHz and only the probe run uses it.
