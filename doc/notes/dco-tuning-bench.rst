DCO tuning bench
================

The tuning bench measures the DCO with its phase path and the 32 lane inputs, as the loop sees it.
The deck is ``benches/dco_tune.sp``. ``benches/dco.py`` writes a run deck with the corner's header,
the cell netlists, a few ``.param`` lines and the integration options, and includes the tuning
deck after them, so a run deck left in a run folder can be opened and run as it is.

One transient holds up to twelve slots. Each slot sets a band and a FINE code through PWL sources,
1 kΩ and 1 fF of wire into the DCO's bit buffers, with 20 ps edges at the slot's start. The slot is
measured after it settles: 0.8 ns after a FINE step or at the start of the run, 0.2 ns after a band
step. The frequency is a least-squares fit to the zero crossings of r0p − r0n in the rest of the
slot, rising and falling crossings together with an offset for the duty cycle, so a window of two
periods (four crossings at least) is enough. The drift from the first half of the window to the second is
kept with every point.

Run parameters
--------------

==================  ==============================================================================
Parameter           Meaning
==================  ==============================================================================
stop                end of the transient
maxstep             largest step (5 ps)
at2 to at12         start of slots 2 to 12; slots past the last one repeat it after stop
band1 to band12     BAND of each slot
fine1 to fine12     FINE of each slot
==================  ==============================================================================

The run deck sets ``.option method=trap chgtol=1e-16`` and the analysis, ``.tran {maxstep}
{stop}``, or the same with ``uic`` where the operating point fails (see the note on the DCO bench
start). The corner's header sets vdd, rscale, cscale, wire and the models, and the deck writes the
crossing nodes, the starving device's current, vtop, vbp, vr and vdump to ``dco_tune.dat``.

Band table
----------

``measure_bands(corner, folder, workers)`` runs in three steps.

1. Bands 0 and 31 at FINE 0 in one run, with windows long enough for 2.5 GHz at band 0 (the
   band's frequency taken to fall as 1/(1 + 0.041 band)), which covers every corner.
2. Both ends (FINE 0 and 511) of every band, ordered by code and band so that a run holds at most
   one FINE step, in runs of up to twelve slots shared among the workers. Each window is two
   periods of 85 % of the frequency that bands 0 and 31 predict for the band. Band 31 of the first
   run follows a step across the whole range and is not settled, so it is measured again here.
3. FINE 256 of the band nearest 3.5, 3.75, 4.0 and 4.25 GHz, in one run.

It returns dco_low_ghz, dco_high_ghz, band_overlap_pct, fine_margin_pct, kdco_hz_per_lsb (one per
band: the slope at FINE 256 where that was measured, else the chord), the table freq_hz (32 rows
of FINE 0, 256 and 511, NaN where FINE 256 was not run) and cpu_seconds (the ngspice processes'
own CPU time). The band overlap and the range use both ends of every band. ``tuning_points`` runs
any list of points the same way, with the long windows of step 1.

Levers and their known answers
------------------------------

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

Cost
----

All costs are CPU seconds of one ngspice thread at tt on a machine shared with other simulations,
so the same run varied by up to 60 % between repeats.

==========================================================  ============  ===============
Run                                                         CPU           Steps
==========================================================  ============  ===============
One point, first bench (kit buffers, supply ramp, 1 ps)     111.5 s       3,516
One point, own bit buffers, supply ramp, 1 ps               80 to 97 s    3,516
Three slots from the operating point, 1 ps                  100 to 126 s  3,382 to 4,220
Three slots, truncation-bounded, 10 ps cap                  71 s          1,262
Band table, windows from a 3.5 GHz floor (64 ends, 4 mid)    1,242 s       22,277
Band table as it stands (probe, 64 ends, 4 mid, 8 runs)     1,314 s       26,952
The same at ss_hot (7 runs)                                 999 s         19,757
Standby run, 20 ns                                          28 s          —
==========================================================  ============  ===============

The first bench ran every band at three codes, one point a run (96 runs), about 178 CPU-minutes at
the cost measured here. The band table now takes about 22 CPU-minutes at tt (11 minutes on two
workers), against the 10 that the blocks bench's budget leaves it. The accepted steps of a run
stay near 3,700 for eleven slots whatever the band, about 95 a period of the ring at 4 to 5
Newton iterations each, because every period carries the sharp edges of the eight phase outputs,
the divider clock and the lane inputs. Shorter windows gain little more: a slot is now about one
period of settling and two of measuring. The windows from a fixed 3.5 GHz floor (the second last
row, on the 32-fin slvt ring stage then in the tree) were too short at ss_hot, where band 31
showed three crossings, so the floor is now 2.5 GHz and only the probe run uses it.
